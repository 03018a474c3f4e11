source [file join $root scripts measure waveform.tcl]

set cases [file join $root tests cases]

# reading
set table [waveform::read [file join $cases waveform_good.txt]]
check "read: columns" {dict keys $table} {time v(a) v(b)}
check "read: last value" {lindex [waveform::column $table v(b)] end} 0.3 1e-12
check_error "read: missing file" {waveform::read [file join $cases no_such_file.txt]} "*cannot read*"
check_error "read: header only" {waveform::read [file join $cases waveform_empty.txt]} "*no data*"
check_error "read: garbled number" {waveform::read [file join $cases waveform_garbled.txt]} "*no number*"
check_error "read: short line" {waveform::read [file join $cases waveform_short_line.txt]} "*fields*"
check_error "column: unknown name" {waveform::column $table v(c)} "*no column*"

# interpolation
set times {0 1 3}
set ramp {1.0 1.5 2.5}
check "at: between points" {waveform::at $times $ramp 2.0} 2.0 1e-12
check "at: on a point" {waveform::at $times $ramp 1} 1.5 1e-12
check_error "at: past the end" {waveform::at $times $ramp 3.5} "*outside*"

# crossings of a triangle 0 -> 1 -> 0 -> 1
set times {0 1 2 3}
set triangle {0 1 0 1}
check "crossings: rising" {waveform::crossings $times $triangle 0.25 rise} {0.25 2.25}
check "crossings: falling" {waveform::crossings $times $triangle 0.25 fall} {1.75}
check_error "crossings: bad direction" {waveform::crossings $times $triangle 0.5 up} "*rise or fall*"

# mean of a ramp 0 -> 2 over 0 .. 2 is 1, and over 1 .. 2 is 1.5
set times {0 0.5 2}
set ramp {0 0.5 2}
check "mean: whole ramp" {waveform::mean $times $ramp 0 2} 1.0 1e-12
check "mean: half ramp" {waveform::mean $times $ramp 1 2} 1.5 1e-12
check_error "mean: empty window" {waveform::mean $times $ramp 1 1} "*empty window*"

# extremes and settling of a decaying ring
set times {0 1 2 3 4 5}
set ring {0.0 1.3 0.8 1.08 0.995 1.004}
check "extremes: ring" {waveform::extremes $times $ring 0.5 5} {0.65 1.3}
check "settled: 1% band" {waveform::settled $times $ring 0 5 1.0 0.01} 3
check "settled: 10% band" {waveform::settled $times $ring 0 5 1.0 0.1} 2
check_error "settled: no band" {waveform::settled $times $ring 0 5 1.0 0} "*positive*"

# worst keeps the sign of the largest magnitude, in either order
check "worst: negative last" {waveform::worst {0.1 -0.3}} -0.3 1e-12
check "worst: negative first" {waveform::worst {-0.3 0.1}} -0.3 1e-12
check "worst: positive first" {waveform::worst {0.4 -0.3}} 0.4 1e-12
check_error "worst: empty" {waveform::worst {}} "*nothing*"
