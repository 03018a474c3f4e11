source [file join $root scripts measure offset.tcl]

# made-up run folders as signoff leaves them, in a scratch folder
proc offset_runs {name logs} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    set number 0
    foreach text $logs {
        incr number
        set run [file join $folder spec offset slow_cold_sample_$number]
        file mkdir $run
        if {$text ne "none"} {
            set channel [open [file join $run post.log] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

# mean -1 mV, deviations -0.5, 0.5, 1.5 and -1.5 mV, so sigma is sqrt(5/3)
set folder [offset_runs offset_known {"offset_mv = -1.5\n" "offset_mv = -0.5\n" "offset_mv = 0.5\n" "offset_mv = -2.5\n"}]
file mkdir [file join $folder spec offset tt_sample_1]
set figures [offset::statistics [offset::samples $folder slow_cold 4]]
check "offset: samples" {dict get $figures samples} 4
check "offset: mean, signed" {dict get $figures offset_mean_mv} -1.0 1e-12
check "offset: sigma of a sample" {dict get $figures offset_sigma_mv} [expr {sqrt(5.0 / 3)}] 1e-12
check "offset: spread about the mean" {dict get $figures offset_3sigma_mv} [expr {3 * sqrt(5.0 / 3)}] 1e-12
check "offset: magnitude of the mean plus 3 sigma" {dict get $figures offset_worst_mv} [expr {1 + 3 * sqrt(5.0 / 3)}] 1e-12

# the same spread about a positive mean
set figures [offset::statistics {1.5 0.5 -0.5 2.5}]
check "offset: positive mean" {dict get $figures offset_worst_mv} [expr {1 + 3 * sqrt(5.0 / 3)}] 1e-12

# missing and garbled runs
check_error "offset: no folder" {offset::samples [file join $root build tests offset_absent] slow_cold 4} "*no runs of the offset bench*"
check_error "offset: a run short" {offset::samples $folder slow_cold 5} "*found 4 runs at slow_cold, expected 5*"
set folder [offset_runs offset_garbled {"offset_mv = 0.1\n" "offset_mv = 0.2x\n"}]
check_error "offset: garbled figure" {offset::samples $folder slow_cold 2} "*'0.2x' is no number*"
set folder [offset_runs offset_silent {"offset_mv = 0.1\n" "ngspice failed\n"}]
check_error "offset: figure missing" {offset::samples $folder slow_cold 2} "*0 offset_mv lines*"
set folder [offset_runs offset_twice {"offset_mv = 0.1\n" "offset_mv = 0.1\noffset_mv = 0.2\n"}]
check_error "offset: figure twice" {offset::samples $folder slow_cold 2} "*2 offset_mv lines*"
set folder [offset_runs offset_no_log {"offset_mv = 0.1\n" none}]
check_error "offset: log missing" {offset::samples $folder slow_cold 2} "*cannot read*"
check_error "offset: one value" {offset::statistics {0.1}} "*no spread*"
