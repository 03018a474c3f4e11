# writes the model's defaults from the model bench's log of a run at tt
# usage: tclsh scripts/model_defaults.tcl LOG

set root [file dirname [file dirname [file normalize [info script]]]]
set source_path [file join $root model bleska_model.sv]
set begin_marker "  // defaults written by scripts/model_defaults.tcl"
set end_marker "  // end of written defaults"

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/model_defaults.tcl LOG"
    exit 1
}
set channel [open [lindex $argv 0]]
set log [read $channel]
close $channel

set figures [dict create]
foreach {line name value} [regexp -all -inline -line {^parameter_(\w+) = (\S+)$} $log] {
    if {![string is double -strict $value]} {
        puts stderr "model defaults: parameter_$name is '$value'"
        exit 1
    }
    dict set figures $name $value
}

# groups as the model declares them, an array as name and length
set groups {
    "input switch resistance at 0.24 to 0.84 V in steps of 0.1 V" {{ron 7}}
    "hold capacitor and the loads on out" {c_hold c_out}
    "track: x against the current into it, x_track + x_shift at -4 to 4 uA in steps of 0.5 uA" {x_track {x_shift 17}}
    "hold: boosted slew, then the closed loop" {i_branch a_rise a_fall f_cross phase_margin t_boost_rise t_boost_fall}
    "held error at 0.24 to 0.84 V in steps of 50 mV" {{held_error 13}}
    "bias lines after bias_en" {t_bias}
}

proc value {name} {
    global figures
    if {![dict exists $figures $name]} {
        puts stderr "model defaults: the log has no parameter_$name"
        exit 1
    }
    return [format %.6g [dict get $figures $name]]
}

set block [list $begin_marker \
    "  // from the model bench at tt on the extracted core (make model-defaults)." \
    "  // The bench gives every corner's own figures as plusargs."]
foreach {label names} $groups {
    lappend block "" "  // $label"
    foreach entry $names {
        lassign $entry name length
        if {$length eq ""} {
            lappend block "  real $name = [value $name];"
        } else {
            set values {}
            for {set index 0} {$index < $length} {incr index} {
                lappend values [value $name$index]
            }
            lappend block "  real ${name}\[$length\] = '{[join $values {, }]};"
        }
    }
}
lappend block $end_marker

set channel [open $source_path]
set text [read $channel]
close $channel
set first [string first $begin_marker $text]
set last [string first $end_marker $text]
if {$first < 0 || $last < $first} {
    puts stderr "model defaults: no written block in $source_path"
    exit 1
}
set text "[string range $text 0 $first-1][join $block \n][string range $text [expr {$last + [string length $end_marker]}] end]"
set channel [open $source_path w]
puts -nonewline $channel $text
close $channel
puts "wrote the defaults of $source_path from [lindex $argv 0]"
