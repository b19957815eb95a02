# Stream residual from the held output

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9
set skip 24

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set codes [measure::read_codes build/streams/stream.txt]
    set samples [measure::held_output [file join $directory stream.dat] $period [llength $codes]]
    set result [measure::stream_residual $codes $samples $skip]
} message]} {
    puts stderr "post_stream: $message"
    exit 1
}

puts "post_stream: [dict get $result points] held samples fitted"
foreach name {residual_pct_fs residual_rms_pct_fs gain} {
    puts [format "%s = %.6g" $name [dict get $result $name]]
}
puts [format "offset_mv = %.6g" [expr {1000 * [dict get $result offset]}]]
