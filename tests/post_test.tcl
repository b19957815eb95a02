# Bench post-processing tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $here harness.tcl]

set period 325.5208e-9
set pole 0.66
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] post_test_[pid]]
file mkdir $work

# Write a held output, each sample flat around its read time
proc write_held {path samples {garble 0}} {
    global period
    set channel [open $path w]
    puts $channel " time v(outp) v(outn)"
    set index 0
    foreach value $samples {
        set read [expr {$index * $period + $period / 2}]
        foreach time [list [expr {$read - 20e-9}] $read] {
            puts $channel [format " %.12e %.9f %.9f" $time [expr {0.9 + $value / 2}] [expr {0.9 - $value / 2}]]
        }
        if {$garble && $index == 10} {
            puts $channel " 1.0e-6 0.9 nan-ish"
        }
        incr index
    }
    close $channel
}

# Run a post script and collect its figures
proc run_post {script} {
    global root work
    set ::env(SIGNOFF_DIR) $work
    set output [exec tclsh [file join $root scripts $script] 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Response of the lossy integrator with a given pole, two cycles late
proc response {codes pole} {
    set state 0.0
    set samples {0.0 0.0}
    foreach code $codes {
        set state [expr {$pole * $state + (1 - $pole) * ($code - 4) * 0.2}]
        lappend samples $state
    }
    return $samples
}

# Stream with a 1.6 mV error on one held sample
set codes [measure::read_codes [file join $root build streams stream.txt]]
set samples {}
foreach value [lrange [response $codes [expr {2.0 / 3}]] 0 end-2] {
    lappend samples [expr {0.98 * $value - 0.003}]
}
lset samples 60 [expr {[lindex $samples 60] + 0.0016}]
write_held [file join $work stream.dat] $samples
set figures [run_post post_stream.tcl]
check "stream reads about 0.1 % FS" {[near [dict get $figures residual_pct_fs] 0.1 0.005]}
check "stream fits the gain out" {[near [dict get $figures gain] 0.98 0.001]}

# Levels with a known gain error
set codes [measure::read_codes [file join $here cases levels_codes.txt]]
set samples {}
foreach value [response $codes $pole] {
    lappend samples [expr {1.01 * $value + 0.002}]
}
write_held [file join $work levels.dat] $samples
set figures [run_post post_levels.tcl]
check "levels read +1 % gain" {[near [dict get $figures gain_error_pct] 1.0 0.01]}
check "levels read even steps" {[near [dict get $figures min_step_lsb] 1.01 0.001]}
write_held [file join $work levels.dat] $samples 1
check "garbled levels data fails" {[catch {run_post post_levels.tcl}] == 1}

# Supply steps of the bench, three 18-cycle code blocks from cycle 8,
# each stepped at its cycle 8 and returned at its cycle 14
set supply_edges {}
foreach block {8 26 44} {
    lappend supply_edges [expr {($block + 8) * $period}] [expr {($block + 14) * $period}]
}

# Write a held output with its supply, the offset of each supply interval
# building up with the integrator pole from the true edge times
proc write_supply {path targets {garble 0}} {
    global period here supply_edges
    set pole [expr {2.0 / 3}]
    set codes [measure::read_codes [file join $here cases supply_codes.txt]]
    set samples [response $codes $pole]
    set channel [open $path w]
    puts $channel " time v(outp) v(outn) v(vdd)"
    set offset 0.0
    set index 0
    foreach value $samples {
        set read [expr {$index * $period + $period / 2 - 2e-9}]
        set interval 0
        foreach edge $supply_edges {
            if {$edge < $read} {
                incr interval
            }
        }
        set offset [expr {$pole * $offset + (1 - $pole) * [lindex $targets $interval]}]
        set level [expr {$value + $offset}]
        foreach time [list [expr {$read - 20e-9}] $read] {
            set supply [expr {$interval % 2 ? 1.9 : 1.8}]
            puts $channel [format " %.12e %.9f %.9f %.4f" $time [expr {0.9 + $level / 2}] [expr {0.9 - $level / 2}] $supply]
        }
        if {$garble && $index == 30} {
            puts $channel " 1.0e-5 0.9 0.9"
        }
        incr index
    }
    close $channel
}

# Shift of +0.1 % FS on the code 8 block
set supply [file join $work supply.dat]
write_supply $supply {0 0 0 0 0 0.0016 0}
set figures [run_post post_supply.tcl]
check "supply reads a +0.100 % FS shift" {[near [dict get $figures shift_pct_fs] 0.100 0.005]}

# Unequal shifts on two blocks, in both orders
write_supply $supply {0 0 0 0.00064 0 -0.00112 0}
set figures [run_post post_supply.tcl]
check "supply picks -0.07 % FS on the last block" {[near [dict get $figures shift_pct_fs] -0.070 0.005]}
write_supply $supply {0 0 0 -0.00112 0 0.00064 0}
set figures [run_post post_supply.tcl]
check "supply picks -0.07 % FS on the middle block" {[near [dict get $figures shift_pct_fs] -0.070 0.005]}

# Step and return unequal, in both orders
write_supply $supply {0 0.00032 -0.00064 0 0 0 0}
set figures [run_post post_supply.tcl]
check "supply picks the return's +0.06 % FS" {[near [dict get $figures shift_pct_fs] 0.060 0.005]}
write_supply $supply {0 0.00096 0.00064 0 0 0 0}
set figures [run_post post_supply.tcl]
check "supply picks the step's +0.06 % FS" {[near [dict get $figures shift_pct_fs] 0.060 0.005]}

# Bad input
write_supply $supply {0 0 0 0 0 0 0} 1
check "garbled supply data fails" {[catch {run_post post_supply.tcl}] == 1}
file delete $supply
check "missing supply data fails" {[catch {run_post post_supply.tcl}] == 1}

# Settling of a known exponential after the transfer phase rises
set channel [open [file join $work settle.dat] w]
puts $channel " time v(outp) v(outn) v(xcore.p2)"
for {set k 0} {$k <= 2000} {incr k} {
    set time [expr {$k * 0.2e-9}]
    set phase [expr {$time >= 50e-9 ? 1.8 : 0.0}]
    set value [expr {$time < 50e-9 ? -0.8 : -0.8 + 0.5333 * (1 - exp(-($time - 50e-9) / 8e-9))}]
    puts $channel [format " %.12e %.9f %.9f %.3f" $time [expr {0.9 + $value / 2}] [expr {0.9 - $value / 2}] $phase]
}
close $channel
set figures [run_post post_settle.tcl]
check "settle reads 8 ns times ln 1000" {[near [dict get $figures time_ns] 55.26 0.3]}
check "settle reads the step" {[near [dict get $figures step_v] 0.5333 0.001]}

file delete -force $work
finish post
