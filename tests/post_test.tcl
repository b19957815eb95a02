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

# Levels with a transfer-phase dip of 0.1 V times the cube of the scaled code,
# 40 ns wide, so the cycle average sits 6.14 mV under the held level at code 8
set codes [measure::read_codes [file join $here cases levels_codes.txt]]
set samples [response $codes $pole]
set channel [open [file join $work levels.dat] w]
puts $channel " time v(outp) v(outn)"
set previous [lindex $samples 0]
for {set k 0} {$k < [llength $samples]} {incr k} {
    set level [lindex $samples $k]
    set code [lindex $codes [expr {max(0, min($k - 2, [llength $codes] - 1))}]]
    set dip [expr {0.1 * pow(($code - 4) / 4.0, 3)}]
    set read [expr {$k * $period + $period / 2 - 2e-9}]
    set start [expr {$read - $period + 2e-9}]
    foreach {time value} [list [expr {$start - 1e-12}] $previous $start $level \
            [expr {$start + 20e-9}] [expr {$level - $dip}] [expr {$start + 40e-9}] $level \
            $read $level [expr {$read + 1e-9}] $level] {
        if {$time >= 0} {
            puts $channel [format " %.12e %.9f %.9f" $time [expr {0.9 + $value / 2}] [expr {0.9 - $value / 2}]]
        }
    }
    set previous $level
}
close $channel
set figures [run_post post_levels.tcl]
check "averaged level at code 8 is 6.14 mV under the held one" {[near [expr {[dict get $figures averaged_v_8] - [dict get $figures held_v_8]}] -0.006144 0.00002]}
check "averaged level at code 0 is 6.14 mV over the held one" {[near [expr {[dict get $figures averaged_v_0] - [dict get $figures held_v_0]}] 0.006144 0.00002]}
check "held transfer has no HD3" {[dict get $figures hd3_held_dbc] < -150}
check "averaged transfer HD3 is -60.3 dBc" {[near [dict get $figures hd3_averaged_dbc] -60.34 0.05]}

# Supply steps of the bench, three 18-cycle code blocks from cycle 8,
# each stepped at its cycle 8 and returned at its cycle 14
set supply_edges {}
foreach block {8 26 44} {
    lappend supply_edges [expr {($block + 8) * $period}] [expr {($block + 14) * $period}]
}

