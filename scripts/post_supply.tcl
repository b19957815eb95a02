# Settled shift after a supply step

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9

# Blocks of 16 cycles after four reset cycles; the supply steps at cycle 8
# of each block and returns at its end, as in benches/supply.sp. Each level
# is extrapolated from the five held samples before the step or the end.
set first_block 4
set block 16
set step_cycle 8
set window 5

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set codes [measure::read_codes tests/cases/supply_codes.txt]
    set samples [measure::held_output [file join $directory supply.dat] $period [expr {[llength $codes] + $measure::latency}]]
    set pairs {}
    for {set start $first_block} {$start + $block <= [llength $codes]} {incr start $block} {
        set before [measure::settled_level $samples \
            [expr {$start + $step_cycle - $window + $measure::latency}] $window]
        set after [measure::settled_level $samples \
            [expr {$start + $block - $window + $measure::latency}] $window]
        puts [format "post_supply: code %d, %+.5f V before, %+.5f V after" \
            [lindex $codes $start] $before $after]
        lappend pairs $before $after
    }
    if {[llength $pairs] != 6} {
        error "expected three code blocks, found [expr {[llength $pairs] / 2}]"
    }
    set shift [measure::worst_shift $pairs]
} message]} {
    puts stderr "post_supply: $message"
    exit 1
}

puts [format "shift_pct_fs = %.6g" $shift]
