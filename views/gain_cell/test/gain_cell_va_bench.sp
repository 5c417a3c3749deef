* gain_cell Verilog-A model bench: drain current at the bias point and the AC voltage
* gain into Z0/2 = 25 ohm (the drain line seen by one cell), compared in views/README.md
* with n gm Z0/2 of the checker. Run from the repository root after
* `make -f mk/views.mk views-osdi`:  ngspice -b views/gain_cell/test/gain_cell_va_bench.sp
.model gcmod gain_cell
Vg g 0 dc 0.8753 ac 1
Vd vdd 0 dc 1.05275
Rd vdd d 25
Ncell d g 0 gcmod
.control
pre_osdi build/views/gain_cell.osdi
op
print -i(vd) v(d)
ac dec 5 1e8 1e10
let av = db(v(d))
print av
meas ac av_1g find av at=1e9
.endc
.end
