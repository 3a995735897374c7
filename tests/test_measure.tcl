# Known-answer tests of the bench measurement code

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches post.tcl]

source [file join $root tests harness.tcl]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] kabenv_test_[pid]_[clock clicks]]
    file mkdir $folder
    return $folder
}

proc write {folder name text} {
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle $text
    close $handle
}

proc table {folder name times values} {
    set lines {}
    foreach t $times v $values {
        lappend lines [format "%.9e %.9e" $t $v]
    }
    write $folder $name [join $lines \n]
}

# run logs
set folder [scratch]
write $folder run.log "Circuit: flat\nbase_mean = 0.25\nm10_mean = 4.5e-01\nnoise line = here\n"
check "read figures" {dict get [measure::read_figures [file join $folder run.log]] m10_mean} 4.5e-01
write $folder bad.log "base_mean = 0.25\nm10_mean = nan(x)\n"
fails "garbled figure fails" {measure::read_figures [file join $folder bad.log]} "garbled figure*"
fails "missing log fails" {measure::read_figures [file join $folder none.log]} "no run log*"
fails "missing figure fails" {measure::need [dict create a 1] a b} "figure b is missing"
write $folder ragged.txt "1 2\n3\n"
fails "ragged table fails" {measure::read_table [file join $folder ragged.txt]} "ragged row*"
write $folder text.txt "1 2\n3 x\n"
fails "garbled table fails" {measure::read_table [file join $folder text.txt]} "garbled value*"

# line fits
check "slope" {lindex [measure::linefit {1 2 3 4} {3 5 7 9}] 0} 2.0 1e-12
check "intercept" {lindex [measure::linefit {1 2 3 4} {3 5 7 9}] 1} 1.0 1e-12
check "falling slope keeps its sign" {lindex [measure::linefit {1 2 3} {6 4 2}] 0} -2.0 1e-12
fails "one point fails" {measure::linefit {1} {2}} "*two or more*"

# dB-dB conformance: errors of +e -e -e +e on log-spaced points leave the fit unchanged
set inputs {0.02 0.04 0.08 0.16}
set outputs {}
foreach input $inputs error {0.4 -0.4 -0.4 0.4} {
    lappend outputs [expr {2.0 * $input * pow(10.0, $error / 20.0)}]
}
check "conformance residual" {measure::conformance $inputs $outputs 0.02 0.16} 0.4 1e-9
check "conformance of a line" {measure::conformance $inputs {0.04 0.08 0.16 0.32} 0.02 0.16} 0.0 1e-9
fails "conformance of a negative output fails" {measure::conformance $inputs {0.04 -0.01 0.16 0.32} 0.02 0.16} "*no decibel*"

# V vertex: offsets of either sign, and unequal arms in both orders
proc vee {offset left right floor} {
    set xs {}; set ys {}
    for {set step -100} {$step <= 100} {incr step} {
        set x [expr {$step * 0.001}]
        lappend xs $x
        lappend ys [expr {max($floor, $x > $offset ? $right * ($x - $offset) : $left * ($offset - $x))}]
    }
    return [list $xs $ys]
}
lassign [vee 0.003 2e-3 2e-3 0] xs ys
check "vertex at +3 mV" {lindex [measure::vertex $xs $ys 0.02 0.06] 0} 0.003 1e-9
lassign [vee -0.002 2e-3 2e-3 0] xs ys
check "vertex at -2 mV" {lindex [measure::vertex $xs $ys 0.02 0.06] 0} -0.002 1e-9
lassign [vee 0.001 3e-3 1e-3 0] xs ys
check "vertex with a steep left arm" {lindex [measure::vertex $xs $ys 0.02 0.06] 0} 0.001 1e-9
lassign [vee 0.001 1e-3 3e-3 0] xs ys
check "vertex with a steep right arm" {lindex [measure::vertex $xs $ys 0.02 0.06] 0} 0.001 1e-9
lassign [vee 0 2e-3 2e-3 0] xs ys
check "no dead zone" {lindex [measure::vertex $xs $ys 0.02 0.06] 1} 0.0 1e-12
# a floor of 10 uA on 2 mA/V arms lifts the V by over the 4 uA margin inside |x| < 3 mV
lassign [vee 0 2e-3 2e-3 1e-5] xs ys
check "dead zone width" {lindex [measure::vertex $xs $ys 0.02 0.06] 1} 0.004 1e-9
fails "no V fails" {measure::vertex {-0.05 -0.03 0.03 0.05} {1 2 3 4} 0.02 0.06} "*do not form a V*"

# windows of a sine on an offset
set times {}; set values {}
for {set index 0} {$index <= 2000} {incr index} {
    set t [expr {$index * 1e-9}]
    lappend times $t
    lappend values [expr {0.3 + 0.01 * sin(2 * acos(-1) * 10e6 * $t)}]
}
check "window mean" {lindex [measure::window $times $values 0 1e-6] 0} 0.3 1e-6
check "window peak to peak" {lindex [measure::window $times $values 0 1e-6] 1} 0.02 1e-5
fails "empty window fails" {measure::window $times $values 3e-6 4e-6} "no samples*"

