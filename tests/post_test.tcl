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
write_held [file join $work stream.dat] $samples 1
check "garbled stream data fails" {[catch {run_post post_stream.tcl}] == 1}
file delete [file join $work stream.dat]
check "missing stream data fails" {[catch {run_post post_stream.tcl}] == 1}

# Write name = value lines as a deck prints them
proc write_values {name pairs {garble {}}} {
    global work
    set channel [open [file join $work $name] w]
    foreach {key value} $pairs {
        puts $channel [format "%s = %.12e" $key $value]
    }
    if {$garble ne {}} {
        puts $channel $garble
    }
    close $channel
}

# Phase edges with gaps of 1.5 and 2 ns, the smaller one at each change in turn
proc write_edges {first second {garble {}}} {
    write_values phase_gen_edges.txt [list p1_fall 100e-9 p1d_fall 101e-9 \
        p2_rise [expr {101e-9 + $first}] p2d_rise [expr {102e-9 + $first}] p2_fall 260e-9 p2d_fall 261e-9 \
        p1_rise [expr {261e-9 + $second}] p1d_rise [expr {262e-9 + $second}] supply_avg -7.5e-6] $garble
}
write_edges 1.5e-9 2e-9
set figures [run_post post_phase_gen.tcl]
check "phase gap of 1.5 ns at the sample phase's end" {[near [dict get $figures gap_min_ns] 1.5 1e-6]}
check "phase window of 156.5 ns" {[near [dict get $figures p2d_to_p2_fall_ns] 156.5 1e-6]}
check "phase current of 7.5 uA" {[near [dict get $figures current_ua] 7.5 1e-6]}
write_edges 2e-9 1.5e-9
set figures [run_post post_phase_gen.tcl]
check "phase gap of 1.5 ns at the transfer phase's end" {[near [dict get $figures gap_min_ns] 1.5 1e-6]}
write_edges 2e-9 1.5e-9 "p1d_rise = -1"
check "a phase edge given twice fails" {[catch {run_post post_phase_gen.tcl}] == 1}
write_edges 2e-9 1.5e-9 "p2_fall 8.4e-07"
check "garbled phase edges fail" {[catch {run_post post_phase_gen.tcl}] == 1}
write_values phase_gen_edges.txt {p1_fall 100e-9 p1d_fall -1 p2_rise 105e-9 p2d_rise 106e-9 p2_fall 260e-9 p2d_fall 261e-9 p1_rise 265e-9 p1d_rise 266e-9 supply_avg -7.5e-6}
check "a failed phase edge fails" {[catch {run_post post_phase_gen.tcl}] == 1}
write_edges 2e-9 1.5e-9
file delete [file join $work phase_gen_edges.txt]
check "missing phase edges fail" {[catch {run_post post_phase_gen.tcl}] == 1}

# Boot switch, 250 Ohm at 0.5 V and unequal oxides in both orders
set boot_levels {vin_low 0.5 vout_low 0.49875312 vin_mid 0.9 vout_mid 0.8977 vin_high 1.3 vout_high 1.2965 \
    settle 46.5e-9 off_low 1e-6 off_mid -4e-7 off_high -4e-7 supply 1.98}
write_values boot_switch.txt $boot_levels
write_values boot_oxide.txt {low_xmain_drain 1.80 mid_xground_source 2.011 high_xhold_body 0}
set figures [run_post post_boot_switch.tcl]
check "boot switch reads 250 Ohm at 0.5 V" {[near [dict get $figures ron_0v5] 250.0 0.01]}
check "boot switch settles 6.5 ns after its edge" {[near [dict get $figures settle_ns] 6.5 1e-6]}
check "boot switch reads the worst oxide last" {[near [dict get $figures max_oxide_v] 2.011 1e-9]}
check "boot switch headroom is negative" {[near [dict get $figures oxide_headroom_v] -0.031 1e-9]}
write_values boot_oxide.txt {high_xhold_body 0 mid_xground_source 2.011 low_xmain_drain 1.80}
set figures [run_post post_boot_switch.tcl]
check "boot switch reads the worst oxide first" {[near [dict get $figures max_oxide_v] 2.011 1e-9]}
write_values boot_switch.txt [dict replace $boot_levels off_mid 0.9]
check "a gate left charged fails" {[catch {run_post post_boot_switch.tcl}] == 1}
write_values boot_switch.txt [dict replace $boot_levels vout_high -1]
check "a failed level fails" {[catch {run_post post_boot_switch.tcl}] == 1}
write_values boot_switch.txt $boot_levels
write_values boot_oxide.txt {low_xmain_drain 1.80} "mid_xmain_drain = 1.9V"
check "garbled oxide data fails" {[catch {run_post post_boot_switch.tcl}] == 1}
file delete [file join $work boot_oxide.txt]
check "missing oxide data fails" {[catch {run_post post_boot_switch.tcl}] == 1}

