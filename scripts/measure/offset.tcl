# offset statistics over the mismatch runs that signoff leaves in its folder

namespace eval offset {}

# offset_mv of every run of the offset bench at one corner, by sample number
proc offset::samples {folder corner count} {
    set bench [file join $folder spec offset]
    if {![file isdirectory $bench]} {
        error "offset: no runs of the offset bench under $folder"
    }
    set runs [glob -nocomplain -type d -directory $bench ${corner}_sample_*]
    if {[llength $runs] != $count} {
        error "offset: found [llength $runs] runs at $corner, expected $count"
    }
    set values {}
    foreach run [lsort -dictionary $runs] {
        set log [file join $run post.log]
        if {![file readable $log]} {
            error "offset: cannot read $log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set found [regexp -all -inline -line {^offset_mv = (\S+)$} $text]
        if {[llength $found] != 2} {
            error "offset: $log holds [expr {[llength $found] / 2}] offset_mv lines, expected 1"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "offset: $log: '$value' is no number"
        }
        lappend values $value
    }
    return $values
}

# mean, sample standard deviation, and |mean| + 3 sigma, in mV
proc offset::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "offset: $count values give no spread"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create \
        samples $count \
        offset_mean_mv $mean \
        offset_sigma_mv $sigma \
        offset_3sigma_mv [expr {3 * $sigma}] \
        offset_worst_mv [expr {abs($mean) + 3 * $sigma}]]
}