# transitions of a first-order step: 10 to 90 % takes tau ln 9
set tau 100e-9
set times {}; set rising {}; set falling {}
for {set index 0} {$index <= 4000} {incr index} {
    set t [expr {$index * 1e-9}]
    lappend times $t
    set edge [expr {$t < 1e-6 ? 0.0 : 1.0 - exp(-($t - 1e-6) / $tau)}]
    lappend rising [expr {0.1 + 0.2 * $edge}]
    lappend falling [expr {0.3 - 0.2 * $edge}]
}
check "rise time" {measure::transition $times $rising 0.1 0.3 0.9e-6} [expr {$tau * log(9.0)}] 1e-9
check "fall time" {measure::transition $times $falling 0.3 0.1 0.9e-6} [expr {$tau * log(9.0)}] 1e-9
fails "no transition fails" {measure::transition $times $rising 0.3 0.5 0.9e-6} "no rise*"
check "settle within 1 dB" {measure::settle $times $rising 0.1 0.3 1.0 1e-6} [expr {$tau * log(1.0 / (1.0 - pow(10, -1 / 20.0)))}] 2e-9
fails "settle needs an output above baseline" {measure::settle $times $rising 0.3 0.2 1.0 1e-6} "*not above*"
check "last outside 10 %" {measure::last_outside $times $rising 0.3 0.1 1e-6} [expr {$tau * log(0.2 / 0.03)}] 2e-9

# overshoot of 5 %
set ringing {}
foreach t $times {
    lappend ringing [expr {$t < 2e-6 ? 0.1 : ($t < 2.2e-6 ? 0.31 : 0.3)}]
}
check "overshoot" {measure::overshoot $times $ringing 0.1 0.3 1e-6} 5.0 1e-9

# bandwidth by interpolation in log frequency and dB
check "bandwidth between runs" {measure::bandwidth {700 900 1200} {0.9 0.6 0.4}} \
    [expr {pow(10, log10(700) + (-3 - 20 * log10(0.9)) / (20 * log10(0.6) - 20 * log10(0.9)) * (log10(900) - log10(700)))}] 1e-6
check "bandwidth below the first run" {measure::bandwidth {700 900} {0.5 0.4}} \
    [expr {pow(10, 1 + (-3.0) / (20 * log10(0.5)) * (log10(700) - 1))}] 1e-6

# the bw deck stops at the first frequency that falls 3 dB; runs up to it must be there
set bw [dict create f10_mean 0.2 f450_mean 0.19 f700_mean 0.18 f900_mean 0.12]
check "bw read at its first fall" {dict get [post::bw . $bw] f3db_mhz} \
    [expr {pow(10, log10(700) + (-3 - 20 * log10(0.9)) / (20 * log10(0.6) - 20 * log10(0.9)) * (log10(900) - log10(700)))}] 1e-6
check "bw fallen at 450 MHz needs no more runs" {dict get [post::bw . [dict create f10_mean 0.2 f450_mean 0.1]] f3db_mhz} \
    [expr {pow(10, 1 + (-3.0) / (20 * log10(0.5)) * (log10(450) - 1))}] 1e-6
check "bw ignores a run past the fall" {dict get [post::bw . [dict merge $bw {f1200_mean 0.5}]] f3db_mhz} \
    [dict get [post::bw . $bw] f3db_mhz] 1e-9
check "bw lower bound when nothing falls" {dict get [post::bw . [dict create f10_mean 0.2 f450_mean 0.2 f700_mean 0.2 f900_mean 0.2 f1200_mean 0.19]] f3db_mhz} 1200 1e-9
fails "bw with a run missing before the fall fails" {post::bw . [dict remove $bw f700_mean]} "figure f700_mean is missing"
fails "bw with no run past 900 MHz within 3 dB fails" {post::bw . [dict create f10_mean 0.2 f450_mean 0.2 f700_mean 0.2 f900_mean 0.2]} "figure f1200_mean is missing"
fails "bw with a 10 MHz output at REF fails" {post::bw . [dict create f10_mean 0 f450_mean 0.1]} "*not above REF*"
fails "bw without its 10 MHz run fails" {post::bw . [dict create f450_mean 0.1]} "figure f10_mean is missing"

# worst-of figures pick the worse in either order
set flat [dict create zero_mean -0.0012 m10_mean 0.2 m10_pp 0.008 m450_mean 0.18 m450_pp 0.002 m10nl_mean 0.2 m10nl_pp 0.012]
check "flat gain" {dict get [post::flat . $flat] gain_vv} 1.8 1e-9
check "flat ratio" {dict get [post::flat . $flat] ratio_db} [expr {20 * log10(0.18 / 0.2)}] 1e-9
check "flat zero level as a magnitude in mV" {dict get [post::flat . $flat] zero_mv} 1.2 1e-9
check "flat ripple worst at 10 MHz" {dict get [post::flat . $flat] ripple_pct} 4.0 1e-9
dict set flat m10_pp 0.001
dict set flat m450_pp 0.0054
check "flat ripple worst at 450 MHz" {dict get [post::flat . $flat] ripple_pct} 3.0 1e-9
check "flat ripple with no load" {dict get [post::flat . $flat] ripple_noload_pct} 6.0 1e-9
dict set flat m450_mean -0.01
fails "flat output below REF fails" {post::flat . $flat} "*not above REF*"
fails "flat without its zero run fails" {post::flat . [dict remove $flat zero_mean]} "figure zero_mean is missing"

# conformance from OUT minus REF, and the 30 dB figure left out when 5 mV gives nothing
set conform [dict create m5_mean 0.01 m10_mean 0.02 m20_mean 0.04 m40_mean 0.08 m80_mean 0.16 m160_mean 0.32]
check "conform of a line" {dict get [post::conform . $conform] error_db} 0.0 1e-9
dict set conform m20_mean [expr {0.04 * pow(10, 0.5 / 20)}]
# four points evenly spaced in dB: the fit's hat matrix carries 0.4 of the first point's 0.5 dB onto the second
check "conform residual" {dict get [post::conform . $conform] error_db} 0.2 1e-6
dict set conform m5_mean -0.001
check "conform without the 30 dB figure" {dict exists [post::conform . $conform] error30_db} 0

