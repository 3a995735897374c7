# Figures of one bench run, from its log and tables

source [file join [file dirname [info script]] measure.tcl]

namespace eval post {}

proc post::table {folder name} {
    return [measure::read_table [file join $folder $name]]
}

proc post::flat {folder figures} {
    lassign [measure::need $figures zero_mean m10_mean m10_pp m450_mean m450_pp m10nl_mean m10nl_pp] \
        zero out10 pp10 out450 pp450 out10nl pp10nl
    foreach value [list $out10 $out450 $out10nl] {
        if {$value <= 0} {
            error "an output is not above REF"
        }
    }
    set ripple10 [expr {100.0 * $pp10 / $out10}]
    set ripple450 [expr {100.0 * $pp450 / $out450}]
    return [dict create \
        zero_mv [expr {1000.0 * abs($zero)}] \
        gain_vv [expr {$out450 / 0.1}] \
        ratio_db [measure::db [expr {$out450 / $out10}]] \
        ripple10_pct $ripple10 \
        ripple450_pct $ripple450 \
        ripple_pct [expr {max($ripple10, $ripple450)}] \
        ripple_noload_pct [expr {100.0 * $pp10nl / $out10nl}]]
}

proc post::conform {folder figures} {
    set inputs {0.005 0.01 0.02 0.04 0.08 0.16}
    set outputs [measure::need $figures m5_mean m10_mean m20_mean m40_mean m80_mean m160_mean]
    set result [dict create error_db [measure::conformance [lrange $inputs 2 end] [lrange $outputs 2 end] 0.02 0.16]]

    # the 30 dB stretch figure is left out, with a note, where the 5 mV output is not above REF
    if {[catch {measure::conformance $inputs $outputs 0.005 0.16} wide]} {
        puts "note: error30_db not computed: $wide"
    } else {
        dict set result error30_db $wide
    }
    return $result
}

proc post::rectos {folder figures} {
    lassign [table $folder rectos.txt] inputs currents
    lassign [measure::vertex $inputs $currents 0.02 0.06] crossing width
    return [dict create offset_mv [expr {1000.0 * $crossing}] deadzone_mv [expr {1000.0 * $width}]]
}

# the source's envelope, peak to peak, before the fall, before the rise and at the end
proc post::check_steps {figures amplitude tag} {
    lassign [measure::need $figures src${tag}_high src${tag}_low src${tag}_final] high low final
    foreach {name value expected} [list high $high [expr {2.0 * $amplitude}] low $low [expr {0.2 * $amplitude}] \
            final $final [expr {2.0 * $amplitude}]] {
        if {abs($value - $expected) > 0.03 * $expected} {
            error "the $tag mV step's $name envelope is $value V peak to peak, not $expected"
        }
    }
}

# levels before and after each step, then the worst transition over both level pairs
proc post::step {folder figures} {
    check_steps $figures 0.1 100
    check_steps $figures 0.16 160
    set rise 0.0; set fall 0.0; set overshoot 0.0
    foreach file {step_100.txt step_160.txt} {
        lassign [table $folder $file] times values
        set high [lindex [measure::window $times $values 0.9e-6 1.0e-6] 0]
        set low [lindex [measure::window $times $values 3.4e-6 3.5e-6] 0]
        set final [lindex [measure::window $times $values 4.4e-6 4.5e-6] 0]
        set fall [expr {max($fall, [measure::transition $times $values $high $low 1.0e-6])}]
        set rise [expr {max($rise, [measure::transition $times $values $low $final 3.5e-6])}]
        set overshoot [expr {max($overshoot, [measure::overshoot $times $values $low $final 3.5e-6])}]
    }
    return [dict create rise_us [expr {1e6 * $rise}] fall_us [expr {1e6 * $fall}] overshoot_pct $overshoot]
}

