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
proc deck::spiceinit {folder} {
    set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model [lsort [glob [file join $pdk osdi *.osdi]]] {
        puts $init "osdi $model"
    }
    close $init
}

# runs ngspice in folder on run.sp; fails on any error that it reports
proc deck::run {folder name} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set log [open [file join $folder run.log] r]
    set text [read $log]
    close $log
    if {$status || [regexp -line {^\s*(Error|ERROR|Fatal)\M|Timestep too small|simulation\(s\) aborted} $text]} {
        error "ngspice failed for $name, see [file join $folder run.log]"
    }
    return $text
}