check "pd worst with EN high" {dict get [post::pd . [dict create idd_en_high -2e-6 idd_en_low -1e-6]] idd_ua} 2.0 1e-9
check "pd worst with EN low" {dict get [post::pd . [dict create idd_en_high -1e-6 idd_en_low -3e-6]] idd_ua} 3.0 1e-9
check "power worst with a carrier" {dict get [post::power . [dict create idle_idd -2e-3 idle_vdd 1.8 full_idd -3e-3 full_vdd 1.8]] active_mw} 5.4 1e-9
check "power worst idle" {dict get [post::power . [dict create idle_idd -3e-3 idle_vdd 1.8 full_idd -2e-3 full_vdd 1.8]] active_mw} 5.4 1e-9
check "quiet in mV" {dict get [post::quiet . [dict create otap_pp 2e-4 otan_pp 3e-4 diff_pp 1e-4 kick_pp 0.02]] ota_pp_mv} 0.3 1e-9
fails "quiet without a kick fails" {post::quiet . [dict create otap_pp 0 otan_pp 0 diff_pp 0 kick_pp 0]} "*kick did not reach*"

check "headroom smallest margin" {dict get [post::headroom . [dict create margin_xm1p 120 margin_xm4p -15 margin_xm6p 40]] min_margin_mv} -15
check "headroom smallest margin, other order" {dict get [post::headroom . [dict create margin_xm4p 40 margin_xm6p 12 margin_xm1p 120]] min_margin_mv} 12
fails "headroom with no margins fails" {post::headroom . [dict create base 1]} "no margins*"

# step: the worse pair of levels in either file order
foreach {first second} {100 160 160 100} {
    set folder [scratch]
    foreach name [list $first $second] tau [list 100e-9 200e-9] {
        set values {}; set times {}
        for {set index 0} {$index <= 4500} {incr index} {
            set t [expr {$index * 1e-9}]
            lappend times $t
            if {$t < 1e-6} {
                set v 0.3
            } elseif {$t < 3.5e-6} {
                set v [expr {0.1 + 0.2 * exp(-($t - 1e-6) / $tau)}]
            } else {
                set v [expr {0.3 - 0.2 * exp(-($t - 3.5e-6) / ($tau / 2))}]
            }
            lappend values $v
        }
        table $folder step_$name.txt $times $values
    }
    set sources [dict create src100_high 0.2 src100_low 0.02 src100_final 0.2 src160_high 0.32 src160_low 0.032 src160_final 0.32]
    check "step fall worst ($first first)" {dict get [post::step $folder $sources] fall_us} [expr {0.2 * log(9.0)}] 2e-3
    check "step rise worst ($first first)" {dict get [post::step $folder $sources] rise_us} [expr {0.1 * log(9.0)}] 2e-3
}
fails "step without its tables fails" {post::step [scratch] $sources} "no table*"
# an envelope that keeps ramping after the last step, as a B source's pwl() does without a flat end
fails "step with a ramping source fails" {post::step $folder [dict set sources src160_final 9.0]} "*final envelope*"
fails "step without its source figures fails" {post::step $folder {}} "figure src100_high is missing"

# Tian probe on a two-pole loop of known phase margin, simulated in ngspice
proc tian_case {capacitance} {
    set folder [scratch]
    set handle [open [file join $::root tests cases tian_two_pole.sp] r]
    set deck [string map [list "cp2=0.1p" "cp2=$capacitance"] [read $handle]]
    close $handle
    write $folder tian.sp $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b tian.sp 2>@1} output]
    cd $here
    if {$status && ![file exists [file join $folder cmfb_current.txt]]} {
        error "ngspice failed: [string range $output 0 200]"
    }
    return [dict get [post::cmfb $folder {}] pm_deg]
}
proc expected_margin {p1 p2} {
    set low 1.0; set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {100.0 / hypot(1, $f / $p1) / hypot(1, $f / $p2)}]
        if {$magnitude > 1} {set low $f} else {set high $f}
    }
    return [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}]
}
set pole1 [expr {1.0 / (2 * acos(-1) * 100e3 * 1e-12)}]
check "Tian margin, far second pole" {tian_case 0.1p} [expected_margin $pole1 [expr {1.0 / (2 * acos(-1) * 1e3 * 0.1e-12)}]] 0.5
check "Tian margin, near second pole" {tian_case 10p} [expected_margin $pole1 [expr {1.0 / (2 * acos(-1) * 1e3 * 10e-12)}]] 0.5
check "loop gain under unity gives no margin" {measure::phase_margin {1 2} {{0.5 0} {0.4 0}}} 0.0
fails "loop gain never falling through unity fails" {measure::phase_margin {1 2} {{5 0} {4 0}}} "*never falls*"
# single pole, T(0) = 10 or -10: negative feedback has 95.7 degrees, positive feedback about -84.3
set frequencies {}; set negative {}; set positive {}
for {set index 0} {$index <= 400} {incr index} {
    set f [expr {pow(10, 3 + $index * 0.02)}]
    set x [expr {$f / 1e6}]
    set d [expr {1 + $x * $x}]
    lappend frequencies $f
    lappend negative [list [expr {10 / $d}] [expr {-10 * $x / $d}]]
    lappend positive [list [expr {-10 / $d}] [expr {10 * $x / $d}]]
}
check "single pole margin" {measure::phase_margin $frequencies $negative} [expr {180 - atan(sqrt(99)) * 180 / acos(-1)}] 0.2
check "positive feedback margin" {measure::phase_margin $frequencies $positive} [expr {-atan(sqrt(99)) * 180 / acos(-1)}] 0.2

