# offset over the 40 mismatch runs of a sign-off at slow_cold, beside the
# specification's row, which judges the 3-sigma spread about the mean only
# usage: tclsh scripts/offset_stats.tcl [FOLDER [CORNER [COUNT]]]

source [file join [file dirname [info script]] measure offset.tcl]

lassign [concat $argv [lrange {build/signoff/bleska slow_cold 40} [llength $argv] end]] folder corner count
set figures [offset::statistics [offset::samples $folder $corner $count]]
puts "offset at $corner from $folder:"
dict for {name value} $figures {
    puts [format "  %s = %.6g" $name $value]
}
