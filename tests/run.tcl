#!/usr/bin/env tclsh
# runs every tests/test_*.tcl; each file calls check and check_error

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set misses {}

proc check {name script expected {tolerance 0}} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result]} {
        incr failed
        lappend misses "$name: error: $result"
        return
    }
    if {[string is double -strict $expected] && [string is double -strict $result]} {
        set good [expr {abs($result - $expected) <= $tolerance}]
    } else {
        set good [expr {$result eq $expected}]
    }
    if {$good} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: got $result, expected $expected"
    }
}

# the script must raise an error whose message matches the glob pattern
proc check_error {name script pattern} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result]} {
        if {[string match $pattern $result]} {
            incr passed
        } else {
            incr failed
            lappend misses "$name: wrong error: $result"
        }
    } else {
        incr failed
        lappend misses "$name: no error, got $result"
    }
}

foreach file [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
    if {[catch {source $file} result]} {
        incr failed
        lappend misses "[file tail $file]: crashed: $result"
    }
}

foreach miss $misses {
    puts "FAIL $miss"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
