# every planted fault must still apply to the tree it is planted in

foreach path [lsort [glob -directory [file join $root tests faults] *.patch]] {
    set name [file rootname [file tail $path]]
    check "faults: $name applies" {
        exec patch --dry-run --batch -p1 -d $root -i $path
        set applied yes
    } yes
    set channel [open $path]
    set first [gets $channel]
    close $channel
    check "faults: $name says it is a deliberate test bug" {string match "Deliberate test bug*" $first} 1
}
