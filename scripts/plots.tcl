# Datasheet plots, with gnuplot, from a finished sign-off run's spec folder

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
set run [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff kabenv spec]}]
set name [expr {[llength $argv] > 1 ? ", [lindex $argv 1]" : ""}]

proc figures {run bench} {
    return [measure::read_figures [file join $run $bench tt run.log]]
}

# one PNG: the output file, its title and axis labels, extra set lines and the plot line
proc plot {output title xlabel ylabel settings line} {
    set handle [open "|gnuplot" w]
    puts $handle "set terminal pngcairo size 680,420 font ',9'"
    puts $handle "set output '$output'"
    puts $handle "set grid"
    puts $handle "set title '$title'"
    puts $handle "set xlabel '$xlabel'"
    puts $handle "set ylabel '$ylabel'"
    puts $handle $settings
    puts $handle $line
    close $handle
}

set work [file join $root build plots]
file mkdir $work

# transfer curve at 100 MHz
# the benches read OUT minus REF, so no baseline is taken off
set conform [figures $run conform]
set data [open [file join $work transfer.dat] w]
foreach amplitude {5 10 20 40 80 160} {
    lassign [measure::need $conform m${amplitude}_mean] value
    puts $data "$amplitude [expr {1000.0 * $value}]"
}
close $data

plot [file join $root doc transfer.png] "Transfer at 100 MHz, tt, OTA extracted$name" \
    "input amplitude, peak differential (mV)" "OUT minus REF (mV)" "set logscale xy" \
    "plot '[file join $work transfer.dat]' using 1:2 with linespoints pointtype 7 title 'conform bench'"

# output against carrier frequency at 100 mV
set bw [figures $run bw]
lassign [measure::need $bw f10_mean] f10
set data [open [file join $work carrier.dat] w]
puts $data "10 0"
foreach frequency {450 700 900 1200} {
    lassign [measure::need $bw f${frequency}_mean] value
    puts $data "$frequency [measure::db [expr {$value / $f10}]]"
}
close $data

plot [file join $root doc carrier.png] "Carrier response at 100 mV, tt, OTA extracted$name" \
    "carrier frequency (MHz)" "output against 10 MHz (dB)" "set logscale x\nset yrange \[-40:3\]" \
    "plot '[file join $work carrier.dat]' using 1:2 with linespoints pointtype 7 title 'bw bench', -3 with lines dashtype 2 title '-3 dB'"

# a waveform table's first two columns, time in us and value in mV, thinned to every nth row
proc waveform {source target every} {
    lassign [measure::read_table $source] times values
    set data [open $target w]
    set index 0
    foreach t $times v $values {
        if {$index % $every == 0} {
            puts $data "[expr {1e6 * $t}] [expr {1000.0 * $v}]"
        }
        incr index
    }
    close $data
}

# step response, 160 to 16 mV and back at 100 MHz
waveform [file join $run step tt step_160.txt] [file join $work step.dat] 10
plot [file join $root doc step.png] "Step 160 to 16 mV and back, 100 MHz, tt, OTA extracted$name" \
    "time (us)" "OUT minus REF (mV)" "" \
    "plot '[file join $work step.dat]' using 1:2 with lines title 'step bench'"

# enable from power-down with the carrier present, floating source and 100 pF a side
set lines {}
foreach {table title} {enable_100.txt "floating source" enable_ac100.txt "100 pF a side, discharged"} {
    set target [file join $work [file rootname $table].dat]
    waveform [file join $run enable tt $table] $target 5
    lappend lines "'$target' using 1:2 with lines title '$title'"
}
plot [file join $root doc enable.png] "Enable at 0.2 us, 100 mV at 100 MHz, tt, OTA extracted$name" \
    "time (us)" "OUT minus REF (mV)" "" "plot [join $lines {, }]"
