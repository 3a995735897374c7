# Integration figures at the four corners, written to doc/figures.rst: tclsh scripts/figures.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set config signoff/kabenv.toml
set work [file join build figures]
set slots 3

if {![file exists build/extracted/kabenv_ota_wells.spice]} {
    puts stderr "no extracted OTA at build/extracted/kabenv_ota_wells.spice (make extraction)"
    exit 1
}

# corners from the locked limits
proc read_corners {path} {
    set corners [dict create]
    set current {}
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $current name]} {
                dict set corners [dict get $current name] $current
            }
            set current [expr {$line eq "\[\[corner\]\]" ? [dict create kind corner] : {}}]
        } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict exists $current name]} {
        dict set corners [dict get $current name] $current
    }
    close $handle
    return $corners
}
set corners [read_corners signoff/kabenv.limits.toml]
set names {tt ss ss_cold ff}
foreach name $names {
    if {![dict exists $corners $name vdd] || ![dict exists $corners $name temp]} {
        puts stderr "corner $name with its vdd and temp is not in signoff/kabenv.limits.toml"
        exit 1
    }
}

# Table rows: label, condition, bench, figure, unit, and a scale from the figure to the unit.
# The scale "supply" divides by the corner's VDD, which turns mW into mA.
set rows {
    {"Supply rejection, no input" "small signal on VDD (AC), worst of 0.1 to 10 MHz"
        psrr quiet_db dB 1}
    {"Supply rejection, 100 mV input" "100 mV at 100 MHz, 10 mV on VDD, worst of 0.3 to 10 MHz"
        psrr carrier_db dB 1}
    {"Input common-mode range, low" "DC-coupled source, 100 mV at 100 MHz, within 1 dB of floating"
        cmrange cm_low_v V 1}
    {"Input common-mode range, high" "as above"
        cmrange cm_high_v V 1}
    {"Envelope bandwidth" "100 mV at 100 MHz with 50 % AM, recovered depth 3 dB down"
        envbw f3db_mhz MHz 1}
    {"Recovered AM depth" "as above, 100 kHz modulation"
        envbw depth100k_pct % 1}
    {"Common-mode rejection" "100 mV common-mode against differential tone, 100 MHz"
        cm rejection_db dB 1}
    {"Overload recovery" "within 5 mV of zero after a 1 V burst at 100 MHz"
        onoff recover_us us 1}
    {"Supply current, power-down" "PD high, worst of EN high and low"
        pd idd_ua uA 1}
    {"Supply current, standby" "PD low, EN low"
        standby idd_ua uA 1}
    {"Supply current, active" "worst of no input and 160 mV at 450 MHz"
        power active_mw mA supply}
}

# longest benches first, so the last slot to finish is a short one
set jobs {}
foreach bench {envbw power onoff psrr cmrange cm standby pd} {
    foreach corner $names {
        lappend jobs [list $bench $corner]
    }
}

proc command {bench corner} {
    global signoff config work corners
    set line [list $signoff sim $config $bench --corner $corner --samples 0 --out [file join $work ${bench}_$corner]]
    # The pd row is pinned to 125 C; here every corner keeps its own temperature.
    if {$bench eq "pd"} {
        lappend line --at temp=[dict get $corners $corner temp]
    }
    return $line
}

proc launch {} {
    global jobs running slots logs
    while {$running < $slots && [llength $jobs] > 0} {
        set jobs [lassign $jobs job]
        lassign $job bench corner
        puts "start $bench at $corner"
        set channel [open |[concat [command $bench $corner] {2>@1}] r]
        fconfigure $channel -blocking 0
        dict set logs $job ""
        fileevent $channel readable [list collect $channel $job]
        incr running
    }
}

proc collect {channel job} {
    global running logs statuses finished
    dict append logs $job [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    dict set statuses $job $status
    lassign $job bench corner
    set handle [open [file join $::work ${bench}_$corner.log] w]
    puts -nonewline $handle [dict get $logs $job]
    close $handle
    puts "done  $bench at $corner (exit $status)"
    incr running -1
    launch
    if {$running == 0} {
        set finished 1
    }
}

file mkdir $work
set running 0
set logs [dict create]
set statuses [dict create]
set began [clock seconds]
launch
vwait finished
set minutes [expr {round(([clock seconds] - $began) / 60.0)}]

# name = number lines of a log, and the notes that mark a figure as a lower bound
proc read_figures {path} {
    set figures [dict create]
    set bounds {}
    if {![file readable $path]} {
        return [list $figures $bounds]
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        } elseif {[regexp {^note:.*\m(\w+) is a lower bound} $line -> name]} {
            lappend bounds $name
        }
    }
    close $handle
    return [list $figures $bounds]
}

