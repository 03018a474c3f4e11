# simulation time of each bench in a sign-off run, from its run folders
# usage: tclsh scripts/bench_times.tcl build/signoff/bleska
# Each run is one ngspice process on one thread, and each command bench runs
# one process at a time, so the time from its deck or command being written
# to its log being closed is its CPU time to within a second.

set folder [lindex $argv 0]
set runs [glob -nocomplain -type d [file join $folder spec * *]]
if {[llength $runs] == 0} {
    error "bench_times: no runs under $folder/spec"
}
set total 0
foreach run $runs {
    set deck [file join $run run.sp]
    set log [file join $run run.log]
    if {![file exists $deck]} {
        set deck [file join $run command.log.cmd]
        set log [file join $run command.log]
    }
    if {![file exists $deck] || ![file exists $log]} {
        error "bench_times: $run has neither run.sp and run.log nor command.log.cmd and command.log"
    }
    set bench [file tail [file dirname $run]]
    dict incr counts $bench
    dict incr seconds $bench [expr {[file mtime $log] - [file mtime $deck]}]
}
puts [format "%-12s %6s %10s" bench runs "cpu min"]
foreach bench [lsort [dict keys $counts]] {
    set minutes [expr {[dict get $seconds $bench] / 60.0}]
    set total [expr {$total + $minutes}]
    puts [format "%-12s %6d %10.1f" $bench [dict get $counts $bench] $minutes]
}
puts [format "%-12s %6s %10.1f" total "" $total]