# on-off keying: bit levels, the eye and recovery
set times {}; set values {}
for {set index 0} {$index <= 6000} {incr index} {
    set t [expr {$index * 1e-9}]
    lappend times $t
    lappend values [expr {$t < 2e-6 ? 0.3 : ($t < 4e-6 ? 0.05 : 0.28)}]
}
check "first bit level" {lindex [measure::bit_levels $times $values 2e-6 3 0.0] 0} 0.3 1e-9
check "second bit level" {lindex [measure::bit_levels $times $values 2e-6 3 0.0] 1} 0.05 1e-9
check "eye over the lowest 1 bit" {measure::eye {0.3 0.05 0.28} {1 0 1}} [expr {100 * 0.23 / 0.28}] 1e-9
check "eye, other order" {measure::eye {0.28 0.3 0.06 0.05} {1 1 0 0}} [expr {100 * 0.22 / 0.28}] 1e-9
check "closed eye is negative" {measure::eye {0.1 0.2} {1 0}} -100.0 1e-9
fails "eye with a short level list fails" {measure::eye {0.3 0.05} {1 0 1}} "2 bit levels*"
fails "eye without zeros fails" {measure::eye {0.3 0.3} {1 1}} "*both 1 and 0*"
set decay {}
foreach t $times {
    lappend decay [expr {$t < 1e-6 ? 0.5 : max(-0.002, 0.5 - 0.2e6 * ($t - 1e-6))}]
}
check "recovery of a 0.2 V/us slew" {measure::recovery $times $decay 5e-3 1e-6} 2.475e-6 2e-9
fails "no recovery fails" {measure::recovery $times $decay 5e-3 0.0 ; measure::recovery $times [lrepeat [llength $times] 0.01] 5e-3 1e-6} "*still outside*"

# onoff tables hold the signal and the source, each against time. The carrier is keyed as in
# the deck unless keying160 says otherwise, leak sets the source's level in the 0 bits and after
# the burst, and scale160 scales the 160 mV carrier. A cosine puts samples on its peaks.
proc onoff_table {folder name times values sources} {
    set lines {}
    foreach t $times v $values s $sources {
        lappend lines [format "%.9e %.9e %.9e %.9e" $t $v $t $s]
    }
    write $folder $name [join $lines \n]
}
proc onoff_case {low160 {leak 0.0} {keying160 {1 1 0 1 0 0}} {scale160 1.0}} {
    set folder [scratch]
    set times {}
    for {set index 0} {$index <= 12000} {incr index} {lappend times [expr {$index * 1e-9}]}
    foreach {name one zero amplitude keying} [list 20 0.04 0.002 0.02 {1 1 0 1 0 0} \
            160 0.32 $low160 [expr {0.16 * $scale160}] $keying160] {
        set values {}
        set sources {}
        foreach t $times {
            set index [expr {min(5, int($t / 2e-6))}]
            lappend values [expr {[lindex {1 1 0 1 0 0} $index] ? $one : $zero}]
            lappend sources [expr {[lindex $keying $index] ? $amplitude * cos(6.283185307e8 * $t) : $leak}]
        }
        onoff_table $folder onoff_$name.txt $times $values $sources
    }
    set values {}
    set sources {}
    foreach t [lrange $times 0 5000] {
        lappend values [expr {$t < 3e-6 ? 0.5 : 0.001}]
        lappend sources [expr {$t < 2e-6 ? cos(6.283185307e8 * $t) : $leak}]
    }
    onoff_table $folder onoff_burst.txt [lrange $times 0 5000] $values $sources
    return $folder
}
check "onoff eye worst at 20 mV" {dict get [post::onoff [onoff_case 0.004] {}] eye_pct} 95.0 1e-6
check "onoff eye worst at 160 mV" {dict get [post::onoff [onoff_case 0.064] {}] eye_pct} 80.0 1e-6
check "onoff recovery after the bits, lower bound" {dict get [post::onoff [onoff_case 0.064] {}] recover160_us} 3.99 2e-3
check "onoff recovery after the burst" {dict get [post::onoff [onoff_case 0.004] {}] recover_us} 0.99 2e-3
fails "onoff with a carrier left on fails" {post::onoff [onoff_case 0.004 0.01] {}} "*20 mV source*bit 2 is not off*"
fails "onoff with a halved 160 mV source fails" {post::onoff [onoff_case 0.004 0.0 {1 1 0 1 0 0} 0.5] {}} "*160 mV source*bit 0 swings*"
fails "onoff with the carrier on in the last 0 bit fails" {post::onoff [onoff_case 0.004 0.0 {1 1 0 1 0 1}] {}} "*160 mV source*bit 5 is not off*"
fails "onoff with the carrier missing in a later 1 bit fails" {post::onoff [onoff_case 0.004 0.0 {1 1 0 0 0 0}] {}} "*160 mV source*bit 3 swings*"
set folder [onoff_case 0.004]
table $folder onoff_20.txt {0 1e-6 2e-6} {0.1 0.1 0.1}
fails "onoff without a source column fails" {post::onoff $folder {}} "*no source column*"
check "keyed source, amplitude within 3 %" {measure::keyed_source {0 1 2 3 4 5} {0 0.102 -0.1 0 0 0} 3 {1 0} 0.1 0} {}
fails "keyed source 5 % high fails" {measure::keyed_source {0 1 2 3 4 5} {0 0.105 -0.105 0 0 0} 3 {1 0} 0.1 0} "bit 0 swings*"
fails "keyed source with no samples in a bit fails" {measure::keyed_source {0 1 2} {0 0.1 -0.1} 3 {1 0} 0.1 0} "no source samples in bit 1"

# common-mode rejection, and supply current as a magnitude
check "cm rejection" {dict get [post::cm . [dict create diff_mean 0.2 cm_mean 0.002 diff_src 0.2 cm_src 0.2]] rejection_db} 40.0 1e-9
check "cm rejection of a negative common-mode output" {dict get [post::cm . [dict create diff_mean 0.2 cm_mean -0.02 diff_src 0.2 cm_src 0.2]] rejection_db} 20.0 1e-9
fails "cm with a halved tone fails" {post::cm . [dict create diff_mean 0.2 cm_mean 0.002 diff_src 0.2 cm_src 0.1]} "*cm tone*"
check "standby current in uA" {dict get [post::standby . [dict create idd_standby -1.2e-4]] idd_ua} 120.0 1e-9

