# model bench: block runs for the model's parameters, the model on the 0.6 V
# steps and on a full-scale sine, and the whole circuit on the same steps
# runs once for each corner under the sign-off, in $SIGNOFF_DIR

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]
source [file join $root scripts measure model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set folder $::env(SIGNOFF_DIR)
set supply $::env(SIGNOFF_VDD)
set model_binary [file join $root build model bleska_model_tb]
if {![file executable $model_binary]} {
    puts stderr "model bench: no $model_binary (make model)"
    exit 1
}

# one block deck in a folder of its own, with the sign-off's models and cells
proc simulate {name deck_path} {
    global root folder
    set run [file join $folder $name]
    file mkdir $run
    deck::spiceinit $run
    set lines [split [deck::expand $deck_path $root] \n]
    set deck [open [file join $run run.sp] w]
    puts $deck [lindex $lines 0]
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck [join [lrange $lines 1 end] \n]
    close $deck
    return [deck::run $run $name]
}

proc report {name value {format %.6g}} {
    puts [format "%s = $format" $name $value]
}

if {[catch {
    # block runs
    set switch_log [simulate switch [file join $root benches switch.sp]]
    set amplifier_log [simulate amplifier [file join $root benches model amplifier.sp]]
    simulate hold_path [file join $root benches model hold_path.sp]

    set parameters [model::switch_parameters [model::printed $switch_log]]
    set amplifier [model::printed $amplifier_log]
    model::need $amplifier {c_out c_array c_hold f_cross phase_margin} amplifier
    foreach name {c_out c_array c_hold f_cross phase_margin} {
        dict set parameters $name [dict get $amplifier $name]
    }
    set currents [model::current_parameters [waveform::read [file join $folder amplifier amplifier_currents.txt]]]
    set parameters [dict merge $parameters [dict remove $currents i_rise i_fall]]
    set parameters [dict merge $parameters [model::boost_parameters [waveform::read [file join $folder amplifier amplifier_kick.txt]] [dict get $currents i_branch]]]
    set parameters [dict merge $parameters [model::track_parameters [waveform::read [file join $folder amplifier amplifier_track.txt]]]]
    set parameters [dict merge $parameters [model::hold_path_parameters [waveform::read [file join $folder hold_path hold_path.txt]] $supply]]
    dict for {name value} $parameters {
        report parameter_$name $value
    }
    report i_rise_ua [expr {[dict get $currents i_rise] * 1e6}]
    report i_fall_ua [expr {[dict get $currents i_fall] * 1e6}]

    # the model, on the steps and on the sine
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments +$name=$value
    }
    set here [pwd]
    cd $folder
    exec $model_binary {*}$arguments +plate_start=0.24 +held=model_steps.txt +wave=model_wave.txt >@ stdout 2>@ stderr
    exec $model_binary {*}$arguments +plate_start=0.54 +sine +held=model_sine.txt >@ stdout 2>@ stderr
    cd $here

    # the whole circuit on the same steps
    simulate steps [file join $root benches model steps.sp]
    set transistor [model::transistor_holds [waveform::read [file join $folder steps steps.txt]] $supply]
    set modelled {}
    foreach row [model::read_held [file join $folder model_steps.txt]] {
        lappend modelled [lindex $row 2]
    }
    if {[llength $transistor] != 3 || [llength $modelled] != 3} {
        error "model bench: [llength $transistor] transistor and [llength $modelled] model holds, expected 3 each"
    }
    set worst 0.0
    foreach role {first step_up step_down} held $transistor estimate $modelled {
        set difference [expr {1e3 * ($estimate - $held)}]
        report agreement_${role}_mv $difference
        if {$role ne "first" && abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    report agreement_mv [expr {abs($worst)}]

    # the record: held values against the model's settled values, and their spectrum
    set values {}
    set settle 0.0
    foreach row [model::read_held [file join $folder model_sine.txt]] {
        lassign $row time level held settled
        lappend values $held
        set settle [expr {max($settle, abs($held - $settled))}]
    }
    report settle_error_mv [expr {1e3 * $settle}]
    lassign [model::sfdr_db $values] sfdr powers
    report sfdr_db $sfdr
    set channel [open [file join $folder model_spectrum.txt] w]
    set bin 1
    foreach power $powers {
        puts $channel "$bin $power"
        incr bin
    }
    close $channel
} message]} {
    puts stderr "model bench: $message"
    exit 1
}
