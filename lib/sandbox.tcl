# A student's deck is untrusted. Read it line by line before any simulation:
# no control blocks, no shell, no analyses, no includes outside the kit and the lab.
# Every refusal names the file and line.

namespace eval dalab::sandbox {}

# Logical lines (continuations joined) as {lineno text} pairs, comments dropped.
proc dalab::sandbox::logical_lines {text} {
    set out {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trimright $raw "\r"]
        # inline comments: ; or $ preceded by space (ngspice), and //
        regsub {\s[;$].*$} $line "" line
        regsub {//.*$} $line "" line
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+" && [llength $out]} {
            lset out end 1 "[lindex $out end 1] [string range $t 1 end]"
            continue
        }
        lappend out [list $n $t]
    }
    return $out
}

proc dalab::sandbox::inside {path dirs} {
    set p [file normalize $path]
    foreach d $dirs {
        set d [file normalize $d]
        if {$p eq $d || [string match "$d/*" $p]} { return 1 }
    }
    return 0
}

# Check and parse a deck. Returns dict: file text subckts params.
#   subckts: name -> {pins {...} line N}
#   params:  name -> {value V line N}
proc dalab::sandbox::load_deck {path labdir} {
    set name [file tail $path]
    if {![file isfile $path]} { dalab::ungradable "missing file $name (the handout lists the files to submit)" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[string first \0 $text] >= 0} { dalab::ungradable "$name is not a text file" }
    set kit [dalab::kit_root]
    set allowed [list $kit $labdir [file dirname $path]]
    set subckts {}
    set params {}
    set open_sub ""
    foreach pair [logical_lines $text] {
        lassign $pair n t
        set lt [string tolower $t]
        set word [lindex [regexp -inline {^\S+} $lt] 0]
        set where "$name line $n"
        switch -glob -- $word {
            .control - .endc {
                dalab::ungradable "$where: '$word' is not allowed in a submission (control scripts belong to the lab's benches)"
            }
            .end {
                dalab::ungradable "$where: remove '.end'; the bench includes your deck and ends it"
            }
            .tran - .ac - .dc - .op - .sp - .noise - .meas* - .four* - .pz - .tf - .disto - .sens - .save - .print - .plot - .probe - .csparam - .width {
                dalab::ungradable "$where: analysis or output statement '$word' is not allowed (the lab's benches run the analyses)"
            }
            .include - .inc - .lib {
                set target [lindex $t 1]
                set target [string trim $target "\"'"]
                if {[file pathtype $target] ne "absolute"} {
                    set target [file join [file dirname $path] $target]
                }
                if {[string match -nocase *sky130.lib.spice* $target] || [string match -nocase *sky130.lib* [file tail $target]]} {
                    dalab::ungradable "$where: do not load the model library; the bench loads it once per corner"
                }
                if {![inside $target $allowed]} {
                    dalab::ungradable "$where: '$word [lindex $t 1]' reaches outside the kit and the lab"
                }
            }
            .subckt {
                set toks [regexp -all -inline {\S+} $t]
                set sname [string tolower [lindex $toks 1]]
                set pins {}
                foreach tok [lrange $toks 2 end] {
                    if {[string match -nocase params:* $tok] || [string first = $tok] >= 0} break
                    lappend pins [string tolower $tok]
                }
                if {$open_sub ne ""} { dalab::ungradable "$where: .subckt $sname inside .subckt $open_sub (missing .ends?)" }
                set open_sub $sname
                dict set subckts $sname [dict create pins $pins line $n]
            }
            .ends {
                if {$open_sub eq ""} { dalab::ungradable "$where: .ends without .subckt" }
                set open_sub ""
            }
            .param {
                set body [string range $t 6 end]
                regsub -all {\s*=\s*} $body = body
                foreach tok [regexp -all -inline {\S+} $body] {
                    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $tok -> pn pv]} {
                        dict set params [string tolower $pn] [dict create value [string trim $pv "{}'"] line $n]
                    } else {
                        dalab::ungradable "$where: cannot read '.param $tok' (write name=value)"
                    }
                }
            }
            .* {
                if {$word ni {.model .option .options .global .temp .func .ic .nodeset}} {
                    dalab::ungradable "$where: '$word' is not allowed in a submission"
                }
            }
        }
        # anything that could run a command, whatever the line starts with
        if {[regexp -nocase {(^|[^a-z_])(shell|exec)([^a-z_]|$)} $lt -> _ cmd] && $word ni {.param}} {
            dalab::ungradable "$where: '$cmd' is not allowed in a submission"
        }
    }
    if {$open_sub ne ""} { dalab::ungradable "$name: .subckt $open_sub is never closed with .ends" }
    return [dict create file $path name $name text $text subckts $subckts params $params]
}

# The handout fixes names and pins: say exactly what is missing.
proc dalab::sandbox::require_subckt {deck sname pins} {
    set name [dict get $deck name]
    if {![dict exists $deck subckts $sname]} {
        dalab::ungradable "$name: missing subcircuit '$sname' (the handout asks for .subckt $sname $pins)"
    }
    set have [dict get $deck subckts $sname pins]
    set line [dict get $deck subckts $sname line]
    foreach p $pins {
        if {$p ni $have} { dalab::ungradable "$name line $line: subcircuit $sname has no pin '$p' (expected pins: $pins; found: $have)" }
    }
    if {$have ne $pins} {
        dalab::ungradable "$name line $line: subcircuit $sname pins are '$have'; the handout's order is '$pins'"
    }
}

# A numeric .param the checker needs.
proc dalab::sandbox::require_param {deck pname {unit ""}} {
    set name [dict get $deck name]
    if {![dict exists $deck params $pname]} {
        dalab::ungradable "$name: missing '.param $pname=...' (the handout lists the parameters the checker reads)"
    }
    set raw [dict get $deck params $pname value]
    set v [dalab::si $raw]
    if {$v eq ""} {
        dalab::ungradable "$name line [dict get $deck params $pname line]: .param $pname=$raw is not a plain number$unit"
    }
    return $v
}

# The logical lines inside one subcircuit, as {lineno text} pairs.
proc dalab::sandbox::subckt_lines {deck sname} {
    set out {}
    set inside 0
    foreach pair [logical_lines [dict get $deck text]] {
        set t [string tolower [lindex $pair 1]]
        if {[regexp {^\.subckt\s+(\S+)} $t -> n]} { set inside [expr {$n eq $sname}]; continue }
        if {[string match .ends* $t]} { set inside 0; continue }
        if {$inside} { lappend out $pair }
    }
    return $out
}

# Find an instance by name inside a subcircuit and check its model; returns
# dict {line N model M params {w .. l ..}} or refuses with the handout's wording.
proc dalab::sandbox::require_instance {deck sname inst model} {
    set name [dict get $deck name]
    foreach pair [subckt_lines $deck $sname] {
        lassign $pair n t
        set toks [regexp -all -inline {\S+} [string tolower $t]]
        if {[lindex $toks 0] ne [string tolower $inst]} continue
        set params {}
        set nodes {}
        foreach tok [lrange $toks 1 end] {
            if {[regexp {^([a-z_]+)=(.+)$} $tok -> k v]} { dict set params $k $v } else { lappend nodes $tok }
        }
        set m [lindex $nodes end]
        if {$m ne [string tolower $model]} {
            dalab::ungradable "$name line $n: $inst in $sname must be a $model (found '$m')"
        }
        return [dict create line $n model $m nodes [lrange $nodes 0 end-1] params $params]
    }
    dalab::ungradable "$name: subcircuit $sname has no instance $inst (the handout asks for '$inst ... $model')"
}
