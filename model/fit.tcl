# Fits that turn block-bench results into the model's parameters (with benches/measure.tcl)

namespace eval fit {}

# powers of s = jw as {re im}
proc fit::jpower {w k} {
    set m [expr {$w ** $k}]
    switch [expr {$k % 4}] {
        0 {return [list $m 0.0]}
        1 {return [list 0.0 $m]}
        2 {return [list [expr {-$m}] 0.0]}
        3 {return [list 0.0 [expr {-$m}]]}
    }
}

# H = (a0 + a1 s) / (1 + b1 s + b2 s^2 + b3 s^3) fitted to a complex response from low to high
# Hz, with s in units of 2 pi GHz. Levy's linear fit, then Sanathanan-Koerner reweighting so the
# points past the poles are not swamped.
proc fit::rational {frequencies reals imags low high} {
    set scale [expr {2 * acos(-1) * 1e9}]
    set points {}
    foreach f $frequencies hr $reals hi $imags {
        if {$f >= $low && $f <= $high} {
            lappend points [list [expr {2 * acos(-1) * $f / $scale}] $hr $hi]
        }
    }
    if {[llength $points] < 6} {
        error "a fit needs six or more points from $low to $high Hz"
    }
    set b {0.0 0.0 0.0}
    for {set pass 0} {$pass < 8} {incr pass} {
        set normal [lrepeat 5 [lrepeat 5 0.0]]
        set right [lrepeat 5 0.0]
        foreach point $points {
            lassign $point w hr hi
            set dr 1.0; set di 0.0
            for {set k 1} {$k <= 3} {incr k} {
                lassign [jpower $w $k] pr pi
                set dr [expr {$dr + [lindex $b $k-1] * $pr}]
                set di [expr {$di + [lindex $b $k-1] * $pi}]
            }
            set weight [expr {1.0 / ($dr * $dr + $di * $di)}]
            set rowr [list 1.0 0.0]
            set rowi [list 0.0 $w]
            for {set k 1} {$k <= 3} {incr k} {
                lassign [jpower $w $k] pr pi
                lappend rowr [expr {-($pr * $hr - $pi * $hi)}]
                lappend rowi [expr {-($pr * $hi + $pi * $hr)}]
            }
            foreach row [list $rowr $rowi] value [list $hr $hi] {
                for {set i 0} {$i < 5} {incr i} {
                    lset right $i [expr {[lindex $right $i] + $weight * [lindex $row $i] * $value}]
                    for {set j 0} {$j < 5} {incr j} {
                        lset normal $i $j [expr {[lindex $normal $i $j] + $weight * [lindex $row $i] * [lindex $row $j]}]
                    }
                }
            }
        }
        set solution [measure::solve $normal $right]
        set a [lrange $solution 0 1]
        set b [lrange $solution 2 4]
    }
    return [list $a $b $scale]
}

# Gain, zero, real pole and pole pair of the OTA:
# H = A (1 + s/wz) / ((1 + s/wp) (1 + s/(Q w0) + s^2/w0^2))
proc fit::ota {frequencies reals imags low high} {
    lassign [rational $frequencies $reals $imags $low $high] a b scale
    lassign $a a0 a1
    lassign $b b1 b2 b3
    if {$b3 <= 0 || $b2 <= 0 || $b1 <= 0} {
        error "the response has no stable third-order denominator ($b)"
    }

    # real root of b3 s^3 + b2 s^2 + b1 s + 1, which lies on the negative axis
    set low -1.0
    while {1 + $b1 * $low + $b2 * $low ** 2 + $b3 * $low ** 3 > 0} {
        set low [expr {2 * $low}]
        if {$low < -1e6} {error "no real pole found"}
    }
    set high 0.0
    for {set pass 0} {$pass < 200} {incr pass} {
        set middle [expr {($low + $high) / 2}]
        if {1 + $b1 * $middle + $b2 * $middle ** 2 + $b3 * $middle ** 3 > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set alpha [expr {-1.0 / $middle}]
    set inverse_square [expr {$b3 / $alpha}]
    set damping [expr {$b1 - $alpha}]
    if {$inverse_square <= 0 || $damping <= 0} {
        error "the pole pair left by the real pole is not stable"
    }
    set w0 [expr {1.0 / sqrt($inverse_square)}]
    set twopi [expr {2 * acos(-1)}]
    return [dict create gain $a0 \
        fz [expr {$a1 == 0 ? 1e15 : $a0 * $scale / ($twopi * $a1)}] \
        fp [expr {$scale / ($alpha * $twopi)}] \
        f0 [expr {$w0 * $scale / $twopi}] \
        q [expr {1.0 / ($damping * $w0)}]]
}

# magnitude of the fitted OTA response at f
proc fit::ota_magnitude {ota f} {
    set w [expr {2 * acos(-1) * $f}]
    set wz [expr {2 * acos(-1) * [dict get $ota fz]}]
    set wp [expr {2 * acos(-1) * [dict get $ota fp]}]
    set w0 [expr {2 * acos(-1) * [dict get $ota f0]}]
    return [expr {abs([dict get $ota gain]) * hypot(1.0, $w / $wz) / hypot(1.0, $w / $wp) \
        / hypot(1 - ($w / $w0) ** 2, $w / ($w0 * [dict get $ota q]))}]
}

# fundamental of limit tanh(amplitude sin(wt) / limit)
proc fit::limited_fundamental {amplitude limit} {
    set sum 0.0
    set count 200
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {acos(-1) * ($k + 0.5) / $count}]
        set sum [expr {$sum + $limit * tanh($amplitude * sin($angle) / $limit) * sin($angle)}]
    }
    return [expr {2.0 * $sum / $count}]
}

