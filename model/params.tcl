# Model bench: the model's parameters from block benches at one corner, and its agreement
# with the transistor chain

set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root model fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set; run this through signoff"
        exit 1
    }
}
set folder $::env(SIGNOFF_DIR)
cd $folder
set vdd $::env(SIGNOFF_VDD)
set amplitude 0.1
set carrier 450e6

proc deck {name body} {
    set path [file join $::folder $name.sp]
    set handle [open $path w]
    puts $handle "* model parameter bench: $name"
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle [string map [list @VDD@ $::vdd] $body]
    puts $handle ".end"
    close $handle
    return $path
}

proc check_log {name} {
    set handle [open [file join $::folder $name.log] r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|doAnalyses} $line]} {
            error "ngspice failed in $name: $line"
        }
    }
    return [measure::read_figures [file join $::folder $name.log]]
}

proc simulate {name} {
    set deck [file join $::folder $name.sp]
    if {[catch {exec ngspice -b $deck > [file join $::folder $name.log] 2>@1} message]} {
        error "ngspice failed in $name: $message"
    }
    return [check_log $name]
}

proc table {name} {
    return [measure::read_table [file join $::folder $name]]
}

set enable {
Ven enx 0 @VDD@
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200
}

# the OTA with its bias and next-stage load, as in the ota_ac bench
set front {
Vdd vdd 0 @VDD@
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xota vdd 0 inp inn otap otan cms cms ib_ota vcmi vcmo ena ena_b kabenv_ota
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Xpkd vdd 0 irect irep out ref ib_pkd ena ena_b kabenv_pkd
Xload_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload out 0 2p
Cref ref 0 2p
Cw_inp inp 0 15f
Cw_inn inn 0 15f
Cw_otap otap 0 8f
Cw_otan otan 0 8f
Cw_recp recp 0 4f
Cw_recn recn 0 4f
Cw_irect irect 0 6f
Cw_irep irep 0 6f
}

# transistor chain, the flat bench's 450 MHz case, in the background
set chain_deck [deck chain [string cat {
.include } [file join $root cells kabenv.spice] {
Vdd vdd 0 @VDD@
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p
Vs sp sn dc 0 sin(0 } $amplitude { } $carrier {)
Rsp sp inp 50
Rsn sn inn 50
} $enable {
.control
set num_threads=1
save v(out) v(ref)
tran 20p 1.5u 0 20p
let signal = v(out) - v(ref)
meas tran chain_mean avg signal from=1.4u to=1.5u
echo "chain_mean = $&chain_mean"
.endc
}]]
set chain_pipe [open "|ngspice -b $chain_deck 2>@1" r]

# OTA and coupling network, small signal
deck ota_ac [string cat $front {
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Csp sp sp_ac 1
Csn sn sn_ac 1
Rsp sp_ac inp 50
Rsn sn_ac inn 50
} $enable {
.control
set num_threads=1
op
ac dec 40 1meg 3g
wrdata ota_ac.txt v(otap)-v(otan) v(recp)-v(recn)
echo "ota_ac_done = 1"
.endc
}]
simulate ota_ac
lassign [table ota_ac.txt] frequencies ota_re ota_im - coupled_re coupled_im
set ota [fit::ota $frequencies $ota_re $ota_im 10e6 2e9]
set ratios {}
foreach ar $ota_re ai $ota_im cr $coupled_re ci $coupled_im {
    lappend ratios [expr {hypot($cr, $ci) / hypot($ar, $ai)}]
}
lassign [fit::highpass $frequencies $ratios $carrier] hpf_gain hpf_fc

# OTA at the carrier and amplitude, for its compression
deck ota_tran [string cat $front {
Vs sp sn dc 0 sin(0 } $amplitude { } $carrier {)
Rsp sp inp 50
Rsn sn inn 50
} $enable {
.control
set num_threads=1
save v(otap) v(otan) v(recp) v(recn)
tran 10p 0.25u 0 10p
let ota = v(otap) - v(otan)
let coupled = v(recp) - v(recn)
meas tran ota_pp pp ota from=0.23u to=0.25u
meas tran coupled_pp pp coupled from=0.23u to=0.25u
echo "ota_pp = $&ota_pp"
echo "coupled_pp = $&coupled_pp"
.endc
}]
lassign [measure::need [simulate ota_tran] ota_pp coupled_pp] ota_pp coupled_pp
set ota_amplitude [expr {$ota_pp / 2}]
set linear [expr {[fit::ota_magnitude $ota $carrier] * $amplitude}]
set ota_vsat [fit::soft_limit [expr {$linear / $amplitude}] $amplitude $ota_amplitude]

