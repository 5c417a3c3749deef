# Lab 4, part 1 -- reference submission with a planted fault: layout of the amplifier's cells.
#
# Runs in the lab's Magic sandbox: only layout commands (box paint erase label
# port load edit getcell select move copy property units ...), the kit device
# generators for the lab devices, and the lab procs from layout/cells.tcl.
# Coordinates in microns.
#
# The devices are those of labs/3-amplifier/ref/da_amp.sp (the LVS schematics
# are generated from that netlist).  The spirals come from the variable
# spiral_table, which the flow sets from spirals.csv (this folder's, else
# labs/3-amplifier/ref/spirals.csv): name -> {turns width spacing din metal}.

# ---- cell parameters (da_amp instance in brackets) --------------------------
# gain cell [XM1, XRg1]: nfet W=120 nf=48 L=0.15; gate resistor 6 x res_high_po
# 5.73 x 0.51 in parallel.  da_amp says L=0.5; the kit generator draws the body
# 0.16 um shorter than the extracted length and the full deck's xhrpoly width
# rule (0.35 um) then fails, so 0.51 is the shortest DRC-clean length
# (6 x 5.73 x 0.51: 16.9 ohm by the field-notes formula).
set gain   {W 120 nf 48 L 0.15 rg_w 5.73 rg_l 0.51 rg_n 6}
set term   {W 5.73 L 1.36 n 3}                      ;# [XRterm_g/d] (58.75+91.15)/3 = 49.97 ohm
set dcblk  {w 30 l 30 nx 6 ny 4}                    ;# [XCblk_in/out] 24 x 1.82 pF = 43.6 pF
set decap  {w 30 l 30 nx 6 ny 4}                    ;# [XCdec_vdd] 43.6 pF
set bias   {rw 1 rl 7.1 W 10 nf 4 L 0.15 cw 30 cl 30 cnx 6 cny 4}  ;# [XRref XMbias XCdec_bias]

units microns

dict with gain  { gain_cell_draw gain_cell $W $nf $L $rg_w $rg_l $rg_n }
dict with term  { termination_draw termination $W $L $n }
puts "termination R = [format %.2f [expr {[res_high_po_ohms 5.73 1.36] / 3}]] ohm"
dict with dcblk { mim_draw dc_block $w $l $nx $ny }
dict with decap { mim_draw decap $w $l $nx $ny }
dict with bias  { gate_bias_draw gate_bias $rw $rl $W $nf $L $cw $cl $cnx $cny }

# the spirals, each drawn from its row of the table
dict for {nm geom} $spiral_table {
    spiral_draw spiral_$nm $geom
    puts "spiral_$nm: dout [dict get [spiral::model $geom] dout] um,\
        path [dict get [spiral::model $geom] length] um"
}

# part 2: the whole amplifier from those cells (layout/block.tcl: placement, met5
# lines, met3 vss and met4 vdd rails; pin positions read from the cells)
da_amp_draw da_amp

# planted fault (the brief's): the drain-line termination opened in the layout. In
# da_amp the met5 wire from the drain termination's via stack (pin b) to the drain
# line's first tap (d1, spiral_ld_0's pad a) is cut 3 um wide, between the
# termination cell (east edge x 61.665) and the tap's drain wire (x 73.665); the
# metal left is DRC-clean
load da_amp
box 63 155 66 163.5
erase metal5
