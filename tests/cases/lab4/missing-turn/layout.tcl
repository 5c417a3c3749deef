# Lab 4, part 1 -- reference submission: layout of the amplifier's cells.
#
# Runs in the lab's Magic sandbox: only layout commands (box paint erase label
# port load edit getcell select move copy property units ...), the kit device
# generators for the lab devices, and the lab procs from layout/cells.tcl.
# Coordinates in microns.

# ---- declared spiral parameters (the lumped model of lab 3 uses these) ----
set spiral_params {turns 2.5 width 6 spacing 2 din 30 metal met5}

# ---- other cell parameters -------------------------------------------------
set gain   {W 80 nf 16 L 0.15 rg_w 8 rg_l 1.65}     ;# rg: 48.2*1.65/8 = 9.94 ohm
set term   {W 5.73 L 2.24 n 4}                       ;# (58.75+141.06)/4 = 49.95 ohm
set dcblk  {w 30 l 30 nx 3 ny 3}                     ;# 9 x 1.82 pF = 16.4 pF
set decap  {w 30 l 30 nx 2 ny 2}                     ;# 4 x 1.82 pF = 7.27 pF
set bias   {ntop 5 nbot 4 W 1.41 L 10 cw 30 cl 30}   ;# 1.8 V * 4/9 = 0.80 V

units microns

dict with gain  { gain_cell_draw gain_cell $W $nf $L $rg_w $rg_l }
dict with term  { termination_draw termination $W $L $n }
puts "termination R = [format %.2f [expr {[res_high_po_ohms 5.73 2.24] / 4}]] ohm"
dict with dcblk { mim_draw dc_block $w $l $nx $ny }
dict with decap { mim_draw decap $w $l $nx $ny }
dict with bias  { gate_bias_draw gate_bias $ntop $nbot $W $L $cw $cl }

# the spiral, drawn from the declared parameters
dict with spiral_params {
    # planted fault: one turn fewer drawn than declared
    spiral_draw spiral [expr {$turns - 1}] $width $spacing $din $metal
}
puts "spiral model: [spiral_model 2.5 6 2 30]"
