* Lab 3 bench: mismatch Monte Carlo of da_amp (S21 and S11, 0.5 - 4 GHz)
* placeholders (filled in by the grader): KIT_LIB CORNER (a *_mm section, e.g. tt_mm)
* TEMP VDD SUBMISSION SPIRALS SEEDS (space-separated seeds, start at 1)
* One line per seed:  RESULT mc <seed> <s21_min_db> <s11_max_db>
.lib @KIT_LIB@ @CORNER@
.include @SPIRALS@
.include @SUBMISSION@
.temp @TEMP@

Vdd vdd 0 dc @VDD@
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Xdut in out vdd 0 da_amp

.control
foreach seed @SEEDS@
  setseed $seed
  reset
  sp lin 101 0.5e9 4e9
  let s21min = vecmin(db(S_2_1))
  let s11max = vecmax(db(S_1_1))
  echo RESULT mc $seed $&s21min $&s11max
  destroy all
end
.endc
.end