# enable: OUT minus REF rises as 0.2 (1 - exp(-t / tau)) after 0.2 us in each wake-up table, PRE
# is high from 0.3 us to pre_end, and INP and INN sit at their given levels. The reference tables
# hold the settled 0.2 V and a VCMI of 0.7 V. Every table ends with the source, a 250 MHz sine
# whose samples land on its peaks, and EN and PD, asleep until 0.2 us unless the run starts awake.
proc stimulus {t millivolts awake {pd_end 0.0}} {
    set source [expr {1e-3 * $millivolts * sin(1.5707963268e9 * $t)}]
    set on [expr {$awake || $t >= 0.2e-6}]
    set pd [expr {$on ? $pd_end : 1.8}]
    return [format " %.9e %.9e %.9e %.9e %.9e %.9e" $t $source $t [expr {$on ? 1.8 : 0.0}] $t $pd]
}
proc enable_wake {folder name tau {pre_end 0.8e-6} {inp 0.7} {inn 0.7} {millivolts {}} {awake 0}} {
    if {$millivolts eq ""} {
        regexp {(\d+)\.txt$} $name -> millivolts
    }
    set coupled [string match enable_ac* $name]
    set lines {}
    for {set index 0} {$index <= 4200} {incr index} {
        set t [expr {$index * 1e-9}]
        set v [expr {$t < 0.2e-6 ? 0.0 : 0.2 * (1 - exp(-($t - 0.2e-6) / $tau))}]
        set pre [expr {$t > 0.3e-6 && $t < $pre_end ? 1.8 : 0.0}]
        set line [format "%.9e %.9e" $t $v]
        if {$coupled} {
            append line [format " %.9e %.9e %.9e %.9e %.9e %.9e" $t $inp $t $inn $t $pre]
        }
        lappend lines "$line[stimulus $t $millivolts $awake]"
    }
    write $folder $name [join $lines \n]
}
proc enable_ref {folder name {late 0.2} {awake 1}} {
    regexp {(\d+)\.txt$} $name -> millivolts
    set lines {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend lines "[format "%.9e %.9e %.9e %.9e" $t [expr {$t < 1.7e-6 ? 0.2 : $late}] $t 0.7][stimulus $t $millivolts $awake]"
    }
    write $folder $name [join $lines \n]
}
proc enable_case {taus} {
    set folder [scratch]
    foreach name {20 100 160 ac20 ac100 ac160} tau $taus {
        enable_wake $folder enable_$name.txt $tau
    }
    foreach name {ref20 ref100 ref160} {
        enable_ref $folder enable_$name.txt
    }
    return $folder
}
set onedb [expr {log(1.0 / (1.0 - pow(10, -1 / 20.0)))}]
check "enable worst floating run" {dict get [post::enable [enable_case {100e-9 300e-9 200e-9 50e-9 50e-9 50e-9}] {}] settle_us} [expr {0.3 * $onedb}] 2e-3
check "enable worst AC-coupled run" {dict get [post::enable [enable_case {50e-9 50e-9 50e-9 100e-9 50e-9 400e-9}] {}] settle_ac_us} [expr {0.4 * $onedb}] 2e-3
check "enable inputs at VCMI" {dict get [post::enable [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}] {}] precharge_mv} 0.0 1e-6

# the AC-coupled run settles onto the reference's level, not onto its own last 0.2 us: a run
# that ends 20 % high is read against 0.2 V and has not settled
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
set lines {}
for {set index 0} {$index <= 4200} {incr index} {
    set t [expr {$index * 1e-9}]
    set v [expr {$t < 0.2e-6 ? 0.0 : 0.24 * (1 - exp(-($t - 0.2e-6) / 50e-9))}]
    lappend lines "[format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" $t $v $t 0.7 $t 0.7 $t [expr {$t > 0.3e-6 && $t < 0.8e-6 ? 1.8 : 0.0}]][stimulus $t 100 0]"
}
write $folder enable_ac100.txt [join $lines \n]
check "enable AC run above the reference is a lower bound" {dict get [post::enable $folder {}] settle_ac_us} 4.0 1e-6

# precharge: worst side over the runs, INP and INN unequal in both orders, above and below VCMI
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
enable_wake $folder enable_ac20.txt 50e-9 0.8e-6 0.69 0.66
check "enable precharge, INN the worse side" {dict get [post::enable $folder {}] precharge_mv} 40.0 1e-6
enable_wake $folder enable_ac20.txt 50e-9 0.8e-6 0.66 0.69
check "enable precharge, INP the worse side" {dict get [post::enable $folder {}] precharge_mv} 40.0 1e-6
enable_wake $folder enable_ac160.txt 50e-9 0.8e-6 0.72 0.75
check "enable precharge above VCMI, worse than another run" {dict get [post::enable $folder {}] precharge_mv} 50.0 1e-6
enable_wake $folder enable_160.txt 50e-9 0.8e-6 0.6 0.6
check "enable precharge leaves the floating runs out" {dict get [post::enable $folder {}] precharge_mv} 50.0 1e-6

# the precharge error is read where PRE falls, not at the end of the run
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
set lines {}
for {set index 0} {$index <= 4200} {incr index} {
    set t [expr {$index * 1e-9}]
    set v [expr {$t < 0.2e-6 ? 0.0 : 0.2 * (1 - exp(-($t - 0.2e-6) / 50e-9))}]
    set side [expr {$t < 0.81e-6 ? 0.68 : 0.7}]
    lappend lines "[format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e" $t $v $t $side $t $side $t [expr {$t > 0.3e-6 && $t < 0.8e-6 ? 1.8 : 0.0}]][stimulus $t 100 0]"
}
write $folder enable_ac100.txt [join $lines \n]
check "enable precharge at the end of PRE" {dict get [post::enable $folder {}] precharge_mv} 20.0 1e-6

