# Supply power after reset

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9

# Ten whole cycles, from two cycles after the encoder leaves reset
set first_cycle 10
set cycles 10

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set table [measure::read_table [file join $directory power.dat] {time v(vdd) i(vsupply)}]
    set power [measure::supply_power [dict get $table time] [dict get $table v(vdd)] \
        [dict get $table i(vsupply)] $period $first_cycle $cycles]
} message]} {
    puts stderr "post_power: $message"
    exit 1
}

puts [format "post_power: cycles %d to %d averaged" $first_cycle [expr {$first_cycle + $cycles}]]
puts [format "supply_mw = %.6g" [expr {$power * 1e3}]]
