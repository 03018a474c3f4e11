# one bench at one corner crossing on the extracted core, with its figures
# usage: tclsh scripts/crossings.tcl BENCH CORNER

lassign $argv bench corner
set argv [list $bench $corner extracted]
source [file join [file dirname [info script]] simulate.tcl]

set ::env(SIGNOFF_DIR) $folder
set ::env(SIGNOFF_VDD) $supply
set posts {
    hold {post.tcl hold}
    wakeup {post.tcl wakeup}
    boost {post_boost.tcl}
    noise {post_noise.tcl}
}
set channel [open [file join $folder run.log]]
set printed [read $channel]
close $channel
if {[dict exists $posts $bench]} {
    lassign [dict get $posts $bench] script argument
    set printed [exec tclsh [file join $root scripts $script] {*}$argument]
}
set figures {}
foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $printed] {
    lappend figures "$name=$value"
}
puts "$bench $corner: [join $figures {, }]"
