# Figures of the kabenv benches, computed from what the ngspice decks print or write

namespace eval measure {}

# name = number lines of a run log
proc measure::read_figures {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set figures [dict create]
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "garbled figure in $path: $line"
        }
        dict set figures [string tolower $name] $value
    }
    close $handle
    return $figures
}

proc measure::need {figures args} {
    set values {}
    foreach name $args {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        set value [dict get $figures $name]
        if {$value ne $value + 0.0 && ![string is double -strict $value]} {
            error "figure $name is not a number"
        }
        lappend values $value
    }
    return $values
}

# columns of an ngspice wrdata file, one list a column
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $rows] < 2} {
        error "table $path has fewer than two rows"
    }
    set width [llength [lindex $rows 0]]
    set columns [lrepeat $width {}]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "ragged row in $path: $row"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [lindex $row $index]
            if {![string is double -strict $value]} {
                error "garbled value in $path: $row"
            }
            lset columns $index end+1 $value
        }
    }
    return $columns
}

proc measure::db {ratio} {
    if {$ratio <= 0} {
        error "ratio $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}

# least-squares line, returns slope and intercept
proc measure::linefit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line fit needs two or more pairs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30} {
        error "a line fit needs two distinct x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# largest residual of a dB-dB line fit over inputs from low to high
proc measure::conformance {inputs outputs low high} {
    set xs {}; set ys {}
    foreach input $inputs output $outputs {
        if {$input >= $low * 0.999 && $input <= $high * 1.001} {
            lappend xs [db $input]
            lappend ys [db $output]
        }
    }
    if {[llength $xs] < 3} {
        error "conformance needs three or more points from $low to $high"
    }
    lassign [linefit $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($slope * $x + $intercept))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return $worst
}

# crossing of lines fitted to the two arms of a V, and the width of its dead zone
proc measure::vertex {inputs outputs low high} {
    set leftx {}; set lefty {}; set rightx {}; set righty {}
    foreach x $inputs y $outputs {
        if {$x >= $low && $x <= $high} {
            lappend rightx $x; lappend righty $y
        } elseif {$x <= -$low && $x >= -$high} {
            lappend leftx $x; lappend lefty $y
        }
    }
    lassign [linefit $rightx $righty] rslope rintercept
    lassign [linefit $leftx $lefty] lslope lintercept
    if {$rslope <= 0 || $lslope >= 0} {
        error "the arms do not form a V"
    }
    set crossing [expr {($lintercept - $rintercept) / ($rslope - $lslope)}]
    set floor [expr {$rslope * $crossing + $rintercept}]

    # dead zone: where the output lies above the V by over a tenth of its arm at the lower fit bound
    set margin [expr {0.1 * $rslope * $low}]
    set first {}; set last {}
    foreach x $inputs y $outputs {
        set model [expr {max($rslope * $x + $rintercept, $lslope * $x + $lintercept)}]
        if {abs($y - $model) > $margin && abs($x - $crossing) < $low} {
            if {$first eq ""} {set first $x}
            set last $x
        }
    }
    set width [expr {$first eq "" ? 0.0 : $last - $first}]
    return [list $crossing $width $floor]
}

# mean and peak to peak of a waveform over a window
proc measure::window {times values start stop} {
    set sum 0.0; set span 0.0; set low Inf; set high -Inf
    set previoustime {}; set previousvalue {}
    foreach t $times v $values {
        if {$previoustime ne "" && $t > $start && $previoustime < $stop} {
            set a [expr {max($previoustime, $start)}]
            set b [expr {min($t, $stop)}]
            set sum [expr {$sum + 0.5 * ($previousvalue + $v) * ($b - $a)}]
            set span [expr {$span + $b - $a}]
        }
        if {$t >= $start && $t <= $stop} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
        set previoustime $t; set previousvalue $v
    }
    if {$span <= 0 || $high == -Inf} {
        error "no samples from $start to $stop"
    }
    return [list [expr {$sum / $span}] [expr {$high - $low}]]
}

# the samples from start to stop, as a times list and a values list
proc measure::slice {times values start stop} {
    set slicetimes {}
    set slicevalues {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            lappend slicetimes $t
            lappend slicevalues $v
        }
    }
    if {[llength $slicetimes] < 2} {
        error "no samples from $start to $stop"
    }
    return [list $slicetimes $slicevalues]
}

# first time after start at which the waveform crosses level in the given direction
proc measure::crossing {times values level direction start} {
    set previoustime {}; set previousvalue {}
    foreach t $times v $values {
        if {$previoustime ne "" && $t > $start} {
            set up [expr {$previousvalue < $level && $v >= $level}]
            set down [expr {$previousvalue > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$previoustime + ($level - $previousvalue) * ($t - $previoustime) / ($v - $previousvalue)}]
            }
        }
        set previoustime $t; set previousvalue $v
    }
    error "no $direction through $level after $start"
}

