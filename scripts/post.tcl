# figures of a whole-circuit bench from the table that its deck wrote
# usage: tclsh scripts/post.tcl BENCH, in the signoff run environment

source [file join [file dirname [info script]] measure hold.tcl]

set bench [lindex $argv 0]
set table [waveform::read [file join $env(SIGNOFF_DIR) $bench.txt]]
set supply $env(SIGNOFF_VDD)

switch -- $bench {
    hold {
        set figures [hold::figures $table $supply]
    }
    array_start {
        set figures [hold::array_start $table $supply]
    }
    offset {
        set figures [hold::offset $table $supply]
    }
    wakeup {
        # every column that the deck saved beyond these is a bias line
        set lines {}
        foreach name [dict keys $table] {
            if {$name ni {time v(en) v(ready) v(clk_s) v(vout) v(array_plate)}} {
                lappend lines $name
            }
        }
        # the deck runs once for each step of the array plate
        set rise [waveform::read [file join $env(SIGNOFF_DIR) wakeup_rise.txt]]
        set figures [hold::wakeups [list $table $rise] $supply $lines]
    }
    supply {
        set figures [hold::supply $table $supply 2]
    }
    track {
        set figures [hold::track $table $supply 490e3 0.3]
    }
    powerdown {
        set figures [hold::powerdown $table 1e-6]
    }
    default {
        error "post: unknown bench '$bench'"
    }
}
# the array plate as the first hold begins, so that a preset that a device
# emptied shows
if {[dict exists $table v(array_plate)]} {
    set first [lindex [hold::edges $table $supply] 0]
    if {$first eq ""} {
        error "post: $bench has no hold to read the plate at"
    }
    set plate [waveform::at [waveform::column $table time] [waveform::column $table v(array_plate)] $first]
    dict set figures plate_first_v $plate
}
hold::print $figures