# Worst settling over the floating-source runs, against the mean of each run's last 0.2 us, and
# over the AC-coupled runs, against a reference run from the active operating point with the same
# source, since the coupling caps can still be charging at the end of a wake-up run. An AC-coupled
# run that has not settled by the end of its window gets the window length as a lower bound, so
# its own row fails without voiding the floating-source figure. precharge_mv is the worst distance
# of INP or INN in the AC-coupled runs, each averaged over the carrier period before PRE falls,
# from the active VCMI: the charge the coupling caps are left with. A floating source holds no
# such charge, so its runs are left out of that figure.
proc post::enable {folder figures} {
    set worst 0.0
    set coupled 0.0
    set precharge 0.0
    foreach amplitude {20 100 160} {
        lassign [enable_reference $folder $amplitude] reference vcmi
        lassign [table $folder enable_$amplitude.txt] times values - source - en - pd
        enable_stimulus enable_$amplitude.txt $times $source $en $pd $amplitude 0
        set final [lindex [measure::window $times $values 4.0e-6 4.2e-6] 0]
        set worst [expr {max($worst, [measure::settle $times $values 0.0 $final 1.0 0.2e-6])}]

        lassign [table $folder enable_ac$amplitude.txt] times values - inp - inn - pre - source - en - pd
        enable_stimulus enable_ac$amplitude.txt $times $source $en $pd $amplitude 0
        if {[catch {measure::settle $times $values 0.0 $reference 1.0 0.2e-6} settle]} {
            puts "note: enable_ac$amplitude.txt not settled ($settle), settle_ac_us is a lower bound"
            set settle [expr {[lindex $times end] - 0.2e-6}]
        }
        set coupled [expr {max($coupled, $settle)}]
        set precharge [expr {max($precharge, [precharge_error $times $inp $inn $pre $vcmi])}]
    }
    return [dict create settle_us [expr {1e6 * $worst}] settle_ac_us [expr {1e6 * $coupled}] \
        precharge_mv [expr {1e3 * $precharge}]]
}

# settled OUT minus REF and VCMI of a reference run, its last 0.2 us, which must agree with
# 1.4 to 1.6 us within 0.1 dB
proc post::enable_reference {folder amplitude} {
    set name enable_ref$amplitude.txt
    lassign [table $folder $name] times values - vcmi - source - en - pd
    if {$vcmi eq ""} {
        error "$name has no VCMI column"
    }
    enable_stimulus $name $times $source $en $pd $amplitude 1
    set final [lindex [measure::window $times $values 1.8e-6 2.0e-6] 0]
    set early [lindex [measure::window $times $values 1.4e-6 1.6e-6] 0]
    if {$final <= 0 || $early <= 0 || abs([measure::db [expr {$final / $early}]]) > 0.1} {
        error "the reference run $name has not settled: $early V, then $final V"
    }
    return [list $final [lindex [measure::window $times $vcmi 1.8e-6 2.0e-6] 0]]
}

# A run's carrier (amplitude in mV, read peak to peak over its last 0.1 us) and its start: asleep
# (EN low, PD high) or awake (EN high, PD low) over the first 0.1 us, awake over the last 0.1 us.
proc post::enable_stimulus {name times source en pd amplitude awake} {
    if {$pd eq ""} {
        error "$name has no source, EN and PD columns"
    }
    set stop [lindex $times end]
    set carrier [expr {1e3 * [lindex [measure::window $times $source [expr {$stop - 0.1e-6}] $stop] 1] / 2}]
    if {abs($carrier / $amplitude - 1) > 0.03} {
        error "$name: the carrier is [format %.1f $carrier] mV, not $amplitude mV"
    }
    set supply [lindex [measure::window $times $en [expr {$stop - 0.1e-6}] $stop] 0]
    if {$supply < 1.5} {
        error "$name: EN ends at [format %.3f $supply] V, not high"
    }
    set levels [list [lindex [measure::window $times $en 0.0 0.1e-6] 0] [lindex [measure::window $times $pd 0.0 0.1e-6] 0] \
        [lindex [measure::window $times $pd [expr {$stop - 0.1e-6}] $stop] 0]]
    set wanted [list $awake [expr {1 - $awake}] 0]
    foreach level $levels high $wanted pin {EN PD PD} when {starts starts ends} {
        if {abs($level / $supply - $high) > 0.1} {
            error "$name: $pin $when at [format %.3f $level] V"
        }
    }
}