# 10 to 90 % transition time from level from to level to, after start
proc measure::transition {times values from to start} {
    set swing [expr {$to - $from}]
    if {$swing == 0} {
        error "a transition needs two different levels"
    }
    set direction [expr {$swing > 0 ? "rise" : "fall"}]
    set early [crossing $times $values [expr {$from + 0.1 * $swing}] $direction $start]
    set late [crossing $times $values [expr {$from + 0.9 * $swing}] $direction $start]
    return [expr {$late - $early}]
}

# overshoot past the final level after start, as a share of the swing
proc measure::overshoot {times values from to start} {
    set swing [expr {$to - $from}]
    set peak $from
    foreach t $times v $values {
        if {$t >= $start} {
            set peak [expr {$swing > 0 ? max($peak, $v) : min($peak, $v)}]
        }
    }
    return [expr {max(0.0, 100.0 * ($peak - $to) / $swing)}]
}

# time from start after which value less base stays within band_db of final less base
proc measure::settle {times values base final band_db start} {
    set target [expr {$final - $base}]
    if {$target <= 0} {
        error "the settled output is not above the baseline"
    }
    set low [expr {$target * pow(10.0, -$band_db / 20.0)}]
    set high [expr {$target * pow(10.0, $band_db / 20.0)}]
    set last $start
    foreach t $times v $values {
        set signal [expr {$v - $base}]
        if {$t >= $start && ($signal < $low || $signal > $high)} {
            set last $t
        }
    }
    if {$last >= [lindex $times end]} {
        error "the output never settles within $band_db dB"
    }
    return [expr {$last - $start}]
}

# loop gain from the two runs of a Tian probe, as real and imaginary lists
proc measure::tian {ivr ivi vxr vxi iir iii vir vii} {
    # T = -1 / (1 - 1 / (2 (A D - B C) + B + C)), A = i(V) and B = v(x) with the voltage
    # injected, C = i(V) and D = v(x) with the current injected
    set gains {}
    foreach ar $ivr ai $ivi br $vxr bi $vxi cr $iir ci $iii dr $vir di $vii {
        set adr [expr {$ar * $dr - $ai * $di}]; set adi [expr {$ar * $di + $ai * $dr}]
        set bcr [expr {$br * $cr - $bi * $ci}]; set bci [expr {$br * $ci + $bi * $cr}]
        set sr [expr {2.0 * ($adr - $bcr) + $br + $cr}]
        set si [expr {2.0 * ($adi - $bci) + $bi + $ci}]
        set magnitude [expr {$sr * $sr + $si * $si}]
        # 1 - 1/s
        set ur [expr {1.0 - $sr / $magnitude}]
        set ui [expr {$si / $magnitude}]
        set um [expr {$ur * $ur + $ui * $ui}]
        lappend gains [list [expr {-$ur / $um}] [expr {$ui / $um}]]
    }
    return $gains
}

# phase margin in degrees of a loop gain sampled at rising frequencies. The phase is
# unwrapped from the first sample, taken in (-360, 0], so a negative-feedback loop starts
# near 0 degrees and a positive-feedback one near -180, which gives a margin near 0 or below.
# A loop whose gain stays under unity at every frequency regulates nothing: margin 0, with a note.
proc measure::phase_margin {frequencies gains} {
    set pi [expr {acos(-1.0)}]
    set previous {}
    set unwrapped 0.0
    foreach f $frequencies gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re)}]
        if {$previous eq ""} {
            set unwrapped [expr {$phase > 1e-9 ? $phase - 2 * $pi : $phase}]
            if {$magnitude < 1.0} {
                set below 1
            }
        } else {
            lassign $previous pf pm pphase punwrapped
            set step [expr {$phase - $pphase}]
            if {$step > $pi} {set step [expr {$step - 2 * $pi}]}
            if {$step < -$pi} {set step [expr {$step + 2 * $pi}]}
            set unwrapped [expr {$punwrapped + $step}]
            if {$pm >= 1.0 && $magnitude < 1.0} {
                set share [expr {log($pm) / (log($pm) - log($magnitude))}]
                set crossing [expr {$punwrapped + $share * $step}]
                return [expr {180.0 + $crossing * 180.0 / $pi}]
            }
            if {$magnitude >= 1.0} {
                unset -nocomplain below
            }
        }
        set previous [list $f $magnitude $phase $unwrapped]
    }
    if {[info exists below]} {
        puts "note: loop gain under unity at every frequency, so the loop does not regulate"
        return 0.0
    }
    error "the loop gain never falls through unity"
}

