source [file join [file dirname [info script]] measure boost.tcl]

set directory $env(SIGNOFF_DIR)
set source [boost::read_table [file join $directory boost_source.txt]]
set sink [boost::read_table [file join $directory boost_sink.txt]]
set kick [boost::read_table [file join $directory boost_kick.txt]]

set points [boost::sweep $source $sink]
set idle [boost::idle_current $points]
set gains [boost::gains $points $idle]
puts [format "loop_gain = %.4f" [boost::loop_gain $gains]]
puts [format "loop_gain_pos = %.4f" [dict get $gains positive]]
puts [format "loop_gain_neg = %.4f" [dict get $gains negative]]
puts [format "loop_gain_small_min = %.4f" [dict get $gains small_min]]
puts [format "loop_gain_max = %.4f" [dict get $gains highest]]
puts [format "idle_tail_ua = %.4f" [expr {$idle * 1e6}]]

# one ratio for each kick, the worst is judged
set rows [dict get $kick rows]
set ratios {}
foreach {ratio sign} [boost::peak_ratios $rows $idle rising] {
    lappend ratios $ratio
    puts [format "peak_ratio_%s = %.3f" [expr {$sign > 0 ? "source" : "sink"}] $ratio]
}
puts [format "peak_ratio = %.3f" [tcl::mathfunc::min {*}$ratios]]
puts [format "release_pct = %.4f" [boost::release_pct $rows 3e-6 rising]]
