# Known-answer tests of the real-number model in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
set iverilog [expr {[info exists env(IVERILOG)] ? $env(IVERILOG) : "iverilog"}]
set vvp [expr {[info exists env(VVP)] ? $env(VVP) : "vvp"}]

source [file join $root tests harness.tcl]

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kabenv_model_[pid]_[clock clicks]]
file mkdir $folder
set base [read_text [file join $root tests cases model_check.params]]

# the check parameters with some values replaced, or with lines added or dropped
proc variant {name {replace {}} {extra ""}} {
    global folder base
    set lines {}
    foreach line [split $base \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[dict exists $replace $key]} {
            set value [dict get $replace $key]
            if {$value eq "drop"} continue
            set line "$key $value"
        }
        lappend lines $line
    }
    set path [file join $folder $name.params]
    write $path "[join $lines \n]$extra\n"
    return $path
}

# runs an image and returns its output; a nonzero exit is an error carrying the output
proc simulate {image params args} {
    global vvp folder
    set command [list $vvp -n [file join $folder $image]]
    if {$params ne ""} {
        lappend command +params=$params
    }
    if {[catch {exec {*}$command {*}$args 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "garbled figure: $line"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc run {params args} {
    return [figures [simulate check.vvp $params {*}$args]]
}

proc figure {run name} {
    if {![dict exists $run $name]} {
        error "figure $name is missing"
    }
    return [dict get $run $name]
}

# build
set built [expr {[auto_execok $iverilog] ne "" && [auto_execok $vvp] ne ""}]
if {!$built} {
    puts "FAIL build: $iverilog or $vvp is not installed"
    incr failed
}
foreach {image bench} {check.vvp check_tb.sv flat.vvp flat_tb.sv} {
    if {!$built} break
    if {[catch {exec $iverilog -g2012 -o [file join $folder $image] \
            [file join $root model kabenv.sv] [file join $root model $bench] 2>@1} message]} {
        puts "FAIL build $image: $message"
        incr failed
        set built 0
    } else {
        puts "ok   build $image"
        incr passed
    }
}
if {!$built} {
    file delete -force $folder
    puts "model: $passed passed, $failed failed"
    exit 1
}

set params [file join $root tests cases model_check.params]
set pi [expr {acos(-1)}]

# The OTA's pole pair is H = 1 / (1 - r^2 + j r / Q) at r = f / f0. At 10 MHz (r = 0.01, Q = 2)
# the in-phase gain is A Re(H) = 2 x 0.9999 / (0.9999^2 + 0.005^2) = 2.00015. The high-pass
# at its corner passes hpf_gain / sqrt(2) of y, leading it by 45 degrees.
set low [run $params +case=sine +amp=0.01 +freq=10e6 +from=0.2e-6 +stop=0.4e-6]
check "OTA in-phase gain at 10 MHz" {figure $low y_inphase} 2.00015 0.01
check "high-pass gain at its corner" {figure $low vr_gain} [expr {0.5 / sqrt(2)}] 0.002
check "high-pass phase lead at its corner" {figure $low vr_phase_deg} 45.0 0.5

# at f0, H = -jQ: A Q = 4 lagging by 90 degrees
set peak [run $params +case=sine +amp=0.01 +freq=1e9 +from=50e-9 +stop=100e-9]
check "OTA gain at f0" {figure $peak y_gain} 4.0 0.02
check "OTA phase at f0" {figure $peak y_phase_deg} -90.0 1.0

# a zero at f0 multiplies that by 1 + j: A Q sqrt(2) lagging by 45 degrees
set zero [run [variant zero {ota_fz 1e9}] +case=sine +amp=0.01 +freq=1e9 +from=50e-9 +stop=100e-9]
check "OTA gain at f0 with the zero there" {figure $zero y_gain} [expr {4.0 * sqrt(2)}] 0.03
check "OTA phase at f0 with the zero there" {figure $zero y_phase_deg} -45.0 1.0

# a real pole at 10 MHz: the pair's 1.000088 at -0.29 degrees, over 1 + j
set pole [run [variant pole {ota_fp 10e6}] +case=sine +amp=0.01 +freq=10e6 +from=0.2e-6 +stop=0.4e-6]
check "OTA gain at its real pole" {figure $pole y_gain} [expr {2.0 * 1.000088 / sqrt(2)}] 0.005
check "OTA phase at its real pole" {figure $pole y_phase_deg} -45.29 0.5

# an input limit of 10 mV on a 10 mV sine: the fundamental of 0.01 tanh(sin) is 0.811676 x 10 mV
set limit [run [variant limit {ota_vsat 0.01}] +case=sine +amp=0.01 +freq=10e6 +from=0.2e-6 +stop=0.4e-6]
check "OTA gain with its input limit" {figure $limit y_gain} [expr {2.0 * 1.000088 * 0.811676}] 0.005

# 20 times the corner: 0.5 x 20 / sqrt(401)
set pass [run $params +case=sine +amp=0.01 +freq=200e6 +from=0.2e-6 +stop=0.3e-6]
check "high-pass gain in its passband" {figure $pass vr_gain} [expr {0.5 * 20 / sqrt(401)}] 0.002
check "high-pass corner over passband" {expr {[figure $low vr_gain] / [figure $pass vr_gain]}} \
    [expr {sqrt(401) / 20 / sqrt(2)}] 0.003

# With a 1 Hz high-pass a DC input passes for the length of a run, and vr = vin. The rectifier
# then gives gm (sqrt((vr - vos)^2 + vb^2) - vb), 40.990 uA at 50 mV either way without an
# offset. With vos = 20 mV, vr of +50 and -10 mV sit 30 mV either side of the minimum.
set dc [variant dc {hpf_fc 1}]
set offset [variant offset {hpf_fc 1 rect_vos 0.02}]
proc current {vr vos} {
    expr {1e-3 * (sqrt(($vr - $vos) ** 2 + 1e-4) - 0.01)}
}
set positive [run $dc +case=dc +level=0.05 +stop=0.15e-6]
set negative [run $dc +case=dc +level=-0.05 +stop=0.15e-6]
check "rectifier at +50 mV" {figure $positive rect_current} [current 0.05 0] 0.02e-6
check "rectifier at -50 mV" {figure $negative rect_current} [current 0.05 0] 0.02e-6
check "rectifier with vos at +50 mV" {figure [run $offset +case=dc +level=0.05 +stop=0.15e-6] rect_current} \
    [current 0.05 0.02] 0.02e-6
check "rectifier with vos at -50 mV" {figure [run $offset +case=dc +level=-0.05 +stop=0.15e-6] rect_current} \
    [current -0.05 0.02] 0.02e-6
check "rectifier compressed to half at e = vc" {figure [run [variant compressed {hpf_fc 1 rect_vc 0.04099}] +case=dc +level=0.05 +stop=0.15e-6] rect_current} \
    [expr {[current 0.05 0] / 2}] 0.02e-6
# a 10 MHz input pole on the rectifier halves the power again at the high-pass corner
check "rectifier input pole at its band" {figure [run [variant band {rect_band 10e6}] +case=sine +amp=0.01 +freq=10e6 +from=0.2e-6 +stop=0.4e-6] filtered_gain} \
    0.25 0.002
check "rectifier minimum at vos" {figure [run $offset +case=dc +level=0.02 +stop=0.15e-6] rect_current} 0.0 1e-12
check "rectifier 30 mV below vos" {figure [run $offset +case=dc +level=-0.01 +stop=0.15e-6] rect_current} \
    [current 0.05 0.02] 0.02e-6

# Peak detector at DC: the gate sits at pkd_r i and the store settles on it. The split step
# leaves the store S dt / 2 (0.5 uV at 1 V/us and 1 ps) under the gate.
check "gate at pkd_r times the current" {figure $positive gate} [expr {1000 * [current 0.05 0]}] 0.02e-3
check "store settles on the gate" {figure $positive store_error} 0.0 2e-6
check "OUT - REF at DC" {figure $positive out_ref} [expr {1000 * [current 0.05 0]}] 0.02e-3

# decay after a 200 mV carrier stops: pkd_id / pkd_cs = 1 V/us, falling
set decay [run $params +case=decay +amp=0.2 +freq=100e6 +off=0.5e-6]
check "OUT high when the carrier stops" {expr {[figure $decay out_early] > 0.6}} 1
check "decay slope" {figure $decay decay_slope} -1e6 3e4

# modes, 5 ps steps
set modes [run $params +case=modes +amp=0.1 +freq=100e6 +step=5e-12]
check "OUT at its operating point at time 0" {figure $modes out_start} 0.5 1e-12
check "REF at its operating point at time 0" {figure $modes ref_start} 0.5 1e-12
check "carrier lifts OUT over REF" {expr {[figure $modes on_level] > 0.05}} 1
check "PD high gives 0" {figure $modes off_pd} 0.0
check "held at 0 after EN then PD low" {figure $modes hold_a} 0.0
check "wake after EN then PD low" {figure $modes wake_a} 0.2e-6 2e-9
check "level after EN then PD low" {figure $modes level_a} [figure $modes on_level] [expr {0.005 * [figure $modes on_level]}]
check "REF after EN then PD low" {figure $modes ref_a} 0.5 1e-4
check "EN low gives 0" {figure $modes off_en} 0.0
check "held at 0 after PD low then EN" {figure $modes hold_b} 0.0
check "wake after PD low then EN" {figure $modes wake_b} 0.2e-6 2e-9
check "level after PD low then EN" {figure $modes level_b} [figure $modes on_level] [expr {0.005 * [figure $modes on_level]}]
check "REF after PD low then EN" {figure $modes ref_b} 0.5 1e-4
check "EN unknown gives 0" {figure $modes off_x} 0.0
check "wake from EN unknown" {figure $modes wake_c} 0.2e-6 2e-9

# the flat testbench prints one line, in mV, equal to the same window of the modes run
set output [simulate flat.vvp $params +amp=0.1 +freq=100e6 +from=0.3e-6 +stop=0.4e-6 +step=5e-12]
check "flat testbench prints one line" {llength [split [string trim $output] \n]} 1
check "flat testbench figure" {
    if {![regexp {^model_out_mv = (\S+)$} [string trim $output] -> value] || ![string is double -strict $value]} {
        error "unexpected output: $output"
    }
    set value
} [expr {1e3 * [figure $modes on_level]}] 1e-6

# parameter files that must stop the run, each for its own reason
fails "no parameter file" {run "" +case=dc} "*no parameter file*"
fails "missing parameter file" {run [file join $folder none.params] +case=dc} "*cannot open parameter file*none.params*"
fails "garbled value" {run [variant garbled {ota_q 0.7x}] +case=dc} "*value of ota_q is not a number: 0.7x*"
fails "value with a unit" {run [variant unit {hpf_fc 10meg}] +case=dc} "*value of hpf_fc is not a number: 10meg*"
fails "missing name" {run [variant missing {pkd_cs drop}] +case=dc} "*parameter pkd_cs is missing*"
fails "unknown name" {run [variant unknown {} "ota_gian 3.0"] +case=dc} "*unknown parameter ota_gian*"
fails "repeated name" {run [variant repeated {} "ota_q 0.7"] +case=dc} "*parameter ota_q repeated*"
fails "zero time constant" {run [variant zero_tau {rect_tau 0}] +case=dc} "*rect_tau must be positive*"
fails "zero at the origin" {run [variant origin {ota_fz 0}] +case=dc} "*ota_fz must not be zero*"
fails "negative store" {run [variant negative_cs {pkd_cs -1e-12}] +case=dc} "*pkd_cs must be positive*"
fails "line with three words" {run [variant three {ota_q "0.7 1"}] +case=dc} "*line * expected a name and a value, found 3 words*"

file delete -force $folder
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
