# Datasheet plots from a finished sign-off run: tclsh scripts/plots.tcl [RUN_FOLDER [RUN_NAME]]
# RUN_NAME, for example "sign-off run of commit abc1234", goes into each caption.
# Writes doc/transfer.png and doc/carrier.png with gnuplot; the PNGs are committed.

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
    puts $handle "set terminal pngcairo size 640,420 font ',10'"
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
