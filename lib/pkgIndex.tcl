# dalab: the grader's Tcl package (spec table, ngspice runner, sandbox, report, closed forms)
package ifneeded dalab 1.0 [list apply {{dir} {
    foreach f {util spec ngspice sandbox report lines plot} {
        uplevel #0 [list source [file join $dir $f.tcl]]
    }
    package provide dalab 1.0
}} $dir]
package ifneeded dalab::spiral 1.0 [list source [file join $dir spiral.tcl]]