# distance of INP or INN from vcmi, each averaged over the 10 ns before PRE falls
proc post::precharge_error {times inp inn pre vcmi} {
    if {$pre eq ""} {
        error "a wake-up table has no PRE column"
    }
    set high [tcl::mathfunc::max {*}$pre]
    if {$high < 1.0} {
        error "PRE never rose (highest [format %.3f $high] V)"
    }
    set level [expr {0.5 * $high}]
    set end [measure::crossing $times $pre $level fall [measure::crossing $times $pre $level rise 0.0]]
    set worst 0.0
    foreach side [list $inp $inn] {
        set mean [lindex [measure::window $times $side [expr {$end - 10e-9}] $end] 0]
        set worst [expr {max($worst, abs($mean - $vcmi))}]
    }
    return $worst
}

# Each wake-up (from standby, from standby again, and from power-down with EN already high)
# must settle within its window and land on the same level, with the carrier checked present
# in each window. OUT must sit low while off. Each window ends 20 ns before the next edge.
proc post::modes {folder figures} {
    lassign [measure::need $figures out_standby1 out_standby2 out_pd standby_ua pd_ua] standby1 standby2 off
    lassign [table $folder modes.txt] times values - source
    if {$source eq ""} {
        error "modes.txt has no source column"
    }
    set settle 0.0
    set finals {}
    foreach {start stop} {1.2e-6 4.18e-6 5.2e-6 8.18e-6 9.2e-6 12.18e-6} {
        if {[catch {measure::keyed_source $times $source [expr {$stop - $start}] {1} 0.1 $start} problem]} {
            error "the carrier is wrong after the wake-up at [expr {1e6 * $start}] us: $problem"
        }
        lassign [measure::slice $times $values $start $stop] windowtimes windowvalues
        set final [lindex [measure::window $windowtimes $windowvalues [expr {$stop - 0.2e-6}] $stop] 0]
        set settle [expr {max($settle, [measure::settle $windowtimes $windowvalues 0.0 $final 1.0 $start])}]
        lappend finals $final
    }
    set low [tcl::mathfunc::min {*}$finals]
    set high [tcl::mathfunc::max {*}$finals]
    return [dict create settle_us [expr {1e6 * $settle}] spread_db [expr {20.0 * log10($high / $low)}] \
        out_off_mv [expr {1000.0 * max(abs($standby1), abs($standby2), abs($off))}]]
}

proc post::pd {folder figures} {
    lassign [measure::need $figures idd_en_high idd_en_low] high low
    return [dict create idd_ua [expr {1e6 * max(abs($high), abs($low))}]]
}

proc post::power {folder figures} {
    lassign [measure::need $figures idle_idd idle_vdd full_idd full_vdd] idle idlev full fullv
    return [dict create active_mw [expr {1e3 * max(abs($idle) * $idlev, abs($full) * $fullv)}]]
}

# -3 dB point below 50 MHz of the coupling transfer
proc post::hpf {folder figures} {
    lassign [table $folder hpf.txt] frequencies ratios
    set reference {}
    foreach f $frequencies r $ratios {
        if {$f >= 50e6} {
            set reference $r
            break
        }
    }
    if {$reference eq ""} {
        error "the sweep does not reach 50 MHz"
    }
    set threshold [expr {$reference / sqrt(2.0)}]
    set corner [measure::crossing $frequencies $ratios $threshold rise 0]
    return [dict create corner_mhz [expr {$corner / 1e6}]]
}

proc post::cmfb {folder figures} {
    lassign [table $folder cmfb_voltage.txt] frequencies ar ai - br bi
    lassign [table $folder cmfb_current.txt] - cr ci - dr di
    set gains [measure::tian $ar $ai $br $bi $cr $ci $dr $di]
    return [dict create pm_deg [measure::phase_margin $frequencies $gains]]
}

