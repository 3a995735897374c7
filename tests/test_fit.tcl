# Known-answer tests of the model's parameter fits

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root model fit.tcl]

source [file join $root tests harness.tcl]

# complex response of A (1 + s/wz) / ((1 + s/wp) (1 + s/(Q w0) + s^2/w0^2))
proc response {gain fz fp f0 q} {
    set frequencies {}; set reals {}; set imags {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e6 * 10 ** ($k / 40.0)}]
        set x [expr {$f / $f0}]
        set nr 1.0; set ni [expr {$f / $fz}]
        set pr 1.0; set pi [expr {$f / $fp}]
        set qr [expr {1 - $x * $x}]; set qi [expr {$x / $q}]
        set dr [expr {$pr * $qr - $pi * $qi}]; set di [expr {$pr * $qi + $pi * $qr}]
        set magnitude [expr {$dr * $dr + $di * $di}]
        lappend frequencies $f
        lappend reals [expr {$gain * ($nr * $dr + $ni * $di) / $magnitude}]
        lappend imags [expr {$gain * ($ni * $dr - $nr * $di) / $magnitude}]
    }
    return [list $frequencies $reals $imags]
}

lassign [response 3.0 5e9 400e6 700e6 1.2] f re im
set ota [fit::ota $f $re $im 10e6 2e9]
check "OTA gain" {dict get $ota gain} 3.0 0.003
check "OTA real pole" {dict get $ota fp} 400e6 2e6
check "OTA pole pair frequency" {dict get $ota f0} 700e6 3e6
check "OTA pole pair Q" {dict get $ota q} 1.2 0.01
check "OTA zero" {dict get $ota fz} 5e9 0.1e9
check "OTA magnitude at 450 MHz" {fit::ota_magnitude $ota 450e6} \
    [expr {hypot([fit::interpolate $f $re 450e6], [fit::interpolate $f $im 450e6])}] 0.01
lassign [response -2.0 5e9 900e6 350e6 0.8] f re im
set ota [fit::ota $f $re $im 10e6 2e9]
check "inverting OTA keeps its sign" {dict get $ota gain} -2.0 0.002
check "OTA with the pair below the real pole" {dict get $ota f0} 350e6 2e6
fails "OTA fit with too few points fails" {fit::ota $f $re $im 10e6 12e6} "*six or more points*"

# soft limit: 100 mV through 0.1 tanh(v / 0.1), whose fundamental is 0.1 x 0.811676
check "fundamental of a limited sine" {fit::limited_fundamental 0.1 0.1} 0.0811676 2e-6
check "fundamental far below the limit" {fit::limited_fundamental 0.1 100.0} 0.1 1e-6
check "soft limit from a compressed output" {fit::soft_limit 3.0 0.1 [expr {3.0 * 0.0811676}]} 0.1 1e-3
check "soft limit of an inverting stage" {fit::soft_limit -3.0 0.1 [expr {3.0 * 0.0811676}]} 0.1 1e-3
check "no compression gives a far limit" {fit::soft_limit 3.0 0.1 0.3} 10.0 1e-9

# coupling high-pass with 0.9 passband and a 1.4 MHz corner
set f {}; set m {}
for {set k 0} {$k <= 80} {incr k} {
    set x [expr {1e5 * 10 ** ($k / 20.0)}]
    lappend f $x
    lappend m [expr {0.9 * ($x / 1.4e6) / hypot(1.0, $x / 1.4e6)}]
}
lassign [fit::highpass $f $m 450e6] gain corner
check "high-pass gain" {set gain} 0.9 1e-4
check "high-pass corner" {set corner} 1.4e6 0.02e6
fails "high-pass without its corner in range fails" {fit::highpass [lrange $f 30 end] [lrange $m 30 end] 450e6} "*does not cross*"

# rectifier transfer with a known offset, bottom and compression
proc transfer {offset} {
    set inputs {}; set currents {}
    for {set k -200} {$k <= 200} {incr k} {
        set v [expr {$k * 0.002}]
        lappend inputs $v
        lappend currents [expr {8e-6 + [fit::static 1e-3 $offset 0.01 0.8 $v]}]
    }
    return [list $inputs $currents]
}
lassign [transfer 0.003] inputs currents
set rect [fit::rectifier $inputs $currents 0.02 0.06 0.3]
check "rectifier gain" {dict get $rect gm} 1e-3 2e-5
check "rectifier offset, positive" {dict get $rect offset} 0.003 3e-4
check "rectifier bottom" {dict get $rect bottom} 0.01 1e-3
check "rectifier compression" {dict get $rect compression} 0.8 0.04
check "rectifier idle current at zero input" {dict get $rect idle} [expr {8e-6 + [fit::static 1e-3 0.003 0.01 0.8 0.0]}] 1e-9
lassign [transfer -0.003] inputs currents
check "rectifier offset, negative" {dict get [fit::rectifier $inputs $currents 0.02 0.06 0.3] offset} -0.003 3e-4
fails "a rectifier curve that is not a V fails" {fit::rectifier $inputs [lmap x $inputs {expr {1e-3 * $x}}] 0.02 0.06 0.3} "*do not form a V*"

