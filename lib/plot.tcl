# Plots through gnuplot (PNG). Data files are written by the caller; this writes the script.
namespace eval dalab::plot {}

proc dalab::plot::available {} {
    return [expr {[auto_execok gnuplot] ne ""}]
}

# Run a gnuplot script text in dir; returns the PNG path or "" (with a report note) on failure.
proc dalab::plot::run {dir name script} {
    if {![available]} {
        dalab::report::note "gnuplot is not installed: no plot $name.png (make deps installs gnuplot-nox)"
        return ""
    }
    set png [file join $dir $name.png]
    set gp [file join $dir $name.gp]
    set here [pwd]
    cd $dir
    # pngcairo can be absent in gnuplot-nox builds: fall back to the png terminal
    foreach term {"pngcairo size 1100,800 noenhanced font ',10'" "png size 1100,800"} {
        set f [open $gp w]
        puts $f "set terminal $term"
        puts $f "set output '$png'"
        puts $f $script
        close $f
        if {![set rc [catch {exec gnuplot $gp 2>@1} msg]]} break
    }
    cd $here
    if {$rc} {
        dalab::report::note "plot $name failed: [lindex [split $msg \n] 0]"
        return ""
    }
    return $png
}