# OTA, least saturation and slew on either side in turn
set ota_devices {xtail xinp xinn xshift1_3 xshift2_3 xshift3_3 xloadp xloadn xdrivep xdriven xcasp xcasn xsourcep xsourcen}
proc write_ota {mid_least plus_least slow_side {passed 1} {minus_level 0.55}} {
    global ota_devices
    write_values ota_checks.txt [list measures_passed $passed]
    write_values ota_open_loop.txt {current_ua 346 dc_gain 85.9 gbw 26.55 phase_margin 69.95 p2 64.2}
    set mid {}
    set plus {level_p 1.25 level_n 0.55}
    set minus [list level_p $minus_level level_n 1.25]
    foreach device $ota_devices {
        lappend mid $device [expr {$device eq $mid_least ? 0.120 : 0.300}]
        lappend plus $device [expr {$device eq $plus_least ? 0.110 : 0.300}]
        lappend minus $device 0.250
    }
    write_values ota_saturation_mid.txt $mid
    write_values ota_swing_plus.txt [concat $plus {gain_p 82.4 gain_n 87.5}]
    write_values ota_swing_minus.txt [concat $minus {gain_p 88.0 gain_n 81.9}]
    write_values ota_slew.txt [expr {$slow_side eq "p" ? {rate_slew_outp 11.7 rate_slew_outn 14.2} : {rate_slew_outp 14.2 rate_slew_outn 11.7}}]
}
write_ota xdriven xtail p
set figures [run_post post_ota_open_loop.tcl]
check "OTA least saturation at the swing" {[near [dict get $figures saturation_mv] 110 1e-6]}
check "OTA slew of the slower outp" {[near [dict get $figures slew_v_per_us] 11.7 1e-9]}
check "OTA rising gain from outn at the minus swing" {[near [dict get $figures gain_db_at_plus_0v35] 81.9 1e-9]}
check "OTA falling gain from outn at the plus swing" {[near [dict get $figures gain_db_at_minus_0v35] 87.5 1e-9]}
check "OTA figures pass through" {[near [dict get $figures gbw_mhz] 26.55 1e-9] && [near [dict get $figures current_ua] 346 1e-9]}
write_ota xtail none n
set figures [run_post post_ota_open_loop.tcl]
check "OTA least saturation of 120 mV at mid-scale" {[near [dict get $figures saturation_mv] 120 1e-6]}
check "OTA slew of the slower outn" {[near [dict get $figures slew_v_per_us] 11.7 1e-9]}
write_ota xtail none n 0
check "an OTA measure that failed fails" {[catch {run_post post_ota_open_loop.tcl}] == 1}
write_ota xtail none n 1 0.6
check "OTA outputs short of the swing fail" {[catch {run_post post_ota_open_loop.tcl}] == 1}
write_ota xtail none n
write_values ota_slew.txt {rate_slew_outp 14.2} "rate_slew_outn = n/a"
check "garbled OTA slew fails" {[catch {run_post post_ota_open_loop.tcl}] == 1}
write_ota xtail none n
file delete [file join $work ota_swing_minus.txt]
check "missing OTA swing data fails" {[catch {run_post post_ota_open_loop.tcl}] == 1}

# Bias currents that reach 5 uA at 1 us and at 8 ms, 2 % band entered at 0.98 of the way
proc write_bias {name end reach {garble 0}} {
    global work
    set channel [open [file join $work $name] w]
    puts $channel " time bias supply"
    for {set k 1} {$k <= 1000} {incr k} {
        set time [expr {$k * $end / 1000.0}]
        puts $channel [format " %.10e %.10e %.10e" $time [expr {5e-6 * min(1.0, $time / $reach)}] [expr {1.8 * min(1.0, $time / $end * 1.1)}]]
        if {$garble && $k == 500} {
            puts $channel " 1e-6 nan"
        }
    }
    close $channel
}
write_bias bias_zero_state.dat 20e-6 1e-6
write_bias bias_zero_ramp.dat 11e-3 8e-3
set figures [run_post post_bias_zero.tcl]
check "bias enters its band 0.98 us from the zero state" {[near [dict get $figures zero_state_us] 0.98 1e-6]}
check "bias enters its band 7.84 ms into the ramp" {[near [dict get $figures ramp_ms] 7.84 1e-6]}
check "supply at the ramp's entry is 1.411 V" {[near [dict get $figures ramp_vdd_v] [expr {1.8 * 7.84 / 11 * 1.1}] 1e-6]}
write_bias bias_zero_ramp.dat 11e-3 8e-3 1
check "garbled bias data fails" {[catch {run_post post_bias_zero.tcl}] == 1}
write_bias bias_zero_ramp.dat 11e-3 14e-3
check "a bias still rising at the end fails" {[catch {run_post post_bias_zero.tcl}] == 1}
file delete [file join $work bias_zero_ramp.dat]
check "missing bias data fails" {[catch {run_post post_bias_zero.tcl}] == 1}