proc post::quiet {folder figures} {
    lassign [measure::need $figures otap_pp otan_pp diff_pp kick_pp] p n d kick
    if {$kick < 1e-3} {
        error "the kick did not reach the OTA outputs"
    }
    return [dict create ota_pp_mv [expr {1e3 * max($p, $n, $d)}]]
}

proc post::startup {folder figures} {
    set worst 0.0
    foreach file {startup_pd.txt startup_ramp.txt} {
        lassign [table $folder $file] times values
        set final [lindex $values end]
        if {$final < 0.02} {
            error "the reference in $file never starts"
        }
        set worst [expr {max($worst, [measure::last_outside $times $values $final 0.1 10e-6])}]
    }
    return [dict create delay_us [expr {1e6 * $worst}]]
}

proc post::bw {folder figures} {
    lassign [measure::need $figures f10_mean] reference
    if {$reference <= 0} {
        error "the 10 MHz output is not above REF"
    }
    set frequencies {}; set ratios {}
    foreach f {450 700 900 1200} {
        # the deck runs a frequency only while the one below is within 3 dB, so every run up to
        # the first fall must be there, and none past it is read
        if {[llength $ratios] > 0} {
            set last [lindex $ratios end]
            if {$last <= 0 || [measure::db $last] <= -3.0} {
                break
            }
        }
        lassign [measure::need $figures f${f}_mean] value
        lappend frequencies $f
        lappend ratios [expr {$value / $reference}]
    }
    return [dict create f3db_mhz [measure::bandwidth $frequencies $ratios]]
}

# smallest VDS - VDSAT over the OTA's saturated devices, and which device has it
proc post::headroom {folder figures} {
    set worst {}
    dict for {name value} $figures {
        if {[string match margin_* $name] && ($worst eq "" || $value < [lindex $worst 1])} {
            set worst [list [string range $name 7 end] $value]
        }
    }
    if {$worst eq ""} {
        error "no margins in the run log"
    }
    puts "note: smallest margin on [lindex $worst 0]"
    return [dict create min_margin_mv [lindex $worst 1]]
}

# On-off keying: the eye at each amplitude, and the time back to within 5 mV of zero after
# the 160 mV bits and after the 1 V burst. The source is checked bit by bit first, on at its
# amplitude and fully off, from the tables.
proc post::onoff {folder figures} {
    foreach {tag amplitude file pattern} {20 0.02 onoff_20.txt {1 1 0 1 0 0} 160 0.16 onoff_160.txt {1 1 0 1 0 0}
            1000 1.0 onoff_burst.txt {1 0}} {
        lassign [table $folder $file] times - - source
        if {$source eq ""} {
            error "$file has no source column"
        }
        if {[catch {measure::keyed_source $times $source 2e-6 $pattern $amplitude 0.0} problem]} {
            error "the $tag mV source is wrong: $problem"
        }
    }
    set pattern {1 1 0 1 0 0}
    set eye Inf
    foreach tag {20 160} {
        lassign [table $folder onoff_$tag.txt] times values
        set levels [measure::bit_levels $times $values 2e-6 [llength $pattern] 0.0]
        set opening [measure::eye $levels $pattern]
        puts "note: $tag mV bit levels [lmap level $levels {format %.4f $level}]"
        set eye [expr {min($eye, $opening)}]
    }

    # the last 1 bit of the pattern ends at 8 us
    lassign [table $folder onoff_160.txt] times values
    if {[catch {measure::recovery $times $values 5e-3 8.01e-6} after_bits]} {
        puts "note: not back within 5 mV after the 160 mV bits ($after_bits), recover160_us is a lower bound"
        set after_bits [expr {[lindex $times end] - 8.01e-6}]
    }
    lassign [table $folder onoff_burst.txt] times values
    if {[catch {measure::recovery $times $values 5e-3 2.01e-6} after_burst]} {
        puts "note: not back within 5 mV after the burst ($after_burst), recover_us is a lower bound"
        set after_burst [expr {[lindex $times end] - 2.01e-6}]
    }
    return [dict create eye_pct $eye recover_us [expr {1e6 * $after_burst}] recover160_us [expr {1e6 * $after_bits}]]
}