# The OTA's input-referred soft limit, from its small-signal gain at the carrier and the output
# amplitude measured there. The poles filter the limit's harmonics, so the output is taken as
# the gain times the limited input's fundamental. An output at or above the linear one gives 10 V.
proc fit::soft_limit {gain amplitude measured} {
    if {$measured >= 0.999 * abs($gain) * $amplitude} {
        return 10.0
    }
    set low 1e-4
    set high 10.0
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        if {abs($gain) * [limited_fundamental $amplitude $middle] < $measured} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Passband gain at the given frequency, and the corner below it where the gain is 3 dB down
proc fit::highpass {frequencies magnitudes at} {
    set gain {}
    foreach f $frequencies m $magnitudes {
        if {$f >= $at} {
            set gain $m
            break
        }
    }
    if {$gain eq "" || $gain <= 0} {
        error "no passband point at $at Hz"
    }
    set level [expr {$gain / sqrt(2)}]
    set corner {}
    set previous {}
    foreach f $frequencies m $magnitudes {
        if {$previous ne "" && [lindex $previous 1] < $level && $m >= $level} {
            lassign $previous f1 m1
            set corner [expr {exp(log($f1) + (log($f) - log($f1)) * ($level - $m1) / ($m - $m1))}]
            break
        }
        set previous [list $f $m]
    }
    if {$corner eq ""} {
        error "the response does not cross 3 dB under its passband"
    }
    return [list $gain $corner]
}

# Rectifier DC transfer. The offset is the crossing of lines fitted to the arms from low to
# high. About it the current above its vertex value is gm e / (1 + e/vc), with e the rounded
# magnitude sqrt(d^2 + vb^2) - vb: vb is the small-signal bottom and vc the compression. For
# each vb, 1/i is linear in 1/e, and vb is chosen for the least error up to span,
# relative and weighted by current, so both the bottom and the peaks count.
proc fit::rectifier {inputs currents low high span} {
    set leftx {}; set lefty {}; set rightx {}; set righty {}
    foreach x $inputs y $currents {
        if {$x >= $low && $x <= $high} {
            lappend rightx $x; lappend righty $y
        } elseif {$x <= -$low && $x >= -$high} {
            lappend leftx $x; lappend lefty $y
        }
    }
    lassign [measure::linefit $rightx $righty] rslope rintercept
    lassign [measure::linefit $leftx $lefty] lslope lintercept
    if {$rslope <= 0 || $lslope >= 0} {
        error "the arms do not form a V"
    }
    set offset [expr {($lintercept - $rintercept) / ($rslope - $lslope)}]
    set vertex [interpolate $inputs $currents $offset]

    set points {}
    foreach x $inputs y $currents {
        set d [expr {abs($x - $offset)}]
        if {$d >= $low / 4 && $d <= $span && $y > $vertex} {
            lappend points [list $d [expr {$y - $vertex}]]
        }
    }
    if {[llength $points] < 6} {
        error "too few points above the vertex up to $span"
    }

    # golden-section search on log vb
    set a [expr {log(1e-5)}]
    set b [expr {log(0.2)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [lindex [compressed_fit $points [expr {exp($c)}]] 0]
    set fd [lindex [compressed_fit $points [expr {exp($d)}]] 0]
    for {set pass 0} {$pass < 60} {incr pass} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [lindex [compressed_fit $points [expr {exp($c)}]] 0]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [lindex [compressed_fit $points [expr {exp($d)}]] 0]
        }
    }
    set bottom [expr {exp(($a + $b) / 2)}]
    lassign [compressed_fit $points $bottom] residual gm compression
    return [dict create gm $gm offset $offset bottom $bottom compression $compression \
        residual $residual idle [interpolate $inputs $currents 0.0]]
}

# gm and vc for one vb; returns the error, relative and weighted by current, gm and vc
proc fit::compressed_fit {points bottom} {
    set sw 0.0; set swx 0.0; set swy 0.0; set swxx 0.0; set swxy 0.0
    foreach point $points {
        lassign $point d y
        set e [expr {sqrt($d * $d + $bottom * $bottom) - $bottom}]
        set x [expr {1.0 / $e}]
        set r [expr {1.0 / $y}]
        set w [expr {$y ** 3}]
        set sw [expr {$sw + $w}]
        set swx [expr {$swx + $w * $x}]
        set swy [expr {$swy + $w * $r}]
        set swxx [expr {$swxx + $w * $x * $x}]
        set swxy [expr {$swxy + $w * $x * $r}]
    }
    set slope [expr {($sw * $swxy - $swx * $swy) / ($sw * $swxx - $swx * $swx)}]
    set intercept [expr {($swy - $slope * $swx) / $sw}]
    if {$slope <= 0} {
        return [list Inf 0 0]
    }
    set gm [expr {1.0 / $slope}]
    set compression [expr {$intercept > 0 ? $slope / $intercept : 100.0}]
    set sum 0.0
    set scale 0.0
    foreach point $points {
        lassign $point d y
        set model [static $gm 0.0 $bottom $compression $d]
        set sum [expr {$sum + ($model - $y) ** 2 / $y}]
        set scale [expr {$scale + $y}]
    }
    return [list [expr {sqrt($sum / $scale)}] $gm $compression]
}

proc fit::interpolate {xs ys at} {
    set px {}; set py {}
    foreach x $xs y $ys {
        if {$px ne "" && (($px <= $at && $x >= $at) || ($px >= $at && $x <= $at)) && $x != $px} {
            return [expr {$py + ($y - $py) * ($at - $px) / ($x - $px)}]
        }
        set px $x; set py $y
    }
    error "$at lies outside the data"
}

proc fit::static {gm offset bottom compression v} {
    set d [expr {$v - $offset}]
    set e [expr {sqrt($d * $d + $bottom * $bottom) - $bottom}]
    return [expr {$gm * $e / (1 + $e / $compression)}]
}

# One carrier period of the rectifier's current in steady state: the static curve driven by
# amplitude sin(wt) through the input pole at band Hz, then through the first-order lag tau;
# returns the sample step and samples
proc fit::rectifier_wave {gm offset bottom compression amplitude frequency band tau {points 400}} {
    set amplitude [expr {$amplitude / hypot(1.0, $frequency / $band)}]
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $points}]
    set decay [expr {$tau > 0 ? exp(-$step / $tau) : 0.0}]
    set current 0.0
    set samples {}
    for {set cycle 0} {$cycle < 40} {incr cycle} {
        set samples {}
        for {set k 0} {$k < $points} {incr k} {
            set v [expr {$amplitude * sin(2 * acos(-1) * $k / $points)}]
            set target [static $gm $offset $bottom $compression $v]
            set current [expr {$target + ($current - $target) * $decay}]
            lappend samples $current
        }
    }
    return [list $step $samples]
}