# last time after start at which a waveform lies more than fraction away from final
proc measure::last_outside {times values final fraction start} {
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v / $final - 1.0) > $fraction} {
            set last $t
        }
    }
    if {$last >= [lindex $times end]} {
        error "the waveform is still outside the band at its end"
    }
    return [expr {$last - $start}]
}

# -3 dB carrier frequency from output ratios against 10 MHz, by interpolation in log f and dB
# Where no run falls 3 dB, the highest frequency run is returned as a lower bound, with a note.
proc measure::bandwidth {frequencies ratios} {
    set previousf 10.0; set previousdb 0.0
    foreach f $frequencies ratio $ratios {
        if {$ratio <= 0} {
            set level -100.0
        } else {
            set level [db $ratio]
        }
        if {$level <= -3.0} {
            set share [expr {(-3.0 - $previousdb) / ($level - $previousdb)}]
            return [expr {pow(10.0, log10($previousf) + $share * (log10($f) - log10($previousf)))}]
        }
        set previousf $f; set previousdb $level
    }
    puts "note: no run fell 3 dB, f3db_mhz is a lower bound"
    return $previousf
}

# Mean of each bit over the tenth of a period just before its last 2 %, as a slicer would
# sample it, so the next bit's edge never enters the window.
proc measure::bit_levels {times values period count start} {
    set levels {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set stop [expr {$start + ($bit + 0.98) * $period}]
        lappend levels [lindex [window $times $values [expr {$stop - 0.1 * $period}] $stop] 0]
    }
    return $levels
}

# eye opening in percent: lowest 1-bit level less highest 0-bit level, over the lowest 1-bit level
proc measure::eye {levels pattern} {
    if {[llength $levels] != [llength $pattern]} {
        error "[llength $levels] bit levels for a [llength $pattern] bit pattern"
    }
    set ones {}; set zeros {}
    foreach level $levels bit $pattern {
        if {$bit} {lappend ones $level} else {lappend zeros $level}
    }
    if {[llength $ones] == 0 || [llength $zeros] == 0} {
        error "an eye needs both 1 and 0 bits"
    }
    set low [tcl::mathfunc::min {*}$ones]
    if {$low <= 0} {
        error "the lowest 1-bit level is not above zero"
    }
    return [expr {100.0 * ($low - [tcl::mathfunc::max {*}$zeros]) / $low}]
}

# A keyed carrier, checked bit by bit away from its edges: each 1 bit must swing twice the
# amplitude within 3 %, and each 0 bit must stay within 1 uV of zero.
proc measure::keyed_source {times values period pattern amplitude start} {
    set expected [expr {2.0 * $amplitude}]
    set bit 0
    foreach level $pattern {
        set from [expr {$start + ($bit + 0.05) * $period}]
        set to [expr {$start + ($bit + 0.95) * $period}]
        set low Inf; set high -Inf; set count 0
        foreach t $times v $values {
            if {$t >= $from && $t <= $to} {
                set low [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
                incr count
            }
        }
        if {$count == 0} {
            error "no source samples in bit $bit"
        }
        if {$level && abs($high - $low - $expected) > 0.03 * $expected} {
            error "bit $bit swings [expr {$high - $low}] V peak to peak, not $expected"
        }
        if {!$level && max(abs($low), abs($high)) > 1e-6} {
            error "bit $bit is not off, it reaches [expr {max(abs($low), abs($high))}] V"
        }
        incr bit
    }
}

# time from start until the waveform stays within band of zero
proc measure::recovery {times values band start} {
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v) > $band} {
            set last $t
        }
    }
    if {$last >= [lindex $times end]} {
        error "the waveform is still outside $band of zero at its end"
    }
    return [expr {$last - $start}]
}

# solution of a small dense linear system by Gaussian elimination with partial pivoting
proc measure::solve {matrix vector} {
    set size [llength $vector]
    set matrix [lmap row $matrix {lmap value $row {expr {double($value)}}}]
    set vector [lmap value $vector {expr {double($value)}}]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $solution $index]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Amplitude of a tone at a known frequency, by a least-squares fit of an offset, a slope, the