# A common-mode output at or below 1 uV is taken as 1 uV, so the rejection is then a lower bound.
proc post::cm {folder figures} {
    lassign [measure::need $figures diff_mean cm_mean diff_src cm_src] differential common sources(diff) sources(cm)
    foreach name {diff cm} {
        if {abs($sources($name) - 0.2) > 0.006} {
            error "the $name tone is $sources($name) V peak to peak, not 0.2"
        }
    }
    if {$differential <= 0} {
        error "the differential tone gives no output above REF"
    }
    if {abs($common) < 1e-6} {
        puts "note: common-mode output under 1 uV, rejection_db is a lower bound"
        set common 1e-6
    }
    return [dict create rejection_db [measure::db [expr {$differential / abs($common)}]]]
}

proc post::standby {folder figures} {
    lassign [measure::need $figures idd_standby] current
    return [dict create idd_ua [expr {1e6 * abs($current)}]]
}

# every Tian probe pair that the deck wrote, tian_NAME_voltage.txt and tian_NAME_current.txt
proc post::loops {folder figures} {
    set result [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder tian_*_voltage.txt]] {
        set name [string range [file tail $path] 5 end-12]
        lassign [table $folder tian_${name}_voltage.txt] frequencies ar ai - br bi
        lassign [table $folder tian_${name}_current.txt] - cr ci - dr di
        set gains [measure::tian $ar $ai $br $bi $cr $ci $dr $di]
        dict set result pm_${name}_deg [measure::phase_margin $frequencies $gains]
    }
    if {[dict size $result] == 0 && ![dict exists $figures loops_kicked]} {
        error "no Tian probe tables and no kicked loops in the run"
    }
    return $result
}

# Supply rejection in dB at each tone: the tone on VDD over the tone in OUT minus REF. The
# no-input figures come from the AC run. A no-input transient at 1 MHz, fitted like the
# carrier runs, must agree with it within 0.5 dB.
proc post::psrr {folder figures} {
    set result [dict create]
    set quiet Inf
    foreach tag {100k 300k 1m 3m 10m} {
        lassign [measure::need $figures quiet$tag] transfer
        set rejection [measure::db [expr {1.0 / $transfer}]]
        dict set result quiet${tag}_db $rejection
        set quiet [expr {min($quiet, $rejection)}]
    }
    dict set result quiet_db $quiet

    set carrier Inf
    foreach {tag frequency stop tone} {quiet1m 1e6 2e-6 0.001 carrier300k 0.3e6 4.3333333e-6 0.01
            carrier1m 1e6 2e-6 0.01 carrier3m 3e6 2e-6 0.01 carrier10m 10e6 2e-6 0.01} {
        lassign [table $folder psrr_$tag.txt] times values - supply
        if {$supply eq ""} {
            error "psrr_$tag.txt has no supply column"
        }
        if {[lindex $times end] < $stop * 0.999} {
            error "the $tag run ends at [lindex $times end] s, short of $stop"
        }
        set applied [measure::tone $times $supply $frequency 1e-6 $stop]
        if {abs($applied - $tone) > 0.03 * $tone} {
            error "the $tag supply tone is $applied V, not $tone"
        }

        # Both columns are averaged over one carrier period before the ratio is fitted, because
        # the fit's slope would otherwise pick up a little of the carrier ripple. The average
        # scales both tones alike.
        set supplytone [measure::tone {*}[measure::smooth $times $supply 10e-9] $frequency 1e-6 $stop]
        set outputtone [measure::tone {*}[measure::smooth $times $values 10e-9] $frequency 1e-6 $stop]
        set rejection [measure::db [expr {$supplytone / $outputtone}]]
        if {$tag eq "quiet1m"} {
            set check [expr {$rejection - [dict get $result quiet1m_db]}]
            if {abs($check) > 0.5} {
                error "the 1 MHz transient without input reads $rejection dB, the AC run [dict get $result quiet1m_db] dB"
            }
            dict set result check1m_db $check
            continue
        }
        dict set result ${tag}_db $rejection
        set carrier [expr {min($carrier, $rejection)}]
    }
    dict set result carrier_db $carrier
    return $result
}

