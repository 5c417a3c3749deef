* Lab 3 bench: every analysis of one condition in one ngspice run (the combined lib is
* loaded once): supply current, S-parameters 0.5-4 GHz, stability 10 MHz-100 GHz and, where
* the grader asks (P1DB is then the compression block, benches/p1db.ctl), the 2 GHz
* compression sweep. Placeholders: KIT_LIB CORNER TEMP VDD SUBMISSION SPIRALS P1DB
* The two ports are 50-ohm port sources (portnum/z0): in .sp they are the S-parameter ports,
* in .tran port 1 is the 50-ohm generator (its sin amplitude is stepped) and port 2 the load.
.lib @KIT_LIB@ @CORNER@
.include @SPIRALS@
.include @SUBMISSION@
.temp @TEMP@

Vdd vdd 0 dc @VDD@
V1 in 0 dc 0 ac 1 sin(0 1m 2e9) portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Xdut in out vdd 0 da_amp

.control
* supply current (mA, positive when drawn from the supply)
op
let idd = -i(vdd)*1000
echo RESULT idd_ma $&idd

* in-band S-parameters, 0.5 - 4 GHz
sp lin 201 0.5e9 4e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let s22db = db(S_2_2)
let s12db = db(S_1_2)
let s21min = vecmin(s21db)
let s21max = vecmax(s21db)
let flat = s21max - s21min
let s11max = vecmax(s11db)
let s22max = vecmax(s22db)
let s12max = vecmax(s12db)
echo RESULT s21_min_db $&s21min
echo RESULT s21_max_db $&s21max
echo RESULT flatness_db $&flat
echo RESULT s11_max_db $&s11max
echo RESULT s22_max_db $&s22max
echo RESULT s12_max_db $&s12max
set wr_singlescale
set wr_vecnames
wrdata sp_db.dat s21db s11db s22db s12db

* stability, 10 MHz - 100 GHz: Rollett K and mu (Edwards-Sinsky)
sp dec 40 10e6 100e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let s11c = real(S_1_1) - j(imag(S_1_1))
let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2*mag(S_1_2*S_2_1))
let muf = (1 - mag(S_1_1)^2) / (mag(S_2_2 - s11c*delta) + mag(S_1_2*S_2_1))
let kmin = vecmin(kf)
let mumin = vecmin(muf)
echo RESULT k_min $&kmin
echo RESULT mu_min $&mumin
wrdata stab.dat kf muf
@P1DB@
.endc
.end