# missing or garbled input
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
file delete [file join $folder enable_ref100.txt]
fails "enable without a reference run fails" {post::enable $folder {}} "no table at*"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
enable_ref $folder enable_ref160.txt 0.22
fails "enable with an unsettled reference fails" {post::enable $folder {}} "the reference run enable_ref160.txt has not settled*"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
table $folder enable_ref20.txt {0 1e-6 2e-6} {0.2 0.2 0.2}
fails "enable with a reference missing VCMI fails" {post::enable $folder {}} "*has no VCMI column"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
enable_wake $folder enable_ac100.txt 50e-9 5e-6
fails "enable with PRE still high at the end fails" {post::enable $folder {}} "no fall through*"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
enable_wake $folder enable_ac20.txt 50e-9 0.2e-6
fails "enable with PRE never high fails" {post::enable $folder {}} "PRE never rose*"

# stimulus: each run's carrier, and whether it wakes from power-down or starts awake
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
enable_ref $folder enable_ref100.txt 0.2 0
fails "enable with a reference that wakes up fails" {post::enable $folder {}} "enable_ref100.txt: EN starts at 0.000 V"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
enable_wake $folder enable_ac160.txt 50e-9 0.8e-6 0.7 0.7 80
fails "enable with a halved carrier fails" {post::enable $folder {}} "enable_ac160.txt: the carrier is 80.0 mV, not 160 mV"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
enable_wake $folder enable_20.txt 50e-9 0.8e-6 0.7 0.7 24
fails "enable with a carrier 20 % high fails" {post::enable $folder {}} "enable_20.txt: the carrier is 24.0 mV, not 20 mV"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
enable_wake $folder enable_100.txt 50e-9 0.8e-6 0.7 0.7 100 1
fails "enable with a wake-up run that starts awake fails" {post::enable $folder {}} "enable_100.txt: EN starts at 1.800 V"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
set lines {}
for {set index 0} {$index <= 4200} {incr index} {
    set t [expr {$index * 1e-9}]
    lappend lines "[format "%.9e %.9e" $t [expr {$t < 0.2e-6 ? 0.0 : 0.2}]][stimulus $t 20 0 1.8]"
}
write $folder enable_20.txt [join $lines \n]
fails "enable with PD still high at the end fails" {post::enable $folder {}} "enable_20.txt: PD ends at 1.800 V"
set folder [enable_case {50e-9 50e-9 50e-9 50e-9 50e-9 50e-9}]
table $folder enable_160.txt {0 1e-6 2e-6} {0.2 0.2 0.2}
fails "enable without stimulus columns fails" {post::enable $folder {}} "enable_160.txt has no source, EN and PD columns"

# loops: a Tian table pair gives pm_NAME_deg; a run with neither tables nor kicks fails
fails "loops with nothing to judge fails" {post::loops [scratch] {}} "no Tian probe tables*"
check "loops with kicked loops only" {dict size [post::loops [scratch] [dict create loops_kicked 1]]} 0

# slices of a table
set ramp {0 1 2 3 4 5 6 7 8 9 10}
check "slice keeps the window" {lindex [measure::slice $ramp $ramp 2 5] 1} {2 3 4 5}
fails "slice outside the samples fails" {measure::slice $ramp $ramp 20 30} "no samples from*"

# modes: three wake-ups, each settling with its own time constant onto its own level, with a
# carrier of its own amplitude in each window
proc modes_case {taus levels {carriers {0.1 0.1 0.1}}} {
    set folder [scratch]
    set lines {}
    for {set index 0} {$index <= 12200} {incr index} {
        set t [expr {$index * 1e-9}]
        set value 0.0
        set carrier 0.1
        foreach start {1.2e-6 5.2e-6 9.2e-6} stop {4.2e-6 8.2e-6 12.2e-6} tau $taus level $levels amplitude $carriers {
            if {$t > $start && $t <= $stop} {
                set value [expr {$level * (1 - exp(-($t - $start) / $tau))}]
                set carrier $amplitude
            }
        }
        lappend lines [format "%.9e %.9e %.9e %.9e" $t $value $t [expr {$carrier * cos(6.283185307e8 * $t)}]]
    }
    write $folder modes.txt [join $lines \n]
    return $folder
}
set mode_figures [dict create out_standby1 0.001 out_standby2 -0.003 out_pd 0.002 standby_ua 52 pd_ua 0.2]
check "modes worst settling, last wake-up" {dict get [post::modes [modes_case {100e-9 200e-9 400e-9} {0.2 0.2 0.2}] $mode_figures] settle_us} [expr {0.4 * $onedb}] 3e-3
check "modes worst settling, first wake-up" {dict get [post::modes [modes_case {400e-9 200e-9 100e-9} {0.2 0.2 0.2}] $mode_figures] settle_us} [expr {0.4 * $onedb}] 3e-3
check "modes spread of the levels" {dict get [post::modes [modes_case {100e-9 100e-9 100e-9} {0.2 0.1 0.2}] $mode_figures] spread_db} 6.0206 1e-3
check "modes spread, other order" {dict get [post::modes [modes_case {100e-9 100e-9 100e-9} {0.1 0.2 0.2}] $mode_figures] spread_db} 6.0206 1e-3
check "modes OUT while off, largest magnitude" {dict get [post::modes [modes_case {100e-9 100e-9 100e-9} {0.2 0.2 0.2}] $mode_figures] out_off_mv} 3.0 1e-9
fails "modes without its figures fails" {post::modes [modes_case {100e-9 100e-9 100e-9} {0.2 0.2 0.2}] {}} "figure out_standby1 is missing"
fails "modes without a table fails" {post::modes [scratch] $mode_figures} "no table at*"
fails "modes that never settles fails" {post::modes [modes_case {100e-9 100e-9 100e-9} {0.2 0.0 0.2}] $mode_figures} "*not above the baseline*"
fails "modes with a halved carrier in the last window fails" {post::modes [modes_case {100e-9 100e-9 100e-9} {0.2 0.2 0.2} {0.1 0.1 0.05}] $mode_figures} "*wake-up at 9.2 us*swings*"
fails "modes without a carrier in the first window fails" {post::modes [modes_case {100e-9 100e-9 100e-9} {0.2 0.2 0.2} {0.0 0.1 0.1}] $mode_figures} "*wake-up at 1.2 us*swings*"
set folder [modes_case {100e-9 100e-9 100e-9} {0.2 0.2 0.2}]
table $folder modes.txt {0 1e-6 2e-6} {0.1 0.1 0.1}
fails "modes without a source column fails" {post::modes $folder $mode_figures} "*no source column*"

