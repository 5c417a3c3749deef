# views/make_sym.tcl -- write the xschem symbols views/<cell>/<cell>.sym (tclsh).
#   tclsh views/make_sym.tcl            (from the repository root)
# One box symbol per reference subckt, pins in the .subckt order (sim_pinnumber = that
# order, so @pinlist follows it). format "@name @pinlist @symname" instantiates the
# subckt. The symbol has no schematic: spice_sym_def makes xschem emit
# `.include <deck>` instead of descending into a <cell>.sch. `deck` is an instance
# attribute; its default is the reference deck's path from the repository root, so run
# ngspice from there or set deck= on the instance.
set cells {
    da_amp    {in out vdd vss}   labs/3-amplifier/ref/da_amp.sp   {in} {out vdd vss}
    gain_cell {drain gate vss}   labs/2-gain-cell/ref/gain_cell.sp {gate} {drain vss}
    gate_bias {vdd bias vss}     labs/2-gain-cell/ref/gain_cell.sp {vdd} {bias vss}
}
set root [file normalize [file join [file dirname [info script]] ..]]
foreach {cell pins deck left right} $cells {
    set nl [llength $left]; set nr [llength $right]
    set n [expr {max($nl, $nr)}]
    set h [expr {20 * $n + 20}]
    set y0 [expr {-$h / 2}]
    set lines {}
    lappend lines "v {xschem version=3.4.7 file_version=1.2}"
    lappend lines "G {}"
    lappend lines "K {type=subcircuit
format=\"@name @pinlist @symname\"
template=\"name=x1 deck=$deck\"
spice_sym_def=\".include @deck\"
}"
    lappend lines "V {}" "S {}" "E {}"
    lappend lines "P 4 5 -60 $y0 60 $y0 60 [expr {-$y0}] -60 [expr {-$y0}] -60 $y0 {}"
    set pinlines {}
    foreach side {left right} x0 {-60 60} x1 {-80 80} {
        set i 0
        foreach p [set $side] {
            set y [expr {$y0 + 20 + 20 * $i}]
            set num [lsearch -exact $pins $p]
            lappend lines "L 4 $x1 $y $x0 $y {}"
            set pinline "B 5 [expr {$x1 - 2.5}] [expr {$y - 2.5}] [expr {$x1 + 2.5}] [expr {$y + 2.5}] {name=$p dir=inout sim_pinnumber=[expr {$num + 1}]}"
            lappend pinlines [list $num $pinline]
            if {$side eq "left"} {
                lappend lines "T {$p} -55 [expr {$y - 6}] 0 0 0.2 0.2 {}"
            } else {
                lappend lines "T {$p} 55 [expr {$y - 6}] 0 1 0.2 0.2 {}"
            }
            incr i
        }
    }
    foreach pl [lsort -integer -index 0 $pinlines] { lappend lines [lindex $pl 1] }
    lappend lines "T {@symname} 0 [expr {-$y0 + 5}] 0 0 0.25 0.25 {hcenter=true}"
    lappend lines "T {@name} 0 [expr {$y0 - 20}] 0 0 0.25 0.25 {hcenter=true}"
    file mkdir [file join $root views $cell]
    set f [open [file join $root views $cell $cell.sym] w]
    puts $f [join $lines \n]
    close $f
    puts "wrote views/$cell/$cell.sym"
}
