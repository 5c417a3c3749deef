# Lab 4 flow: extraction of built cells for LVS (runs inside Magic, batch).
#   env OBL_BUILD  folder with the .mag files; netlists go to $OBL_BUILD/<cell>.spice
#   env OBL_CELLS  cell names (Tcl list)
# Per field notes: extract do all; extract all; ext2spice lvs; ext2spice cthresh 0.
# Two netlists per cell:
#   <cell>.spice      ext2spice lvs (no parasitic C): the LVS netlist.  With
#                     cthresh 0 netgen sees every parasitic C as a device and
#                     no cell matches (measured), so LVS uses this one.
#   <cell>_pex.spice  ext2spice lvs + cthresh 0: parasitic C to substrate and
#                     between nets.
#   da_amp_flat.spice the same, flattened: what Lab 4 re-simulates.
# Prints RESULT extract <cell> ok|error and RESULT time extract <s>.

set t0 [::tcl::clock::milliseconds]
cd $env(OBL_BUILD)
foreach cell $env(OBL_CELLS) {
    if {![file exists $cell.mag]} { puts "RESULT extract $cell missing"; continue }
    if {[catch {
        load $cell
        select top cell
        expand
        extract do all
        extract all
        ext2spice lvs
        ext2spice -o [file join $env(OBL_BUILD) $cell.spice]
        ext2spice cthresh 0
        ext2spice -o [file join $env(OBL_BUILD) ${cell}_pex.spice]
        if {$cell eq "da_amp"} {
            # flat, for the post-layout simulation: the hierarchical netlist carries
            # negative parent-child capacitance corrections (seen: -0.6 pF on out)
            # that only add up in a flat extraction
            ext2spice hierarchy off
            ext2spice -o [file join $env(OBL_BUILD) da_amp_flat.spice]
            ext2spice hierarchy on
        }
    } err]} {
        puts "RESULT extract $cell error \"$err\""
    } else {
        puts "RESULT extract $cell ok"
    }
}
puts [format "RESULT time extract %.2f" [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
quit -noprompt
