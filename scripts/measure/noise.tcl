namespace eval noise {}

# {name volts} pairs of an ngspice "print all" of an integrated noise plot, in
# the order printed. Names repeat in the kit's models, so this is no dict.
proc noise::read_print {path} {
    set channel [open $path r]
    set entries {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        set split [string last " = " $line]
        if {$split < 0} {
            error "noise: no value in '$line' of $path"
        }
        set name [string trim [string range $line 0 [expr {$split - 1}]]]
        set value [string trim [string range $line [expr {$split + 3}] end]]
        if {![string is double -strict $value]} {
            error "noise: '$value' is not a number in $path"
        }
        lappend entries [list $name $value]
    }
    close $channel
    if {![llength $entries]} {
        error "noise: $path holds no values"
    }
    return $entries
}

proc noise::total {entries} {
    foreach entry $entries {
        lassign $entry name value
        if {$name eq "onoise_total"} {
            return $value
        }
    }
    error "noise: no onoise_total"
}

# output noise power of each device, summed over its own generators
# ngspice also prints a total under the bare instance name, but with the
# kit's OSDI models that entry holds another generator's value, so only the
# generators are summed. A device is named by its path without the model
# (xtrack.xinl), a plain element by its own name (rsourcet).
proc noise::devices {entries} {
    set known [dict create]
    foreach entry $entries {
        set name [lindex $entry 0]
        if {[string match onoise_total_* $name]} {
            dict set known [string range $name 13 end] 1
        }
    }
    set powers [dict create]
    foreach entry $entries {
        lassign $entry name value
        if {![string match onoise_total_* $name]} {
            continue
        }
        set name [string range $name 13 end]
        set instance ""
        set index [string length $name]
        while {[set index [string last _ $name [expr {$index - 1}]]] > 0} {
            set prefix [string range $name 0 [expr {$index - 1}]]
            if {[dict exists $known $prefix]} {
                set instance $prefix
                break
            }
        }
        if {$instance eq ""} {
            continue
        }
        set device $instance
        if {[string match n.* $device]} {
            set device [string range $device 2 [expr {[string last . $device] - 1}]]
        }
        if {![dict exists $powers $device]} {
            dict set powers $device 0.0
        }
        dict set powers $device [expr {[dict get $powers $device] + $value * $value}]
    }
    return $powers
}

# the generators must add up to the printed total, else the names were misread
proc noise::check_sum {entries powers} {
    set total [noise::total $entries]
    set sum [tcl::mathop::+ 0.0 {*}[dict values $powers]]
    if {$total <= 0 || abs($sum / ($total * $total) - 1) > 0.02} {
        error [format "noise: devices add up to %.4g V, the total is %.4g V" [expr {sqrt($sum)}] $total]
    }
    return $sum
}

# rms in volts of the devices whose path starts with one of the prefixes
proc noise::share {powers prefixes} {
    set sum 0.0
    dict for {device power} $powers {
        foreach prefix $prefixes {
            if {[string match $prefix* $device]} {
                set sum [expr {$sum + $power}]
                break
            }
        }
    }
    return [expr {sqrt($sum)}]
}

# {device volts fraction} of the largest devices, largest first
proc noise::largest {powers count} {
    set sum [tcl::mathop::+ 0.0 {*}[dict values $powers]]
    set ranked [lsort -real -decreasing -stride 2 -index 1 $powers]
    set rows {}
    foreach {device power} [lrange $ranked 0 [expr {2 * $count - 1}]] {
        lappend rows [list $device [expr {sqrt($power)}] [expr {$power / $sum}]]
    }
    return $rows
}
