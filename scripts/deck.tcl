# ngspice decks of the project with every .include of the project read in,
# and $ROOT replaced in them too, because d_cosim takes its library path as a
# plain string

namespace eval deck {}

proc deck::expand {path root} {
    set channel [open $path r]
    set text [string map [list {$ROOT} $root] [read $channel]]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+"?([^"\s]+)"?} $line -> included] && [string match $root/* $included]} {
            lappend lines [deck::expand $included $root]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# the kit's compact models and one thread, for a run folder
# ngspice prints its reference values, the simulated time, only for progress
proc deck::spiceinit {folder {progress 0}} {
    set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    if {!$progress} {
        puts $init "set norefvalue"
    }
    foreach model [lsort [glob [file join $pdk osdi *.osdi]]] {
        puts $init "osdi $model"
    }
    close $init
}

# runs ngspice in folder on run.sp; fails on any error that it reports.
# With a stop time, the simulated time is printed every ten seconds from the
# reference values that ngspice writes as it goes.
proc deck::run {folder name {stop_time 0}} {
    set here [pwd]
    cd $folder
    if {$stop_time > 0} {
        set status [deck::watch $name $stop_time]
    } else {
        set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    }
    cd $here
    set log [open [file join $folder run.log] r]
    set text [read $log]
    close $log
    if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\M|Timestep too small|simulation\(s\) aborted} $text]} {
        error "ngspice failed for $name, see [file join $folder run.log]"
    }
    return $text
}

proc deck::watch {name stop_time} {
    set log [open run.log w]
    # ngspice buffers its output to a pipe, and its progress ends in carriage
    # returns, so stdbuf takes the buffers away
    set pipe [open "|stdbuf -o0 -e0 ngspice -b run.sp 2>@1" r]
    fconfigure $pipe -translation binary -blocking 0
    set reached 0.0
    set shown [clock seconds]
    set rest ""
    while {1} {
        set chunk [read $pipe]
        if {$chunk eq ""} {
            if {[eof $pipe]} break
            after 200
        } else {
            puts -nonewline $log $chunk
            append rest $chunk
            foreach {match value} [regexp -all -inline {Reference value :\s*(\S+)} $rest] {
                if {[string is double -strict $value]} {
                    set reached $value
                }
            }
            set rest [string range $rest end-100 end]
        }
        if {[clock seconds] - $shown >= 10} {
            set shown [clock seconds]
            puts [format "%s: %.2f of %.2f us simulated" $name [expr {$reached * 1e6}] [expr {$stop_time * 1e6}]]
            flush stdout
        }
    }
    close $log
    fconfigure $pipe -blocking 1
    return [catch {close $pipe}]
}