# rectifier DC transfer into the peak detector
set rect_bench {
Vdd vdd 0 @VDD@
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Vsense irect iin 0
Vsense_rep irep irep_in 0
Xpkd vdd 0 iin irep_in out ref ib_pkd ena ena_b kabenv_pkd
Xload ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload out 0 2p
Cref ref 0 2p
Cw_recp recp 0 4f
Cw_recn recn 0 4f
Cw_irect irect 0 6f
Cw_irep irep 0 6f
}
deck rect_dc [string cat $rect_bench {
Vdiff d 0 dc 0
Ep recp vrb d 0 0.5
En recn vrb d 0 -0.5
} $enable {
.control
set num_threads=1
dc vdiff -0.4 0.4 0.002
wrdata rect_dc.txt i(vsense) i(vsense_rep)
echo "rect_dc_done = 1"
.endc
}]
simulate rect_dc
lassign [table rect_dc.txt] inputs currents - replica
set coupled_amplitude [expr {$coupled_pp / 2}]
set rect [fit::rectifier $inputs $currents 0.02 0.06 [expr {max(0.1, 1.2 * $coupled_amplitude)}]]
set idle [dict get $rect idle]
set idle_replica [fit::interpolate $inputs $replica 0.0]

# Rectifier and peak detector at the carrier, driven through the coupling network at the OTA's
# output level. The store settles with C V / I near 100 ns, so the run is as long as the
# chain's and read over the same window.
deck rect_tran [string cat $rect_bench {
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Vsp sp 0 dc 0.9 sin(0.9 } [expr {$ota_amplitude / 2}] { } $carrier {)
Vsn sn 0 dc 0.9 sin(0.9 } [expr {-$ota_amplitude / 2}] { } $carrier {)
Rsp sp otap 50
Rsn sn otan 50
} $enable {
.control
set num_threads=1
save v(recp) v(recn) i(vsense) v(out) v(ref)
tran 20p 1.5u 0 20p
let coupled = v(recp) - v(recn)
let signal = v(out) - v(ref)
meas tran coupled_pp pp coupled from=1.4u to=1.5u
meas tran current_max max i(vsense) from=1.4u to=1.5u
meas tran current_mean avg i(vsense) from=1.4u to=1.5u
meas tran detected avg signal from=1.4u to=1.5u
echo "coupled_pp = $&coupled_pp"
echo "current_max = $&current_max"
echo "current_mean = $&current_mean"
echo "detected = $&detected"
.endc
}]
lassign [measure::need [simulate rect_tran] coupled_pp current_max current_mean detected] \
    rect_pp current_max current_mean detected
set rect_amplitude [expr {$rect_pp / 2}]
set curve [list [dict get $rect gm] [dict get $rect offset] [dict get $rect bottom] [dict get $rect compression]]
set rect_band [fit::rectifier_band {*}$curve $rect_amplitude $carrier [expr {$current_mean - $idle}]]
set rect_tau [fit::rectifier_lag {*}$curve $rect_amplitude $carrier $rect_band [expr {$current_max - $idle}]]

# peak detector alone, fed by current sources
set step_size [expr {$current_max - $idle}]
set pkd_bench {
Vdd vdd 0 @VDD@
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xpkd vdd 0 iin irep out ref ib_pkd ena ena_b kabenv_pkd
Xload ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_rect ib_rect ib_rect 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload out 0 2p
Cref ref 0 2p
Cw_iin iin 0 6f
Cw_irep irep 0 6f
}
append pkd_bench "Irep 0 irep dc $idle_replica\n" $enable

deck pkd_ac [string cat $pkd_bench "Iin 0 iin dc $idle ac 1\n" {
.control
set num_threads=1
op
let zero = v(out) - v(ref)
let level = v(ref)
echo "zero = $&zero"
echo "level = $&level"
ac dec 40 10meg 10g
wrdata pkd_ac.txt v(iin)
.endc
}]
lassign [measure::need [simulate pkd_ac] zero level] pkd_zero ref_v
lassign [table pkd_ac.txt] frequencies impedance_re impedance_im