# Write a held output with its supply, the offset of each supply interval
# building up with the integrator pole from the true edge times
proc write_supply {path targets {garble 0} {pole 0.6666666666666666} {noise 0.0}} {
    global period here supply_edges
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
        if {[lindex $codes [expr {max(0, $index - 2)}]] == 4} {
            set level [expr {$level + ($index % 2 ? $noise : -$noise)}]
        }
        # Hold each level 20 ns past its read, as the bench's transient runs past the last one
        foreach time [list [expr {$read - 20e-9}] $read [expr {$read + 20e-9}]] {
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

# The same shift with the pole of 0.665 seen at ss_cold, and with 20 uV of
# element noise toggling each cycle at code 4
write_supply $supply {0 0 0 0 0 0.0016 0} 0 0.665
set figures [run_post post_supply.tcl]
check "supply reads +0.100 % FS with a pole of 0.665" {[near [dict get $figures shift_pct_fs] 0.100 0.005]}
write_supply $supply {0 0 0 0 0 0.0016 0} 0 0.6666666666666666 20e-6
set figures [run_post post_supply.tcl]
check "supply reads +0.100 % FS through element noise" {[near [dict get $figures shift_pct_fs] 0.100 0.005]}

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

# A return one cycle early leaves four samples after its step, one short of a window
set bench_edges $supply_edges
lset supply_edges 3 [expr {[lindex $supply_edges 3] - $period}]
write_supply $supply {0 0 0 0 0 0 0}
check "a window one sample short fails" {[catch {run_post post_supply.tcl}] == 1}
set supply_edges $bench_edges

# Write a supply trace, 2 mW in reset and 0.5 mW after, with a 3 pJ spike
# at each rising clock edge
proc write_power {path cycles {sign 1} {garble 0}} {
    global period
    set channel [open $path w]
    puts $channel " time v(vdd) i(vsupply)"
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set base [expr {$cycle < 10 ? 2e-3 : 0.5e-3}]
        set start [expr {$cycle * $period}]
        set edge [expr {$start + $period / 2}]
        foreach {time power} [list $start $base $edge $base [expr {$edge + 1e-9}] [expr {$base + 3e-3}] \
                [expr {$edge + 2e-9}] $base [expr {$start + $period - 1e-12}] $base] {
            puts $channel [format " %.12e 1.8 %.9e" $time [expr {-$sign * $power / 1.8}]]
        }
        if {$garble && $cycle == 12} {
            puts $channel " 4.1e-6 1.8"
        }
    }
    close $channel
}

# Power over ten cycles after reset
set power [file join $work power.dat]
write_power $power 21
set figures [run_post post_power.tcl]
check "power reads 0.5 mW and the spikes" {[near [dict get $figures supply_mw] 0.509216 0.0005]}
write_power $power 21 -1
check "a supply that takes power fails" {[catch {run_post post_power.tcl}] == 1}
write_power $power 18
check "a trace short of the window fails" {[catch {run_post post_power.tcl}] == 1}
write_power $power 21 1 1
check "garbled power data fails" {[catch {run_post post_power.tcl}] == 1}
file delete $power
check "missing power data fails" {[catch {run_post post_power.tcl}] == 1}

# Write a start-up trace from expressions of the time t in microseconds
proc write_startup {path bias common output {garble 0}} {
    global period
    set channel [open $path w]
    puts $channel " time v(vdd) v(outp) v(outn) i(vprobe)"
    for {set k 0} {$k < 55} {incr k} {
        set read [expr {$k * $period + $period / 2 - 2e-9}]
        foreach time [list [expr {$read - 20e-9}] $read] {
            set t [expr {$time * 1e6}]
            set supply [expr {1.8 * min($t / 10.0, 1.0)}]
            set cm [expr $common]
            set dm [expr $output]
            puts $channel [format " %.12e %.6f %.9f %.9f %.6e" $time $supply \
                [expr {$cm + $dm / 2}] [expr {$cm - $dm / 2}] [expr $bias]]
        }
        if {$garble && $k == 20} {
            puts $channel " 7e-6 1.8 0.9 0.9 --"
        }
    }
    close $channel
}

# Ramps that reach a level at time tu, starting from a fraction below it
# 1 us earlier, and the 2 % bias band is entered 0.2 us before tu.
proc reach {level tu {fraction 0.1}} {
    return "($level) * (1 - $fraction * min(1.0, max(0.0, ($tu - \$t) / 1.0)))"
}

# Everything in band before the ramp ends reads 0
set startup [file join $work startup.dat]
write_startup $startup [reach 8.0e-6 8.0] [reach 0.9 9.0] [reach 0.4 9.5]
set figures [run_post post_startup.tcl]
check "start-up in band early reads 0" {[dict get $figures time_us] == 0}
check "bias enters its band at 1.404 V" {[near [dict get $figures bias_entry_vdd] 1.404 0.002]}

# A late output, 0.1 V short decaying by 1 us, is in its 1 mV band 4.61 us after the ramp
write_startup $startup [reach 8.0e-6 8.0] [reach 0.9 9.0] {$t < 10 ? 0.3 : 0.4 - 0.1 * exp(-($t - 10.0))}
set figures [run_post post_startup.tcl]
check "late output reads 4.61 us" {[near [dict get $figures time_us] 4.61 0.05]}

# The latest of unequal entries, in both orders
write_startup $startup [reach 8.0e-6 11.7] [reach 0.9 9.0] [reach 0.4 11.0 0.01]
set figures [run_post post_startup.tcl]
check "late bias reads 1.5 us" {[near [dict get $figures time_us] 1.5 0.01]}
write_startup $startup [reach 8.0e-6 11.0] [reach 0.9 9.0] [reach 0.4 11.75 0.01]
set figures [run_post post_startup.tcl]
check "late output reads 1.5 us" {[near [dict get $figures time_us] 1.5 0.01]}

# The output band follows its own settled level within the gain tolerance
write_startup $startup [reach 8.0e-6 8.0] [reach 0.9 9.0] [reach 0.404 9.5]
set figures [run_post post_startup.tcl]
check "an output settled 1 % high reads 0" {[dict get $figures time_us] == 0}
write_startup $startup [reach 8.0e-6 8.0] [reach 0.9 9.0] [reach 0.41 9.5]
check "an output settled 2.5 % high fails" {[catch {run_post post_startup.tcl}] == 1}

# No figure for a trace that never settles or settles at a wrong level
write_startup $startup [reach 8.0e-6 8.0] [reach 0.9 9.0] {0.4 + 0.01 * sin(3.0 * $t)}
check "a ringing output fails" {[catch {run_post post_startup.tcl}] == 1}
write_startup $startup [reach 8.0e-6 8.0] [reach 0.9 9.0] {$t / 45.0}
check "a drifting output fails" {[catch {run_post post_startup.tcl}] == 1}
write_startup $startup [reach 8.0e-6 8.0] [reach 0.85 9.0] [reach 0.4 9.5]
check "a common mode settled at 0.85 V fails" {[catch {run_post post_startup.tcl}] == 1}
write_startup $startup [reach 8.0e-6 8.0] [reach 0.9 9.0] [reach -0.4 9.5]
check "an output of the wrong sign fails" {[catch {run_post post_startup.tcl}] == 1}
write_startup $startup {1e-12 + 0 * $t} [reach 0.9 9.0] [reach 0.4 9.5]
check "a bias stuck at zero current fails" {[catch {run_post post_startup.tcl}] == 1}

# Bad input
write_startup $startup [reach 8.0e-6 8.0] [reach 0.9 9.0] [reach 0.4 9.5] 1
check "garbled start-up data fails" {[catch {run_post post_startup.tcl}] == 1}
file delete $startup
check "missing start-up data fails" {[catch {run_post post_startup.tcl}] == 1}

# Write a loop gain of real poles
proc write_loop {name gain poles {garble 0}} {
    global work
    set channel [open [file join $work $name] w]
    puts $channel " frequency loop_re loop_im"
    lassign [pole_loop $gain $poles] frequencies real_parts imaginary_parts
    set k 0
    foreach frequency $frequencies re $real_parts im $imaginary_parts {
        puts $channel [format " %.8e %.8e %.8e" $frequency $re $im]
        if {$garble && [incr k] == 101} {
            puts $channel " 1e4 nan"
        }
    }
    close $channel
}

# Margins of 65.6 and 38.8 deg (DM) and 84.9 and 73.0 deg (CM), in both orders
set checks [file join $work loop_checks.txt]
set channel [open $checks w]
puts $channel "loop: every operating point check passed"
close $channel
foreach {dm_worse cm_worse} {1 2 2 1} {
    set dm_better [expr {3 - $dm_worse}]
    set cm_better [expr {3 - $cm_worse}]
    write_loop loop_dm_$dm_better.dat 1000 {1e4 2e7}
    write_loop loop_dm_$dm_worse.dat 1000 {1e4 5e6}
    write_loop loop_cm_$cm_worse.dat 100 {1e5 3e7}
    write_loop loop_cm_$cm_better.dat 100 {1e5 1e8}
    set figures [run_post post_loop.tcl]
    check "loop takes the worse DM margin, phi$dm_worse" {[near [dict get $figures pm_deg] 38.76 0.1]}
    check "loop takes the worse CM margin, phi$cm_worse" {[near [dict get $figures cm_pm_deg] 72.98 0.1]}
}

# Bad input
write_loop loop_cm_1.dat 100 {1e5 3e7} 1
check "garbled loop data fails" {[catch {run_post post_loop.tcl}] == 1}
write_loop loop_cm_1.dat 100 {1e5 3e7}
file delete [file join $work loop_dm_1.dat]
check "missing loop data fails" {[catch {run_post post_loop.tcl}] == 1}
write_loop loop_dm_1.dat 1000 {1e4 2e7}
file delete $checks
check "loop data without passed checks fails" {[catch {run_post post_loop.tcl}] == 1}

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

# Three ordinary transfer phases, each with a 20 mV step, before the stretched one
set channel [open [file join $work settle.dat] w]
puts $channel " time v(outp) v(outn) v(xcore.p2)"
set rises {50e-9 375e-9 700e-9 1025e-9}
for {set k 0} {$k <= 8000} {incr k} {
    set time [expr {$k * 0.2e-9}]
    set phase 0.0
    set value -0.8
    foreach rise $rises {
        if {$time >= $rise && ($rise == [lindex $rises end] || $time < $rise + 160e-9)} {
            set phase 1.8
        }
    }
    foreach rise [lrange $rises 0 end-1] {
        if {$time >= $rise} {
            set value [expr {$value + 0.02 * (1 - exp(-($time - $rise) / 8e-9))}]
        }
    }
    set last [lindex $rises end]
    if {$time >= $last} {
        set value [expr {$value + 0.5333 * (1 - exp(-($time - $last) / 8e-9))}]
    }
    puts $channel [format " %.12e %.9f %.9f %.3f" $time [expr {0.9 + $value / 2}] [expr {0.9 - $value / 2}] $phase]
}
close $channel
set figures [run_post post_settle.tcl]
check "settle times the last of four transfer phases" {[near [dict get $figures time_ns] 55.26 0.3]}
check "settle reads the last step alone" {[near [dict get $figures step_v] 0.5333 0.001]}
file delete [file join $work settle.dat]
check "missing settle data fails" {[catch {run_post post_settle.tcl}] == 1}

file delete -force $work
finish post