# why a run gave no figure: the post-processing's error, else signoff's line for the bench
proc reason {bench corner folder} {
    set text ""
    if {$folder ne "" && [file readable [file join $folder post.log]]} {
        set handle [open [file join $folder post.log] r]
        foreach line [split [read $handle] \n] {
            if {[string match "post: *" $line]} {
                set text [string range $line 6 end]
            }
        }
        close $handle
    }
    if {$text eq ""} {
        foreach line [split [dict get $::logs [list $bench $corner]] \n] {
            if {[string match "$bench *: *" $line] && ![string match "*=*" $line]} {
                set text [string trim [string range $line [string first : $line] end] ": "]
                break
            }
        }
    }
    if {$text eq ""} {
        set text "signoff sim exited with status [dict get $::statuses [list $bench $corner]] and printed no reason"
    }
    regsub { see build/\S+$} $text "" text
    return [string trimright $text ";, "]
}

proc number {value} {
    set size [expr {abs($value)}]
    if {$size >= 100} {
        return [format %.0f $value]
    } elseif {$size >= 10} {
        return [format %.1f $value]
    } elseif {$size >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

# a corner as it reads in the text, from its entry in the limits
proc describe {corner} {
    set text "[dict get $corner name] ([dict get $corner vdd] V, [dict get $corner temp] C"
    if {[dict exists $corner res]} {
        append text ", res [dict get $corner res] and cap [dict get $corner cap]"
    }
    return "$text)"
}

set table {}
set missing {}
foreach row $rows {
    lassign $row label condition bench figure unit scale
    set cells [list $label $condition]
    foreach corner $names {
        set folder [lindex [glob -nocomplain -type d [file join $work ${bench}_$corner spec $bench *]] 0]
        set figures {}; set bounds {}
        if {$folder ne ""} {
            lassign [read_figures [file join $folder post.log]] figures bounds
            set figures [dict merge [lindex [read_figures [file join $folder run.log]] 0] $figures]
        }
        if {![dict exists $figures $figure]} {
            lappend cells "not measured"
            set why [reason $bench $corner $folder]
            if {[lsearch -exact $missing [list $bench $corner $why]] < 0} {
                lappend missing [list $bench $corner $why]
            }
            continue
        }
        set value [dict get $figures $figure]
        if {$scale eq "supply"} {
            set value [expr {$value / [dict get $corners $corner vdd]}]
        } else {
            set value [expr {$value * $scale}]
        }
        set text [number $value]
        if {[lsearch -exact $bounds $figure] >= 0} {
            set text "> $text"
        }
        lappend cells $text
    }
    lappend cells $unit
    lappend table $cells
}

# a simple reStructuredText table, each column as wide as its widest cell
set heading {Figure Condition tt ss ss_cold ff Unit}
set widths {}
for {set column 0} {$column < [llength $heading]} {incr column} {
    set width [string length [lindex $heading $column]]
    foreach cells $table {
        set width [expr {max($width, [string length [lindex $cells $column]])}]
    }
    lappend widths $width
}
set rule [join [lmap width $widths {string repeat = $width}] "  "]
proc line {cells widths} {
    return [string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]]
}

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain] ne ""} {
    append commit " with local changes"
}
set handle [open [file join doc figures.rst] w]
puts $handle "Integration figures\n===================\n"
puts $handle "Generated by scripts/figures.tcl (make figures) on commit $commit, in $minutes minutes on $slots cores."
puts $handle "Each bench ran as ``signoff sim $config BENCH --corner CORNER --samples 0``, and pd with"
puts $handle "``--at temp`` set to the corner's own temperature. The OTA is its extraction and the other"
puts $handle "blocks are schematic, with no mismatch.\n"
puts $handle "The first six rows come from benches of their own (psrr, cmrange and envbw), which no"
puts $handle "sign-off row judges. The rest are figures of sign-off benches, here at every corner."
puts $handle "The input amplitude is the peak differential open-circuit voltage of the 100 ohm source, and"
puts $handle "every output figure is taken on OUT minus REF. The corners are"
puts $handle "[join [lmap name $names {describe [dict get $corners $name]}] {, }].\n"
puts $handle $rule
puts $handle [line $heading $widths]
puts $handle $rule
foreach cells $table {
    puts $handle [line $cells $widths]
}
puts $handle $rule
if {[llength $missing] > 0} {
    puts $handle "\nRuns that gave no figure:\n"
    foreach entry $missing {
        lassign $entry bench corner why
        puts $handle "- $bench at $corner: $why"
    }
}
close $handle
puts "wrote doc/figures.rst in $minutes minutes"
if {[llength $missing] > 0} {
    puts stderr "[llength $missing] runs gave no figure; see doc/figures.rst"
    exit 1
}
