# views/make_lef.tcl -- write the LEF views of the Lab 4 reference cells (Magic batch).
#
#   tclsh bin/dalab grade 4 labs/4-layout/ref      ;# builds build/grade/lab4/layout/*.mag
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         views/make_lef.tcl </dev/null
#
# Reads build/grade/lab4/layout/<cell>.mag (ports set by the Lab 4 build) and writes
# views/<cell>/<cell>.lef (macro only: `lef write -hide`, obstructions over the cell, pins
# kept open). Env: LAYOUT_DIR, VIEWS_DIR override the two folders. Run from the repo root.
set layout_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/grade/lab4/layout"}]
set views_dir  [expr {[info exists ::env(VIEWS_DIR)] ? $::env(VIEWS_DIR) : "views"}]
set cells {termination dc_block decap gain_cell gate_bias spiral_lg spiral_ld spiral_lend da_amp}
# LEF DIRECTION / USE of each pin (set on the loaded cell before writing; the .mag is not saved)
set pin_kinds {
    termination {a {inout signal} b {inout signal}}
    dc_block    {top {inout signal} bottom {inout signal}}
    decap       {top {inout power} bottom {inout ground}}
    gain_cell   {drain {output signal} gate {input signal} vss {inout ground}}
    gate_bias   {vdd {inout power} bias {output signal} vss {inout ground}}
    spiral_lg   {a {inout signal} b {inout signal}}
    spiral_ld   {a {inout signal} b {inout signal}}
    spiral_lend {a {inout signal} b {inout signal}}
    da_amp      {in {input signal} out {output signal} vdd {inout power} vss {inout ground}}
}

set layout_dir [file normalize $layout_dir]
set views_dir  [file normalize $views_dir]
set failed 0
foreach cell $cells {
    set mag [file join $layout_dir $cell.mag]
    if {![file exists $mag]} {
        puts "make_lef: missing $mag (run: tclsh bin/dalab grade 4 labs/4-layout/ref)"
        incr failed
        continue
    }
    addpath $layout_dir
    load $mag -dereference
    select top cell
    set ports [port first]
    if {$ports < 0} {
        puts "make_lef: $cell has no ports"
        incr failed
        continue
    }
    dict for {pin kind} [dict get $pin_kinds $cell] {
        lassign $kind class use
        if {[catch {port $pin class $class; port $pin use $use} err]} {
            puts "make_lef: $cell pin $pin: $err"
            incr failed
        }
    }
    file mkdir [file join $views_dir $cell]
    set out [file join $views_dir $cell $cell]
    lef write $out -hide
    puts "RESULT lef $cell [file size $out.lef] bytes"
}
if {$failed} { puts "make_lef: $failed cell(s) failed" }
quit -noprompt
