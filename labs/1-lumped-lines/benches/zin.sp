* Lab 1 bench: input impedance of each terminated section, and the two-port
* (open / short at port 2) of each bare section for its iterative impedance.
* Every port is driven by a 1 A AC current, so a node voltage reads in ohms.
.lib @KIT_LIB@ @CORNER@
.include @SUBMISSION@
.temp @TEMP@

* terminated sections: V(zin_l) = Zin of l_line
I_zin_l 0 zin_l dc 0 ac 1
X_l_line zin_l 0 l_line
I_zin_t 0 zin_t dc 0 ac 1
X_t_line zin_t 0 t_line

* bare L section, port 2 open (1 Tohm) and shorted (0 V source reads I2)
I_l_open 0 l_open_1 dc 0 ac 1
X_l_open l_open_1 l_open_2 0 l_section
R_l_open l_open_2 0 1e12
I_l_short 0 l_short_1 dc 0 ac 1
X_l_short l_short_1 l_short_2 0 l_section
V_l_short l_short_2 0 dc 0

* bare T section, likewise
I_t_open 0 t_open_1 dc 0 ac 1
X_t_open t_open_1 t_open_2 0 t_section
R_t_open t_open_2 0 1e12
I_t_short 0 t_short_1 dc 0 ac 1
X_t_short t_short_1 t_short_2 0 t_section
V_t_short t_short_2 0 dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec @POINTS@ @FMIN@ @FMAX@
wrdata zin.dat v(zin_l) v(zin_t) v(l_open_1) v(l_open_2) v(l_short_1) i(v_l_short) v(t_open_1) v(t_open_2) v(t_short_1) i(v_t_short)
let npts = length(frequency)
echo RESULT points $&npts
.endc
.end
