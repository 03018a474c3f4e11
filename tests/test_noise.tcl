source [file join $root scripts measure noise.tcl]

set cases [file join $root tests cases]

# a print of five devices whose generators add up to 50 uV; the bare
# instance entries hold wrong values, as the kit's models print them
set entries [noise::read_print [file join $cases noise_print.txt]]
check "read: entries" {llength $entries} 21
check "total" {noise::total $entries} 5e-5 1e-12
set powers [noise::devices $entries]
check "devices: names" {lsort [dict keys $powers]} {rsourcet xbiast.xunit1 xcapt.xautozero xtrack.xinl xtrack.xsrcp}
check "devices: repeated generator names add" {dict get $powers xtrack.xinl} 1.3e-9 1e-15
check "devices: generator names with spaces" {dict get $powers xbiast.xunit1} 1e-10 1e-15
check "devices: plain resistor" {dict get $powers rsourcet} 4e-10 1e-15
check "sum: matches the total" {noise::check_sum $entries $powers} 2.5e-9 1e-14
check "share: amplifier" {noise::share $powers xtrack.} [expr {sqrt(1.7e-9)}] 1e-12
check "share: none" {noise::share $powers xhold.} 0.0 1e-15
check "largest: first device" {lindex [noise::largest $powers 2] 0 0} xtrack.xinl
check "largest: its fraction" {lindex [noise::largest $powers 2] 0 2} 0.52 1e-9
check "largest: count" {llength [noise::largest $powers 2]} 2

# a total that the devices do not reach means the names were misread
set short [lreplace $entries 3 3 {onoise_total 6e-05}]
check_error "sum: short of the total" {noise::check_sum $short $powers} "*add up*"
check_error "total: missing" {noise::total [lrange $entries 4 end]} "*no onoise_total*"
check_error "read: garbled number" {noise::read_print [file join $cases noise_garbled.txt]} "*not a number*"
check_error "read: missing file" {noise::read_print [file join $cases no_such_file.txt]} "*no such file*"
check_error "read: a line without a value" {noise::read_print [file join $cases waveform_empty.txt]} "*no value*"

# an empty print, written to a scratch folder
set folder [file join $root build tests]
file mkdir $folder
close [open [file join $folder noise_empty.txt] w]
check_error "read: empty" {noise::read_print [file join $folder noise_empty.txt]} "*holds no values*"