# rectifier lag: the peak of a wave made with 80 ps gives back 80 ps
set wave [lindex [fit::rectifier_wave 1e-3 0.0 0.01 0.8 0.3 450e6 1e13 80e-12] 1]
check "rectifier lag" {fit::rectifier_lag 1e-3 0.0 0.01 0.8 0.3 450e6 1e13 [fit::peak $wave]} 80e-12 2e-12
set wave [lindex [fit::rectifier_wave 1e-3 0.0 0.01 0.8 0.3 450e6 1e13 20e-12] 1]
check "shorter rectifier lag" {fit::rectifier_lag 1e-3 0.0 0.01 0.8 0.3 450e6 1e13 [fit::peak $wave]} 20e-12 1e-12

# rectifier input pole: the mean of a wave made through a 300 MHz pole and an 80 ps lag
set wave [lindex [fit::rectifier_wave 1e-3 0.0 0.01 0.8 0.3 450e6 300e6 80e-12] 1]
check "rectifier input pole" {fit::rectifier_band 1e-3 0.0 0.01 0.8 0.3 450e6 [fit::mean $wave]} 300e6 6e6
set wave [lindex [fit::rectifier_wave 1e-3 0.0 0.01 0.8 0.3 450e6 900e6 0] 1]
check "wider rectifier input pole" {fit::rectifier_band 1e-3 0.0 0.01 0.8 0.3 450e6 [fit::mean $wave]} 900e6 20e6
check "no loss puts the pole far out" {fit::rectifier_band 1e-3 0.0 0.01 0.8 0.3 450e6 1.0} 1e13 1
check "lag with the input pole" {fit::rectifier_lag 1e-3 0.0 0.01 0.8 0.3 450e6 300e6 [fit::peak [lindex [fit::rectifier_wave 1e-3 0.0 0.01 0.8 0.3 450e6 300e6 80e-12] 1]]} 80e-12 2e-12
check "peak is the mean of the two half-period peaks" {fit::peak {1 3 2 0 5 1}} 4.0 1e-12

# follower: a square gate waveform, half at 0.2 V and half at 0, with vt 40 mV, long settled
set gate [concat [lrepeat 50 0.2] [lrepeat 50 0.0]]
set level [expr {0.04 * log((exp(5.0) + 1) / 2)}]
check "follower store level, settled" {fit::follower_level $gate 0.04 1e6 1e-3} $level 1e-9
check "follower slope voltage, settled" {fit::follower_slope $gate $level 1e6 1e-3} 0.04 1e-6

# a constant 0.1 V gate, vt 50 mV, 1 V/us: exp(u/vt) = e^2 + (1 - e^2) e^-(S t/vt) at 50 ns
set level [expr {0.05 * log(exp(2.0) + (1 - exp(2.0)) * exp(-1.0))}]
check "follower store level while settling" {fit::follower_level [lrepeat 10 0.1] 0.05 1e6 50e-9} $level 1e-9
check "follower slope voltage while settling" {fit::follower_slope [lrepeat 10 0.1] $level 1e6 50e-9} 0.05 1e-6
fails "a store level above the gate's peak fails" {fit::follower_slope $gate 0.25 1e6 1e-3} "*outside zero and the gate's*"
fails "a store level below zero fails" {fit::follower_slope $gate -0.01 1e6 1e-3} "*outside zero and the gate's*"
check "periodic lag of a constant" {lindex [fit::lag_periodic {1 1 1 1} 1e-12 1e-11] end} 1.0 1e-12

# store step: the gate steps 0.4 V at 50 ns and back at 550 ns, the store follows 0.3 V of it
# at once and falls at 0.5 V/us, and OUT lags the store by 40 ns
set times {}; set store {}; set out {}; set gate {}
set level 0.0
for {set k 0} {$k <= 15000} {incr k} {
    set t [expr {$k * 0.1e-9}]
    set g [expr {$t >= 50e-9 && $t < 550e-9 ? 1.4 : 1.0}]
    if {$t < 50e-9} {
        set s 0.2
    } elseif {$t < 550e-9} {
        set s 0.5
    } else {
        set s [expr {max(0.2, 0.5 - 0.5e6 * ($t - 550e-9))}]
    }
    set level [expr {$k == 0 ? 0.2 : $level + ($s - $level) * (1 - exp(-0.1e-9 / 40e-9))}]
    lappend times $t; lappend gate $g; lappend store $s; lappend out $level
}
set step [fit::store_step $times $store $out $gate 50e-9 550e-9]
check "store step swing" {dict get $step swing} 0.3 1e-6
check "store step gain from the gate" {dict get $step gain} 0.75 1e-4
check "store fall rate" {dict get $step slew} 0.5e6 0.005e6
check "output filter delay" {dict get $step delay} 40e-9 0.5e-9
fails "a store that does not rise fails" {fit::store_step $times [lrepeat [llength $times] 0.2] $out $gate 50e-9 550e-9} "*does not rise*"

fails "interpolation outside the data fails" {fit::interpolate {0 1 2} {0 1 2} 3} "*outside the data*"
check "interpolation inside the data" {fit::interpolate {0 1 2} {0 10 30} 1.5} 20.0 1e-12

puts "fit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