# linear systems, and tone fits over a settling baseline
check "solve a 2 by 2 system" {measure::solve {{0 2} {4 1}} {4 9}} {1.75 2.0}
fails "singular system fails" {measure::solve {{1 2} {2 4}} {1 2}} "singular*"
proc tone_case {amplitude phase} {
    set times {}; set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        lappend values [expr {0.25 + 2e3 * $t + $amplitude * sin(6.283185307e6 * $t + $phase)}]
    }
    return [list $times $values]
}
lassign [tone_case 2e-3 0] times values
check "tone of 2 mV" {measure::tone $times $values 1e6 1e-6 2e-6} 2e-3 2e-6
lassign [tone_case 3e-3 1.5707963] times values
check "tone in cosine phase" {measure::tone $times $values 1e6 1e-6 2e-6} 3e-3 2e-6
set distorted [lmap t $times v $values {expr {$v + 1e-3 * cos(1.2566370614e7 * $t) + 5e-4 * sin(1.8849555922e7 * $t)}}]
check "tone with harmonics" {measure::tone $times $distorted 1e6 1e-6 2e-6} 3e-3 2e-6
check "tone at another frequency is absent" {measure::tone $times $values 3e6 1e-6 2e-6} 0.0 1e-5
fails "tone over part of a period fails" {measure::tone $times $values 1e6 1.5e-6 2e-6} "*one period or more"
fails "tone with no samples fails" {measure::tone $times $values 1e6 3e-6 4e-6} "no samples*"

# modulation depth through a one-period moving average, and the roll-off point
set times {}; set half {}; set quarter {}
for {set index 0} {$index <= 3000} {incr index} {
    set t [expr {$index * 1e-9}]
    lappend times $t
    set ripple [expr {0.004 * sin(1.2566370614e9 * $t) + 0.002 * cos(6.283185307e8 * $t)}]
    lappend half [expr {0.25 * (1 + 0.5 * sin(6.283185307e6 * $t)) + $ripple}]
    lappend quarter [expr {0.25 * (1 + 0.25 * sin(6.283185307e6 * $t)) + $ripple}]
}
check "moving average removes the carrier" {lindex [measure::window {*}[measure::smooth $times [lmap t $times {expr {0.1 + sin(6.283185307e8 * $t)}}] 10e-9] 0 1e-6] 1} 0.0 1e-9
check "depth of 50 %" {measure::depth $times $half 10e-9 1e-6 3e-6} 0.5 2e-3
check "depth of 25 %" {measure::depth $times $quarter 10e-9 1e-6 3e-6} 0.25 1e-3
fails "depth of an envelope below zero fails" {measure::depth $times [lmap v $half {expr {-$v}}] 10e-9 1e-6 3e-6} "*not above zero"
check "falls between runs" {measure::falls {0.1 0.5 1 3} {0 -1 -5 -10} -3.0} [expr {sqrt(0.5)}] 1e-9
check "falls on a run" {measure::falls {0.1 0.3 1} {-0.5 -3 -8} -3.0} 0.3 1e-9
check "falls nowhere gives the last frequency" {measure::falls {0.1 1 10} {0 -1 -2} -3.0} 10
fails "falls below the lowest frequency fails" {measure::falls {0.1 1} {-4 -6} -3.0} "*lowest frequency"
fails "falls with unsorted frequencies fails" {measure::falls {1 0.1 3} {0 -1 -5} -3.0} "*must rise"

# in-band range of levels about a start level, with rails at 0 and 18
set levels {6 7 8 9 10 11 12 13 14}
set outputs {0.05 0.18 0.24 0.25 0.26 0.25 0.24 0.22 0.20}
check "in-band range" {measure::inband $levels $outputs 0.25 1.0 11 0 18} {8 12}
check "in-band range from another start" {measure::inband $levels $outputs 0.25 1.0 9 0 18} {8 12}
check "in-band range up to a rail" {measure::inband {0 1 2} {0.25 0.25 0.1} 0.25 1.0 1 0 18} {0 1}
fails "in-band with the start outside fails" {measure::inband $levels $outputs 0.25 1.0 6 0 18} "*start level 6*"
fails "in-band scan stopped early fails" {measure::inband {9 10 11} {0.25 0.25 0.25} 0.25 1.0 10 0 18} "*short of the rail"