# Common-mode range: the lowest and highest level, in 50 mV steps, at which the output with the
# DC-coupled source stays within 1 dB of the floating-source output. Levels are named in mV.
proc post::cmrange {folder figures} {
    lassign [measure::need $figures float_mean start_level top_level source_pp] reference start top source
    if {abs($source - 0.2) > 0.006} {
        error "the source is $source V peak to peak, not 0.2"
    }
    set start [expr {int(round($start / 50.0))}]
    set top [expr {int(round($top / 50.0))}]
    set steps {}; set outputs {}
    for {set step 0} {$step <= $top} {incr step} {
        set level [expr {50 * $step}]
        if {![dict exists $figures out_$level]} {
            continue
        }
        lassign [measure::need $figures out_$level end_$level] output finish
        if {$finish < 0.6e-6 * 0.999} {
            error "the run at $level mV ends at $finish s"
        }
        lappend steps $step
        lappend outputs $output
    }
    lassign [measure::inband $steps $outputs $reference 1.0 $start 0 $top] low high
    return [dict create cm_low_v [expr {0.05 * $low}] cm_high_v [expr {0.05 * $high}]]
}

# Envelope bandwidth: recovered depth of OUT minus REF over the source's own depth, taken the
# same way from the source's magnitude, at each modulation frequency, and the -3 dB point. The
# source must read a 100 mV carrier and 50 % depth.
proc post::envbw {folder figures} {
    set result [dict create]
    set frequencies {}; set levels {}
    foreach {tag frequency} {100k 0.1 300k 0.3 500k 0.5 1m 1 3m 3 10m 10} {
        lassign [table $folder envbw_$tag.txt] times values - source
        if {$source eq ""} {
            error "envbw_$tag.txt has no source column"
        }
        set stop [lindex $times end]
        set periods [expr {($stop - 1e-6) * $frequency * 1e6}]
        if {$periods < 0.99 || abs($periods - round($periods)) > 0.01 || $stop - 1e-6 < 0.499e-6} {
            error "the $tag run's window from 1 us to $stop s is not whole modulation periods of 0.5 us or more"
        }
        set carrier [measure::tone $times $source 100e6 1e-6 $stop]
        if {abs($carrier - 0.1) > 0.003} {
            error "the $tag carrier is $carrier V, not 0.1"
        }
        set applied [measure::depth $times [lmap v $source {expr {abs($v)}}] 10e-9 1e-6 $stop]
        if {abs($applied - 0.5) > 0.015} {
            error "the $tag source's depth reads $applied, not 0.5"
        }
        set recovered [measure::depth $times $values 10e-9 1e-6 $stop]
        dict set result depth${tag}_pct [expr {100.0 * $recovered}]
        lappend frequencies $frequency
        lappend levels [measure::db [expr {$recovered / $applied}]]
    }
    dict set result depth_low_db [lindex $levels 0]
    dict set result f3db_mhz [measure::falls $frequencies $levels -3.0]
    if {[lindex $levels end] > -3.0} {
        puts "note: no run fell 3 dB, f3db_mhz is a lower bound"
    }
    return $result
}

proc post::main {argv} {
    lassign $argv bench folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no run folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {[info commands ::post::$bench] eq ""} {
        error "no post-processing for bench '$bench'"
    }
    set figures [measure::read_figures [file join $folder run.log]]
    dict for {name value} [::post::$bench $folder $figures] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "post.tcl"} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post: $message"
        exit 1
    }
}