# tone and its second and third harmonics over a window of one period or more. The slope keeps
# a slowly settling baseline out of the tone, and the harmonics keep a distorted response from
# leaking into it through the slope.
proc measure::tone {times values frequency start stop} {
    if {($stop - $start) * $frequency < 0.999} {
        error "a tone fit needs a window of one period or more"
    }
    lassign [slice $times $values $start $stop] windowtimes windowvalues
    if {[llength $windowtimes] < 16} {
        error "too few samples from $start to $stop for a tone fit"
    }

    # the slope is taken about the samples' own mean time, so it carries none of the offset
    set middle [expr {[tcl::mathop::+ {*}$windowtimes] / [llength $windowtimes]}]
    set span [expr {$stop - $start}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set normal [lrepeat 8 [lrepeat 8 0.0]]
    set right [lrepeat 8 0.0]
    foreach t $windowtimes v $windowvalues {
        set phase [expr {$omega * $t}]
        set basis [list 1.0 [expr {($t - $middle) / $span}] [expr {cos($phase)}] [expr {sin($phase)}] \
            [expr {cos(2.0 * $phase)}] [expr {sin(2.0 * $phase)}] [expr {cos(3.0 * $phase)}] [expr {sin(3.0 * $phase)}]]
        for {set row 0} {$row < 8} {incr row} {
            set a [lindex $basis $row]
            lset right $row [expr {[lindex $right $row] + $a * $v}]
            for {set column $row} {$column < 8} {incr column} {
                lset normal $row $column [expr {[lindex $normal $row $column] + $a * [lindex $basis $column]}]
            }
        }
    }
    for {set row 1} {$row < 8} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            lset normal $row $column [lindex $normal $column $row]
        }
    }
    lassign [solve $normal $right] - - cosine sine
    return [expr {hypot($cosine, $sine)}]
}

# moving average over span, for a waveform sampled at a fixed step
proc measure::smooth {times values span} {
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set width [expr {int(round($span / $step))}]
    if {$width < 1 || $width >= [llength $values]} {
        error "a moving average over $span needs more samples"
    }
    set smoothtimes {}; set smoothvalues {}
    set sum 0.0
    set index 0
    foreach t $times v $values {
        set sum [expr {$sum + $v}]
        if {$index >= $width} {
            set sum [expr {$sum - [lindex $values [expr {$index - $width}]]}]
        }
        if {$index >= $width - 1} {
            lappend smoothtimes [expr {$t - 0.5 * ($width - 1) * $step}]
            lappend smoothvalues [expr {$sum / $width}]
        }
        incr index
    }
    return [list $smoothtimes $smoothvalues]
}

# Modulation depth of an envelope: half its peak to peak over its mean, from start to stop,
# after a moving average over one carrier period removes the carrier ripple
proc measure::depth {times values period start stop} {
    lassign [smooth $times $values $period] smoothtimes smoothvalues
    lassign [window $smoothtimes $smoothvalues $start $stop] mean swing
    if {$mean <= 0} {
        error "the envelope's mean is not above zero"
    }
    return [expr {0.5 * $swing / $mean}]
}

# First frequency at which a level in dB falls to drop or below, by interpolation in log f
# and dB from the run before it. Where no run falls that far, the highest frequency is
# returned, and the caller reports it as a lower bound.
proc measure::falls {frequencies levels drop} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $levels]} {
        error "a roll-off needs two or more frequencies, each with a level"
    }
    if {[lindex $levels 0] <= $drop} {
        error "the level is already $drop dB or lower at the lowest frequency"
    }
    set previousf {}; set previouslevel {}
    foreach f $frequencies level $levels {
        if {$previousf ne "" && $f <= $previousf} {
            error "frequencies must rise"
        }
        if {$level <= $drop} {
            set share [expr {($drop - $previouslevel) / ($level - $previouslevel)}]
            return [expr {pow(10.0, log10($previousf) + $share * (log10($f) - log10($previousf)))}]
        }
        set previousf $f; set previouslevel $level
    }
    return $previousf
}

# The contiguous levels around start whose output stays within band_db of the reference,
# returned as the lowest and highest. Levels are whole steps of a scan. Each end must be a
# rail (floor or ceiling) or have an out-of-band level beside it, so a scan that stopped
# early fails.
proc measure::inband {levels outputs reference band_db start floor ceiling} {
    if {$reference <= 0} {
        error "the reference output is not above zero"
    }
    set inside [dict create]
    foreach level $levels output $outputs {
        dict set inside $level [expr {$output > 0 && abs(20.0 * log10($output / $reference)) <= $band_db}]
    }
    if {![dict exists $inside $start] || ![dict get $inside $start]} {
        error "the output at the start level $start is not within $band_db dB of the reference"
    }
    set bounds {}
    foreach {direction rail} [list -1 $floor 1 $ceiling] {
        set level $start
        while {$level != $rail && [dict exists $inside [expr {$level + $direction}]] \
                && [dict get $inside [expr {$level + $direction}]]} {
            incr level $direction
        }
        if {$level != $rail && ![dict exists $inside [expr {$level + $direction}]]} {
            error "the scan stops at level $level, inside the band and short of the rail"
        }
        lappend bounds $level
    }
    return $bounds
}