# Bias on a 1 ms ramp, in band first at 0.784 ms, and out again from 1.001 to 1.019 ms
proc write_ramp {excursion {garble 0}} {
    global work
    set channel [open [file join $work bias_ramp.dat] w]
    puts $channel " time bias supply"
    for {set k 1} {$k <= 1100} {incr k} {
        set time [expr {$k * 1e-6}]
        set current [expr {4e-6 * min(1.0, $time / 0.8e-3)}]
        if {$excursion && $k > 1000 && $k < 1020} {
            set current 4.4e-6
        }
        puts $channel [format " %.10e %.10e %.10e" $time $current [expr {1.8 * min(1.0, $time / 1e-3)}]]
        if {$garble && $k == 600} {
            puts $channel " 6e-4 4e-6"
        }
    }
    close $channel
}
write_ramp 0
set figures [run_post post_bias_ramp.tcl]
check "ramp bias ends at 4 uA" {[near [dict get $figures final_ua] 4.0 1e-6]}
check "ramp bias in band first at 1.411 V" {[near [dict get $figures vdd_in_band] [expr {1.8 * 0.784}] 1e-6]}
check "ramp bias in band before the ramp ends reads 0" {[dict get $figures time_us] == 0}
write_ramp 1
set figures [run_post post_bias_ramp.tcl]
check "ramp bias back in band 19.8 us after the ramp" {[near [dict get $figures time_us] 19.8 1e-6]}
check "its first entry stays at 1.411 V" {[near [dict get $figures vdd_in_band] [expr {1.8 * 0.784}] 1e-6]}
write_ramp 0 1
check "garbled ramp data fails" {[catch {run_post post_bias_ramp.tcl}] == 1}
file delete [file join $work bias_ramp.dat]
check "missing ramp data fails" {[catch {run_post post_bias_ramp.tcl}] == 1}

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

# Latch writes on the bench's pattern, latch 3 dropping its ones at a third of the supply
proc write_latch {path weak {garble 0}} {
    global period
    set bits {0 1 1 0 1 0 1 1}
    set channel [open $path w]
    puts -nonewline $channel " time v(vdd) v(pattern)"
    for {set latch 0} {$latch < 8} {incr latch} {
        puts -nonewline $channel " v(xdriver$latch.q)"
    }
    puts $channel ""
    for {set n 0} {$n <= 2600} {incr n} {
        set time [expr {$n * 12.5 * $period / 2600}]
        set k [expr {int(floor($time / $period)) - 4}]
        set pattern [expr {$k < 0 ? 1.62 : 1.62 * [lindex $bits [expr {min($k, 7)}]]}]
        set write [expr {int(floor(($time - 4.5 * $period - 5e-9) / $period))}]
        set bit [expr {$write < 0 ? 0 : [lindex $bits [expr {min($write, 7)}]]}]
        set transfer [expr {$time - 4.5 * $period - 5e-9 - $write * $period < $period / 2 - 1e-9}]
        set line [format " %.12e 1.62 %.4f" $time $pattern]
        for {set latch 0} {$latch < 8} {incr latch} {
            set q [expr {1.62 * $bit}]
            if {$latch == $weak && $bit} {
                set q [expr {$transfer ? 0.54 : 0.0}]
            }
            append line [format " %.4f" $q]
        }
        if {$garble && $n == 100} {
            set line " 1e-7 1.62 x"
        }
        puts $channel $line
    }
    close $channel
}
write_latch [file join $work latch.dat] -1
set figures [run_post post_latch.tcl]
check "latches that follow the pattern read no error" {[dict get $figures write_errors] == 0}
check "latches that follow the pattern reach the rail" {[near [dict get $figures write_level_min_pct] 100 0.01]}
write_latch [file join $work latch.dat] 3
set figures [run_post post_latch.tcl]
check "a latch that drops its five ones reads five errors" {[dict get $figures write_errors] == 5}
check "its node reaches a third of the supply" {[near [dict get $figures write_level_min_pct] 33.33 0.01]}
write_latch [file join $work latch.dat] 3 1
check "garbled latch data fails" {[catch {run_post post_latch.tcl}] == 1}
file delete [file join $work latch.dat]
check "missing latch data fails" {[catch {run_post post_latch.tcl}] == 1}

file delete -force $work
finish post
