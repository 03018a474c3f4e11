source [file join [file dirname [info script]] measure noise.tcl]

set directory $env(SIGNOFF_DIR)
foreach term {track hold holdcap reference} {
    set entries($term) [noise::read_print [file join $directory noise_$term.txt]]
}

# the track term counts the amplifier alone: the switches, the source and vcm
# sampled with it are what the two kt/c terms stand for, so they are printed
# beside it and not added
set track [noise::devices $entries(track)]
set hold [noise::devices $entries(hold)]
set track_total [expr {sqrt([noise::check_sum $entries(track) $track])}]
noise::check_sum $entries(hold) $hold
set track_amplifier [noise::share $track xtrack.]
set track_rest [expr {sqrt(max(0.0, $track_total ** 2 - $track_amplifier ** 2))}]
set hold_total [noise::total $entries(hold)]
set holdcap [noise::total $entries(holdcap)]
set reference [noise::total $entries(reference)]
set held [expr {sqrt($track_amplifier ** 2 + $hold_total ** 2 + $holdcap ** 2 + $reference ** 2)}]

puts [format "track_uvrms = %.3f" [expr {$track_amplifier * 1e6}]]
puts [format "track_rest_uvrms = %.3f" [expr {$track_rest * 1e6}]]
puts [format "hold_uvrms = %.3f" [expr {$hold_total * 1e6}]]
puts [format "hold_amplifier_uvrms = %.3f" [expr {[noise::share $hold xhold.] * 1e6}]]
puts [format "holdcap_uvrms = %.3f" [expr {$holdcap * 1e6}]]
puts [format "reference_uvrms = %.3f" [expr {$reference * 1e6}]]
puts [format "held_uvrms = %.3f" [expr {$held * 1e6}]]

# largest devices of each phase, as lines without figures
foreach term {track hold} {
    foreach row [noise::largest [set $term] 5] {
        lassign $row device volts fraction
        puts [format "largest in %s: %s %.2f uV, %.1f%%" $term $device [expr {$volts * 1e6}] [expr {$fraction * 100}]]
    }
}
