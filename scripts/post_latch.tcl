# Latch writes from the kit flip-flops

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9

# Eight writes, from the fifth rising edge, read 2 ns before each phase ends
set first_capture [expr {4.5 * $period}]
set writes 8
set lead 2e-9

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set names {}
    for {set k 0} {$k < 8} {incr k} {
        lappend names "v(xdriver$k.q)"
    }
    set table [measure::read_table [file join $directory latch.dat] [concat {time v(vdd) v(pattern)} $names]]
    set latches {}
    foreach name $names {
        lappend latches [dict get $table $name]
    }
    set result [measure::latch_writes [dict get $table time] [dict get $table v(vdd)] \
        [dict get $table v(pattern)] $latches $first_capture $period $writes $lead]
} message]} {
    puts stderr "post_latch: $message"
    exit 1
}

puts [format "post_latch: %d latches, %d writes of 1 and %d of 0 each, lowest transfer-phase level at %s" \
    [llength $latches] [dict get $result ones] [dict get $result zeros] [dict get $result level_place]]
puts [format "write_errors = %d" [dict get $result errors]]
puts [format "write_level_min_pct = %.4g" [dict get $result level_min_pct]]