# The gate node's lag, from its phase at the rectified current's fundamental. Its DC
# resistance is not used: the store follows the gate with the follower's body-effect gain,
# so the model's transresistance is taken to the store, from the step below.
set fundamental [expr {2 * $carrier}]
set z_re [fit::interpolate $frequencies $impedance_re $fundamental]
set z_im [fit::interpolate $frequencies $impedance_im $fundamental]
set pkd_tau_in [expr {-$z_im / $z_re / (2 * acos(-1) * $fundamental)}]
if {$pkd_tau_in <= 0} {
    error "the peak detector input shows no lag at $fundamental Hz"
}

deck pkd_step [string cat $pkd_bench "Iin 0 iin dc $idle pulse($idle [expr {$idle + $step_size}] 50n 1n 1n 500n 10u)\n" {
.control
set num_threads=1
save v(xpkd.store) v(out) v(iin)
tran 0.5n 1.3u
wrdata pkd_step.txt v(xpkd.store) v(out) v(iin)
echo "pkd_step_done = 1"
.endc
}]
simulate pkd_step
lassign [table pkd_step.txt] times store - out - gate
set step [fit::store_step $times $store $out $gate 50e-9 550e-9]
set slew [dict get $step slew]
set pkd_tau_out [dict get $step delay]
set pkd_r [expr {[dict get $step swing] / $step_size}]
set pkd_gain [dict get $step gain]

# The follower's slope voltage, from the detected level of the rectifier and peak detector
# bench and the gate waveform that the model's own rectifier gives at that level
lassign [fit::rectifier_wave {*}$curve $rect_amplitude $carrier $rect_band $rect_tau 400] step wave
set gate [fit::lag_periodic [lmap value $wave {expr {$pkd_r * $value}}] $step $pkd_tau_in]
# The chain is read over 1.4 to 1.5 us from its operating point, and the store may still be
# settling there where the follower is slow, so the level is taken at the window's middle less
# the output filter's delay.
set pkd_vt [fit::follower_slope $gate $detected $slew [expr {1.45e-6 - $pkd_tau_out}]]

# store capacitance from the peak detector's own store capacitors in the netlist
set handle [open $::env(SIGNOFF_NETLIST) r]
set inside 0
set stores {}
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.subckt\s+kabenv_pkd\s} $line]} {set inside 1}
    if {$inside && [regexp -nocase {^\.ends} $line]} {set inside 0}
    if {$inside && [regexp -nocase {^(XCstore\S*)\s+\S+\s+\S+\s+(.*)$} $line -> name rest]} {
        lappend stores "$name top 0 $rest"
    }
}
close $handle
if {[llength $stores] == 0} {
    error "no store capacitor in kabenv_pkd"
}
deck store [string cat {
Vtop top 0 dc 0 ac 1
} [join $stores \n] {
.control
set num_threads=1
ac lin 1 1meg 1meg
let c = -imag(i(vtop)) / (2 * pi * 1e6)
echo "store_c = $&c"
.endc
}]
lassign [measure::need [simulate store] store_c] pkd_cs
set pkd_id [expr {$slew * $pkd_cs}]

# wake-up: power-down released with EN high, until the precharge ends
deck wake [string cat {
Vdd vdd 0 @VDD@
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xpre vdd 0 inp inn vcmi ib_pre rgood ena ena_b pre kabenv_pre
Xota vdd 0 inp inn otap otan cms cms ib_ota vcmi vcmo ena ena_b kabenv_ota
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Xpkd vdd 0 irect irep out ref ib_pkd ena ena_b kabenv_pkd
Cload out 0 2p
Cref ref 0 2p
Cw_inp inp 0 15f
Cw_inn inn 0 15f
Vs sp sn dc 0
Rsp sp inp 50
Rsn sn inn 50
Ven enx 0 @VDD@
Ren enx en 200
Vpd pdx 0 pulse(@VDD@ 0 0.2u 1n 1n 10u 20u)
Rpd pdx pd 200
.control
set num_threads=1
save v(pre) v(rgood)
tran 1n 3u
wrdata wake.txt v(pre) v(rgood)
echo "wake_done = 1"
.endc
}]
simulate wake
lassign [table wake.txt] times pre - good
set half [expr {$vdd / 2}]
set wake_t [expr {[measure::crossing $times $good $half rise 0.2e-6] - 0.2e-6}]
if {[catch {measure::crossing $times $pre $half rise 0.2e-6} rise] == 0} {
    set wake_t [expr {max($wake_t, [measure::crossing $times $pre $half fall $rise] - 0.2e-6)}]
}