# supply rejection: tones of 10 mV on VDD (1 mV for the no-input check) against known tones in
# OUT minus REF, on a settling baseline with carrier ripple
proc psrr_case {signals {supply 0.01} {quiet 3.16228e-5}} {
    set folder [scratch]
    foreach {tag frequency stop} {quiet1m 1e6 2e-6 carrier300k 0.3e6 4.3333333e-6 carrier1m 1e6 2e-6
            carrier3m 3e6 2e-6 carrier10m 10e6 2e-6} signal [concat $quiet $signals] {
        set amplitude [expr {$tag eq "quiet1m" ? 0.1 * $supply : $supply}]
        set times {}; set values {}; set sources {}
        for {set index 0} {$index * 1e-9 <= $stop + 1e-12} {incr index} {
            set t [expr {$index * 1e-9}]
            lappend times $t
            lappend values [expr {0.25 + 1e3 * $t + $signal * sin(6.283185307 * $frequency * $t + 0.3) + 0.002 * abs(sin(6.283185307e8 * $t))}]
            lappend sources [expr {1.8 + $amplitude * sin(6.283185307 * $frequency * $t)}]
        }
        onoff_table $folder psrr_$tag.txt $times $values $sources
    }
    return $folder
}
set quiet_figures [dict create quiet100k 0.01 quiet300k 0.03 quiet1m 0.0316228 quiet3m 0.02 quiet10m 0.005]
set folder [psrr_case {0.001 0.0025 0.002 0.0005}]
check "psrr worst with no input" {dict get [post::psrr $folder $quiet_figures] quiet_db} 30.0 1e-4
check "psrr at 100 kHz with no input" {dict get [post::psrr $folder $quiet_figures] quiet100k_db} 40.0 1e-6
check "psrr worst with a carrier at 1 MHz" {dict get [post::psrr $folder $quiet_figures] carrier_db} 12.0412 1e-3
check "psrr with a carrier at 10 MHz" {dict get [post::psrr $folder $quiet_figures] carrier10m_db} 26.0206 1e-3
set folder [psrr_case {0.0025 0.001 0.002 0.0005}]
check "psrr worst with a carrier at 300 kHz" {dict get [post::psrr $folder $quiet_figures] carrier_db} 12.0412 1e-3
fails "psrr with a halved supply tone fails" {post::psrr [psrr_case {0.001 0.0025 0.002 0.0005} 0.005] $quiet_figures} "*supply tone*"
fails "psrr with a transient off the AC result fails" {post::psrr [psrr_case {0.001 0.0025 0.002 0.0005} 0.01 4e-5] $quiet_figures} "*AC run*"
fails "psrr without an AC figure fails" {post::psrr $folder [dict remove $quiet_figures quiet3m]} "figure quiet3m is missing"
file delete [file join $folder psrr_carrier3m.txt]
fails "psrr without a table fails" {post::psrr $folder $quiet_figures} "no table*"

# common-mode range from the scan's figures
set range_figures [dict create float_mean 0.25 start_level 550 top_level 900 source_pp 0.2]
foreach level $levels output $outputs {
    dict set range_figures out_[expr {50 * $level}] $output
    dict set range_figures end_[expr {50 * $level}] 0.6e-6
}
check "cm range low end" {dict get [post::cmrange . $range_figures] cm_low_v} 0.4 1e-9
check "cm range high end" {dict get [post::cmrange . $range_figures] cm_high_v} 0.6 1e-9
fails "cm range with a halved source fails" {post::cmrange . [dict replace $range_figures source_pp 0.1]} "*not 0.2"
fails "cm range with an aborted run fails" {post::cmrange . [dict replace $range_figures end_650 0.2e-6]} "*ends at*"
fails "cm range without its reference fails" {post::cmrange . [dict remove $range_figures float_mean]} "figure float_mean is missing"

# envelope bandwidth: recovered depths that fall 0, 0.5, 1, 5, 10 and 20 dB, so the -3 dB
# point lies halfway between 0.5 and 1 MHz in log f
proc envbw_case {drops {carrier 0.1} {depth 0.5}} {
    set folder [scratch]
    foreach {tag frequency stop} {100k 0.1e6 11e-6 300k 0.3e6 4.3333333e-6 500k 0.5e6 3e-6 1m 1e6 2e-6
            3m 3e6 2e-6 10m 10e6 1.5e-6} drop $drops {
        set recovered [expr {0.5 * pow(10.0, -$drop / 20.0)}]
        set times {}; set values {}; set sources {}
        for {set index 0} {$index * 1e-9 <= $stop + 1e-12} {incr index} {
            set t [expr {$index * 1e-9}]
            set modulation [expr {sin(6.283185307 * $frequency * $t)}]
            lappend times $t
            lappend values [expr {0.25 * (1 + $recovered * $modulation) + 0.004 * sin(1.2566370614e9 * $t)}]
            lappend sources [expr {$carrier * (1 + $depth * $modulation) * sin(6.283185307e8 * $t)}]
        }
        onoff_table $folder envbw_$tag.txt $times $values $sources
    }
    return $folder
}
set folder [envbw_case {0 0.5 1 5 10 20}]
check "envelope bandwidth" {dict get [post::envbw $folder {}] f3db_mhz} [expr {sqrt(0.5)}] 2e-3
check "envelope depth at 1 MHz" {dict get [post::envbw $folder {}] depth1m_pct} [expr {50 * pow(10, -0.25)}] 0.05
check "envelope depth at 100 kHz in dB" {dict get [post::envbw $folder {}] depth_low_db} 0.0 0.02
fails "envelope with a halved carrier fails" {post::envbw [envbw_case {0 0.5 1 5 10 20} 0.05] {}} "*carrier is*"
fails "envelope with 25 % source depth fails" {post::envbw [envbw_case {0 0.5 1 5 10 20} 0.1 0.25] {}} "*depth reads*"
file delete [file join $folder envbw_3m.txt]
fails "envelope without a table fails" {post::envbw $folder {}} "no table*"

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
