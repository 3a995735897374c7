# Netlist rules of the cells: junction geometry from W and nf by the kit's formula, no m= on our own subcircuits

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0

proc result {name problems} {
    global passed failed
    if {[llength $problems] == 0} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name:"
        foreach problem [lrange $problems 0 9] {
            puts "     $problem"
        }
        incr failed
    }
}

# ad as pd ps of a MOSFET of total width W in nf fingers, um and um2
proc junctions {width fingers} {
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    return [list [expr {$drains * $finger * 0.29}] [expr {$sources * $finger * 0.29}] \
        [expr {2 * $drains * ($finger + 0.29)}] [expr {2 * $sources * ($finger + 0.29)}]]
}

# joined continuation lines, comments dropped
proc statements {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match \\** $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# problems of one netlist; rounding to 0.01 um or um2 is allowed
proc problems {text} {
    set found {}
    foreach line [statements $text] {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set parameters [dict create]
        set model {}
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters] == 0} {
                set model $word
            }
        }
        if {[string match kabenv_* $model] && [dict exists $parameters m]} {
            lappend found "m= on an instance of $model: $line"
        }
        if {![regexp {^sky130_fd_pr__[np]fet_01v8} $model]} {
            continue
        }
        set missing {}
        foreach key {w nf ad as pd ps} {
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                lappend missing $key
            }
        }
        if {[llength $missing] > 0} {
            lappend found "no number for [join $missing {, }]: $line"
            continue
        }
        foreach key {ad as pd ps} expected [junctions [dict get $parameters w] [dict get $parameters nf]] {
            if {abs([dict get $parameters $key] - $expected) > 0.011 + 1e-3 * $expected} {
                lappend found "$key=[dict get $parameters $key], the formula gives [format %.3f $expected]: $line"
            }
        }
    }
    return $found
}

# the formula and the reader on known lines
set known [junctions 8 4]
result "junctions of W=8 nf=4" [expr {abs([lindex $known 0] - 1.16) + abs([lindex $known 1] - 1.74) \
    + abs([lindex $known 2] - 9.16) + abs([lindex $known 3] - 13.74) < 1e-9 ? {} : [list "got $known"]}]
set good "XMa d g s b sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 \$ comment"
result "a correct device passes" [problems $good]
result "a finger-short perimeter is caught" [expr {[llength [problems [string map {pd=9.16 pd=0.58} $good]]] == 1 ? {} : {missed}}]
result "a missing area is caught" [expr {[llength [problems [string map {"ad=1.16 " ""} $good]]] == 1 ? {} : {missed}}]
result "m= on our own subcircuit is caught" [expr {[llength [problems "Xrect a b c kabenv_rect m=2"]] == 1 ? {} : {missed}}]
result "a continuation line is read" [problems "XMa d g s b sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4\n+ ad=1.16 as=1.74 pd=9.16 ps=13.74"]

# every cell
set cells [lsort [glob -nocomplain -directory [file join $root cells] *.spice]]
if {[llength $cells] == 0} {
    result "cells present" [list "no cells in [file join $root cells]"]
}
foreach path $cells {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    result "junctions in [file tail $path]" [problems $text]
}

puts "cells: $passed passed, $failed failed"
exit [expr {$failed > 0}]
