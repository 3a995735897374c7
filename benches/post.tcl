# Post-processing of one kabenv bench run: tclsh benches/post.tcl BENCH [FOLDER]
# Reads run.log and the tables that the deck wrote in FOLDER (default $SIGNOFF_DIR)
# and prints each figure as name = number.

source [file join [file dirname [info script]] measure.tcl]

namespace eval post {}

proc post::table {folder name} {
    return [measure::read_table [file join $folder $name]]
}

proc post::flat {folder figures} {
    lassign [measure::need $figures base_mean m10_mean m10_pp m450_mean m450_pp m10nl_mean m10nl_pp] \
        base m10 pp10 m450 pp450 m10nl pp10nl
    set out10 [expr {$m10 - $base}]
    set out450 [expr {$m450 - $base}]
    set out10nl [expr {$m10nl - $base}]
    foreach value [list $out10 $out450 $out10nl] {
        if {$value <= 0} {
            error "an output is not above the baseline"
        }
    }
    set ripple10 [expr {100.0 * $pp10 / $out10}]
    set ripple450 [expr {100.0 * $pp450 / $out450}]
    return [dict create \
        gain_vv [expr {$out450 / 0.1}] \
        ratio_db [measure::db [expr {$out450 / $out10}]] \
        ripple10_pct $ripple10 \
        ripple450_pct $ripple450 \
        ripple_pct [expr {max($ripple10, $ripple450)}] \
        ripple_noload_pct [expr {100.0 * $pp10nl / $out10nl}]]
}

proc post::conform {folder figures} {
    set inputs {0.005 0.01 0.02 0.04 0.08 0.16}
    lassign [measure::need $figures base_mean] base
    set outputs {}
    foreach name {m5 m10 m20 m40 m80 m160} {
        lassign [measure::need $figures ${name}_mean] value
        lappend outputs [expr {$value - $base}]
    }
    set result [dict create error_db [measure::conformance [lrange $inputs 2 end] [lrange $outputs 2 end] 0.02 0.16]]

    # the 30 dB stretch figure is left out, with a note, where the 5 mV output is not above the baseline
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

# levels before and after each step, then the worst transition over both level pairs
proc post::step {folder figures} {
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

proc post::enable {folder figures} {
    lassign [measure::need $figures base_mean] base
    set worst 0.0
    foreach file {enable_20.txt enable_100.txt enable_160.txt} {
        lassign [table $folder $file] times values
        set final [lindex [measure::window $times $values 4.0e-6 4.2e-6] 0]
        set worst [expr {max($worst, [measure::settle $times $values $base $final 1.0 0.2e-6])}]
    }
    # An AC-coupled run that has not settled by the end of its window gets the window
    # length as a lower bound, so its own row fails without voiding the figure above.
    lassign [table $folder enable_ac.txt] times values
    set final [lindex [measure::window $times $values 4.0e-6 4.2e-6] 0]
    if {[catch {measure::settle $times $values $base $final 1.0 0.2e-6} coupled]} {
        puts "note: AC-coupled run not settled ($coupled), settle_ac_us is a lower bound"
        set coupled [expr {[lindex $times end] - 0.2e-6}]
    }
    return [dict create settle_us [expr {1e6 * $worst}] settle_ac_us [expr {1e6 * $coupled}]]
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
    lassign [measure::need $figures base_mean f10_mean] base f10
    set reference [expr {$f10 - $base}]
    set frequencies {}; set ratios {}
    foreach f {450 700 900 1200} {
        lassign [measure::need $figures f${f}_mean] value
        lappend frequencies $f
        lappend ratios [expr {($value - $base) / $reference}]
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
