# Settled shift after a supply step

source [file join [file dirname [info script]] measure.tcl]

set period 325.5208e-9

# Level of each window, with the pole searched near the integrator's 2/3
# The pole moves with the corner, and a fixed 2/3 leaves up to 1.6 mV of the
# code step in the level before a supply step at ss_cold. A free search would
# follow the element noise of a mismatch sample at code 4.
set window 5
set pole {0.55 0.8}

# Edges after the supply ramp and reset, three steps and their returns
set start 2e-6
set expected 6

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set codes [measure::read_codes tests/cases/supply_codes.txt]
    set count [expr {[llength $codes] + $measure::latency}]
    set path [file join $directory supply.dat]
    set samples [measure::held_output $path $period $count]
    set read_times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend read_times [expr {$period / 2 - 2e-9 + $k * $period}]
    }
    set table [measure::read_table $path {time v(vdd)}]
    set edges [measure::supply_edges [dict get $table time] [dict get $table v(vdd)] $start]
    if {[llength $edges] != $expected} {
        error "found [llength $edges] supply edges, not $expected"
    }
    set shifts [measure::supply_shifts $codes $samples $read_times $edges $window $pole]
    if {[llength $shifts] != $expected} {
        error "measured [llength $shifts] of $expected supply edges at a held code"
    }
    set pairs {}
    set index 0
    foreach entry $shifts {
        lassign $entry time code shift
        puts [format "post_supply: %s at %.3f us, code %d, shift %+.1f uV" \
            [expr {$index % 2 ? "return" : "step"}] [expr {$time * 1e6}] $code [expr {$shift * 1e6}]]
        lappend pairs 0.0 $shift
        incr index
    }
    set worst [measure::worst_shift $pairs]
} message]} {
    puts stderr "post_supply: $message"
    exit 1
}

puts [format "shift_pct_fs = %.6g" $worst]
