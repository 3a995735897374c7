# Counting checks shared by the test scripts

set passed 0
set failed 0

# a script's value against the expected one, exactly where no tolerance is given
proc check {name script expected {tolerance 0}} {
    global passed failed
    if {[catch {uplevel 1 $script} value]} {
        puts "FAIL $name: error: $value"
        incr failed
        return
    }
    if {$tolerance != 0} {
        set wrong [expr {abs($value - $expected) > $tolerance}]
    } elseif {[string is double -strict $value] && [string is double -strict $expected]} {
        set wrong [expr {$value != $expected}]
    } else {
        set wrong [expr {$value ne $expected}]
    }
    if {$wrong} {
        puts "FAIL $name: got $value, expected $expected"
        incr failed
    } else {
        puts "ok   $name"
        incr passed
    }
}

# a script that must stop with an error matching pattern
proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name: expected an error like '$pattern', got '$message'"
        incr failed
    }
}
