# instance lines of a subcircuit in a spice file, by instance name
proc netlist_instances {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set instances [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[regexp -nocase "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(x\w+) } $line -> name]} {
            dict set instances $name $line
        }
    }
    if {[dict size $instances] == 0} {
        error "no instances of $cell in $path"
    }
    return $instances
}

# nodes and w, l, ng of a four-terminal device line
proc device_terms {line} {
    set words [split [regsub -all {\s+} $line " "] " "]
    set terms [dict create nodes [lrange $words 1 4] model [lindex $words 5]]
    foreach word [lrange $words 6 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set terms $key $value
        }
    }
    return $terms
}

set holdcap [netlist_instances [file join $root spice bleska_holdcap.spice] bleska_holdcap]

# the dummy cancels the reference switch's charge on vcm only if it is the
# same device, and only if it turns on after phi1e has opened the switch
check "holdcap: reference dummy present" {dict exists $holdcap xreference_dummy} 1
set switch [device_terms [dict get $holdcap xreference]]
set dummy [device_terms [dict get $holdcap xreference_dummy]]
foreach key {model w l ng} {
    check "holdcap: dummy $key as the reference switch" {dict get $dummy $key} [dict get $switch $key]
}
check "holdcap: dummy on vcm alone" {lsort -unique [lmap index {0 2} {lindex [dict get $dummy nodes] $index}]} vcm
check "holdcap: switch gate" {lindex [dict get $switch nodes] 1} phi1e
check "holdcap: dummy gate" {lindex [dict get $dummy nodes] 1} phi2

check_error "holdcap: missing cell" {netlist_instances [file join $root spice bleska_holdcap.spice] bleska_nocell} "*no instances*"
