# Runs every test script in this folder and adds up their counts

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach script [lsort [glob -directory $folder test_*.tcl]] {
    set status [catch {exec tclsh $script 2>@1} output]
    puts $output
    if {![regexp -line {^\w+: (\d+) passed, (\d+) failed$} $output -> good bad]} {
        puts "FAIL [file tail $script]: no count line (exit status $status)"
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        puts "FAIL [file tail $script]: exited with an error and no failed test"
        incr failed
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