# the transistor chain's answer
set chain_log [read $chain_pipe]
if {[catch {close $chain_pipe} message]} {
    error "ngspice failed in chain: $message"
}
set handle [open [file join $folder chain.log] w]
puts -nonewline $handle $chain_log
close $handle
lassign [measure::need [check_log chain] chain_mean] chain_mean

# parameter file
set parameters [list \
    ota_gain [dict get $ota gain] ota_fz [dict get $ota fz] ota_fp [dict get $ota fp] \
    ota_f0 [dict get $ota f0] \
    ota_q [dict get $ota q] ota_vsat $ota_vsat hpf_gain $hpf_gain hpf_fc $hpf_fc \
    rect_gm [dict get $rect gm] rect_vos [dict get $rect offset] rect_vb [dict get $rect bottom] \
    rect_vc [dict get $rect compression] rect_band $rect_band \
    rect_tau $rect_tau pkd_r $pkd_r pkd_tau_in $pkd_tau_in pkd_vt $pkd_vt pkd_id $pkd_id \
    pkd_cs $pkd_cs pkd_tau_out $pkd_tau_out ref_v $ref_v wake_t $wake_t]
set path [file join $folder kabenv.params]
set handle [open $path w]
puts $handle "# kabenv model parameters at $::env(SIGNOFF_CORNER), written by model/params.tcl"
foreach {name value} $parameters {
    puts $handle [format "%-12s %.6e" $name $value]
}
close $handle

# the model in Icarus, same stimulus
set binary [file join $folder model.vvp]
exec iverilog -g2012 -o $binary [file join $root model kabenv.sv] [file join $root model flat_tb.sv] 2>@1
set run [exec vvp -n $binary +params=$path +amp=$amplitude +freq=$carrier 2>@1]
set handle [open [file join $folder model.log] w]
puts $handle $run
close $handle
if {![regexp -line {^model_out_mv = (\S+)$} $run -> model_mv] || ![string is double -strict $model_mv]} {
    error "the model printed no output figure"
}
set chain_mv [expr {1000.0 * $chain_mean}]

foreach {name value} [list \
    ota_gain_vv [dict get $ota gain] ota_fz_mhz [expr {[dict get $ota fz] / 1e6}] \
    ota_fp_mhz [expr {[dict get $ota fp] / 1e6}] \
    ota_f0_mhz [expr {[dict get $ota f0] / 1e6}] ota_q [dict get $ota q] ota_vsat_v $ota_vsat \
    ota_out_mv [expr {1000 * $ota_amplitude}] hpf_gain $hpf_gain hpf_fc_mhz [expr {$hpf_fc / 1e6}] \
    rect_in_mv [expr {1000 * $rect_amplitude}] rect_gm_us [expr {1e6 * [dict get $rect gm]}] \
    rect_vos_mv [expr {1000 * [dict get $rect offset]}] rect_vb_mv [expr {1000 * [dict get $rect bottom]}] \
    rect_vc_v [dict get $rect compression] rect_fit_pct [expr {100 * [dict get $rect residual]}] \
    rect_band_mhz [expr {$rect_band / 1e6}] rect_tau_ps [expr {1e12 * $rect_tau}] rect_peak_ua [expr {1e6 * ($current_max - $idle)}] \
    rect_mean_ua [expr {1e6 * ($current_mean - $idle)}] \
    detected_mv [expr {1000 * $detected}] pkd_r_kohm [expr {$pkd_r / 1e3}] pkd_follower_gain $pkd_gain \
    pkd_tau_in_ps [expr {1e12 * $pkd_tau_in}] pkd_vt_mv [expr {1000 * $pkd_vt}] \
    pkd_id_ua [expr {1e6 * $pkd_id}] pkd_cs_pf [expr {1e12 * $pkd_cs}] \
    pkd_tau_out_ns [expr {1e9 * $pkd_tau_out}] pkd_zero_mv [expr {1000 * $pkd_zero}] ref_v $ref_v wake_us [expr {1e6 * $wake_t}] \
    chain_mv $chain_mv model_mv $model_mv \
    error_pct [expr {100.0 * abs($model_mv - $chain_mv) / abs($chain_mv)}]] {
    puts [format "%s = %.6g" $name $value]
}
