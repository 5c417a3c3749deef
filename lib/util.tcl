# Shared helpers: the error a student sees, SI-suffixed numbers, paths.
namespace eval dalab {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Raise a "cannot grade" error: bin/dalab prints the reason alone and exits 2.
proc dalab::ungradable {msg} {
    return -code error -errorcode {DALAB UNGRADABLE} $msg
}

# SPICE number with an engineering suffix (1.5p, 44k, 2meg, 60fF) -> double.
# Returns "" when the text is not a plain number, so callers can name the line.
proc dalab::si {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $t -> num suf]} {
        return ""
    }
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    foreach {s v} $scale {
        if {[string match $s* $suf]} { return [expr {$num * $v}] }
    }
    # a unit alone (ohm, h, v) or nothing
    return [expr {double($num)}]
}

# Format a figure for a report: 4 significant digits.
proc dalab::fmt {x} {
    if {![string is double -strict $x]} { return $x }
    return [format %.4g $x]
}

proc dalab::kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    set kit [file join $::env(PDK_ROOT) sky130A]
    if {![file isdirectory $kit]} { dalab::ungradable "the sky130A kit is not at $kit (set PDK_ROOT)" }
    return $kit
}

proc dalab::ncores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 2 }
    return $n
}