# mean of the two half-period peaks
proc fit::peak {samples} {
    set half [expr {[llength $samples] / 2}]
    set first [tcl::mathfunc::max {*}[lrange $samples 0 [expr {$half - 1}]]]
    set second [tcl::mathfunc::max {*}[lrange $samples $half end]]
    return [expr {($first + $second) / 2}]
}

proc fit::mean {samples} {
    return [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
}

# The rectifier's input pole: the band at which the static curve, driven through it, gives the
# measured mean current. A lag after the curve keeps the mean, so the mean sets the band alone.
# Where the mean is not below the static curve's, the band is put far above the carrier.
proc fit::rectifier_band {gm offset bottom compression amplitude frequency mean} {
    set widest 1e13
    set full [mean [lindex [rectifier_wave $gm $offset $bottom $compression $amplitude $frequency $widest 0 200] 1]]
    if {$mean >= $full} {
        return $widest
    }
    set low 1e6
    set high $widest
    if {$mean <= [mean [lindex [rectifier_wave $gm $offset $bottom $compression $amplitude $frequency $low 0 200] 1]]} {
        error "the measured mean current $mean is below the narrowest band's"
    }
    for {set pass 0} {$pass < 50} {incr pass} {
        set band [expr {sqrt($low * $high)}]
        if {[mean [lindex [rectifier_wave $gm $offset $bottom $compression $amplitude $frequency $band 0 200] 1]] > $mean} {
            set high $band
        } else {
            set low $band
        }
    }
    return [expr {sqrt($low * $high)}]
}

# The rectifier's lag: the tau whose lagged static curve gives the measured mean peak
proc fit::rectifier_lag {gm offset bottom compression amplitude frequency band peak} {
    set fast 1e-14
    set slow 5e-9
    set quickest [peak [lindex [rectifier_wave $gm $offset $bottom $compression $amplitude $frequency $band $fast] 1]]
    if {$peak >= $quickest} {
        return $fast
    }
    if {$peak <= [peak [lindex [rectifier_wave $gm $offset $bottom $compression $amplitude $frequency $band $slow] 1]]} {
        error "the measured peak $peak is below the slowest lag's"
    }
    for {set pass 0} {$pass < 40} {incr pass} {
        set tau [expr {sqrt($fast * $slow)}]
        if {[peak [lindex [rectifier_wave $gm $offset $bottom $compression $amplitude $frequency $band $tau] 1]] > $peak} {
            set fast $tau
        } else {
            set slow $tau
        }
    }
    return [expr {sqrt($fast * $slow)}]
}

# periodic steady state of a first-order lag
proc fit::lag_periodic {samples step tau} {
    set decay [expr {exp(-$step / $tau)}]
    set value [lindex $samples 0]
    for {set cycle 0} {$cycle < 40} {incr cycle} {
        set out {}
        foreach target $samples {
            set value [expr {$target + ($value - $target) * $decay}]
            lappend out $value
        }
    }
    return $out
}

# Store level of an exponential follower with a constant-current sink, whose gate carries the
# periodic waveform gate, a time after it starts at the idle level. Averaged over a period,
# du/dt = S (M exp(-u/vt) - 1) with M the mean of exp(gate/vt), so exp(u/vt) relaxes from 1
# to M with the time constant vt/S, and the settled level is vt ln M.
proc fit::follower_level {gate vt slew time} {
    set top [tcl::mathfunc::max {*}$gate]
    set sum 0.0
    foreach x $gate {
        set sum [expr {$sum + exp(($x - $top) / $vt)}]
    }
    set mean [expr {$sum / [llength $gate]}]
    set fade [expr {exp(-$slew * $time / $vt)}]
    if {$fade == 0} {
        return [expr {$top + $vt * log($mean)}]
    }
    return [expr {$top + $vt * log($mean * (1 - $fade) + exp(log($fade) - $top / $vt))}]
}

# The follower's slope voltage that gives the measured store level for a known gate waveform
proc fit::follower_slope {gate level slew time} {
    set top [tcl::mathfunc::max {*}$gate]
    if {$level >= $top || $level <= 0} {
        error "store level $level lies outside zero and the gate's peak $top"
    }
    set low 1e-5
    set high 10.0
    if {[follower_level $gate $high $slew $time] > $level} {
        error "store level $level is below the slowest follower's"
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set vt [expr {sqrt($low * $high)}]
        if {[follower_level $gate $vt $slew $time] > $level} {
            set low $vt
        } else {
            set high $vt
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Peak detector's response to a current step held from up to down: the store's swing, its gain
# from the gate, its fall rate between 70 and 30 % of the swing, and the output filter's delay,
# the area between store and OUT over the rise divided by OUT's swing
proc fit::store_step {times store out gate up down} {
    foreach name {store gate out} {
        lassign [measure::window $times [set $name] [expr {$up - 10e-9}] [expr {$up - 1e-9}]] ${name}_low
        lassign [measure::window $times [set $name] [expr {$down - 10e-9}] [expr {$down - 1e-9}]] ${name}_high
    }
    set swing [expr {$store_high - $store_low}]
    if {$swing < 1e-6 || $out_high - $out_low < 1e-6 || $gate_high - $gate_low < 1e-6} {
        error "the store does not rise with the step"
    }
    set upper [measure::crossing $times $store [expr {$store_low + 0.7 * $swing}] fall $down]
    set lower [measure::crossing $times $store [expr {$store_low + 0.3 * $swing}] fall $down]
    set area 0.0
    set previous {}
    foreach t $times s $store o $out {
        if {$previous ne "" && $t > $up && $t <= $down} {
            lassign $previous pt ps po
            set area [expr {$area + 0.5 * (($s - $o) + ($ps - $po)) * ($t - $pt)}]
        }
        set previous [list $t $s $o]
    }
    return [dict create swing $swing gain [expr {$swing / ($gate_high - $gate_low)}] \
        slew [expr {0.4 * $swing / ($lower - $upper)}] delay [expr {$area / ($out_high - $out_low)}]]
}
