# Output measurement tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

# Ideal transfer
set ideal [measure::ideal_transfer [lrepeat 60 8]]
check "first transfer is a third of the step" {[near [lindex $ideal 0] 0.266667 1e-6]}
check "code 8 settles at +0.8 V" {[near [lindex $ideal end] 0.8 1e-9]}
set ideal [measure::ideal_transfer [lrepeat 60 0]]
check "code 0 settles at -0.8 V" {[near [lindex $ideal end] -0.8 1e-9]}
check "code 9 is refused" {[fails {measure::ideal_transfer {4 9}}]}

# Line fit
lassign [measure::fit_line {0 1 2 3} {1 3 5 7}] gain offset
check "fit gain 2" {[near $gain 2 1e-12]}
check "fit offset 1" {[near $offset 1 1e-12]}
check "flat input is refused" {[fails {measure::fit_line {1 1 1} {1 2 3}}]}

# Stream residual on a known error
set codes {}
for {set k 0} {$k < 96} {incr k} {
    lappend codes [expr {int(round(4 + 3.5 * sin(2 * 3.141592653589793 * $k / 32.0)))}]
}
set ideal [measure::ideal_transfer $codes]
set samples {0 0}
foreach value [lrange $ideal 0 end-2] {
    lappend samples [expr {0.97 * $value + 0.004}]
}
set clean [measure::stream_residual $codes $samples 24]
check "gain and offset are fitted out" {[dict get $clean residual_pct_fs] < 1e-9}
check "fitted gain is 0.97" {[near [dict get $clean gain] 0.97 1e-9]}
set bumped [lreplace $samples 50 50 [expr {[lindex $samples 50] + 0.0016}]]
set result [measure::stream_residual $codes $bumped 24]
check "a 1.6 mV error reads about 0.1 % FS" {[near [dict get $result residual_pct_fs] 0.1 0.005]}
set bumped [lreplace $samples 50 50 [expr {[lindex $samples 50] - 0.0016}]]
set result [measure::stream_residual $codes $bumped 24]
check "a negative error reads positive" {[near [dict get $result residual_pct_fs] 0.1 0.005]}
set early [concat [lrange $samples 1 end] [lindex $samples end]]
set result [measure::stream_residual $codes $early 24]
check "a cycle of wrong latency fails" {[dict get $result residual_pct_fs] > 1.0}
check "too few codes are refused" {[fails {measure::stream_residual [lrange $codes 0 10] $samples 24}]}

# Levels
set levels {}
for {set code 0} {$code <= 8} {incr code} {
    lappend levels [expr {($code - 4) * 0.204}]
}
set result [measure::levels $levels]
check "gain error +2 %" {[near [dict get $result gain_error_pct] 2.0 1e-9]}
check "even steps read 1.02 LSB" {[near [dict get $result min_step_lsb] 1.02 1e-9]}
set low_first [lreplace $levels 1 1 [expr {[lindex $levels 0] + 0.05}]]
set low_last [lreplace $levels 8 8 [expr {[lindex $levels 7] + 0.05}]]
check "small first step is found" {[near [dict get [measure::levels $low_first] min_step_lsb] 0.25 1e-9]}
check "small last step is found" {[near [dict get [measure::levels $low_last] min_step_lsb] 0.25 1e-9]}
set swapped [lreplace $levels 3 4 [lindex $levels 4] [lindex $levels 3]]
check "a swapped pair is negative" {[dict get [measure::levels $swapped] min_step_lsb] < 0}
check "eight levels are refused" {[fails {measure::levels [lrange $levels 0 7]}]}

# Supply shift
check "worst shift keeps its sign" {[near [measure::worst_shift {0.0 0.0004 0.8 0.798}] -0.125 1e-9]}
check "worst shift in the other order" {[near [measure::worst_shift {0.8 0.798 0.0 0.0004}] -0.125 1e-9]}
check "positive shift" {[near [measure::worst_shift {-0.8 -0.7984 0.0 0.0001}] 0.1 1e-9]}
check "odd list is refused" {[fails {measure::worst_shift {0.1 0.2 0.3}}]}

# Supply edges
set supply_times {0 1 2 3 4 5 6 7}
set supply_values {0 1.8 1.8 1.9 1.9 1.8 1.8 1.8}
set edges [measure::supply_edges $supply_times $supply_values 1]
check "supply step and return are found" {[llength $edges] == 2 && [near [lindex $edges 0] 2.5 1e-9] && [near [lindex $edges 1] 4.5 1e-9]}
check "the ramp is left out" {[llength [measure::supply_edges $supply_times $supply_values 0.5]] == 2}
check "a flat supply fails" {[fails {measure::supply_edges $supply_times {0 1.8 1.8 1.8 1.8 1.8 1.8 1.8} 1}]}

# Supply shifts, one held code, a step at 6.5 and its return at 13.5
set shift_codes [lrepeat 20 8]
set shift_samples {}
set shift_times {}
for {set k 0} {$k < 22} {incr k} {
    lappend shift_times [expr {$k + 0.5}]
    lappend shift_samples [expr {$k >= 7 && $k < 14 ? 0.8004 : 0.8}]
}
set shifts [measure::supply_shifts $shift_codes $shift_samples $shift_times {6.5 13.5} 4 [expr {2.0 / 3}]]
check "step reads +0.4 mV" {[near [lindex $shifts 0 2] 0.0004 1e-9]}
check "return reads +0.4 mV too" {[near [lindex $shifts 1 2] 0.0004 1e-9]}
check "a short window fails" {[fails {measure::supply_shifts $shift_codes $shift_samples $shift_times {6.5 13.5} 7 [expr {2.0 / 3}]}]}

# Band entry
set band_times {0 1 2 3 4 5 6}
check "entry interpolates the band edge" {[near [measure::band_entry $band_times {0.0 0.5 0.97 0.99 1.0 1.0 1.0} 1.0 0.02 2] 2.5 1e-9]}
check "entry of a trace in band from the start" {[measure::band_entry $band_times {1 1 1 1 1 1 1} 1.0 0.02 2] == 0}
check "entry from above" {[near [measure::band_entry $band_times {2.0 1.5 1.03 1.01 1.0 1.0 1.0} 1.0 0.02 2] 2.5 1e-9]}
check "a trace ending outside fails" {[fails {measure::band_entry $band_times {1 1 1 1 1 1 1.1} 1.0 0.02 2}]}
check "a late entry without dwell fails" {[fails {measure::band_entry $band_times {0 0 0 0 0 1 1} 1.0 0.02 3}]}
set early {a {0 1 1 1 1 1 1} 1.0 0.1}
set late {b {0 0 0.85 0.95 1 1 1} 1.0 0.1}
lassign [measure::startup $band_times {0 1 2 3 3 3 3} 2.0 [list $early $late] 2] time entries
check "start-up takes the later entry" {[near $time 0.5 1e-9]}
check "start-up gives the supply at entry" {[near [lindex $entries 1] 0.9 1e-9] && [near [lindex $entries 5] 2.5 1e-9]}
lassign [measure::startup $band_times {0 1 2 3 3 3 3} 2.0 [list $late $early] 2] time entries
check "start-up takes the later entry listed first" {[near $time 0.5 1e-9]}
lassign [measure::startup $band_times {0 1 2 3 3 3 3} 3.0 [list $late $early] 2] time entries
check "start-up in band by the ramp's end reads 0" {$time == 0}

# Unity frequency and margin of the same loop found by bisection
proc pole_margin {gain poles} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $middle / $pole)}]
        }
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($low / $pole) * 180 / acos(-1)}]
    }
    return [list $low [expr {180 + $phase}]]
}

# Phase margin of a two-pole loop, 1000 with poles at 10 kHz and 20 MHz
lassign [pole_margin 1000 {1e4 2e7}] unity margin
lassign [measure::phase_margin {*}[pole_loop 1000 {1e4 2e7}]] found_unity found_margin low_gain
check "two-pole loop margin is 65.6 deg by hand" {[near $margin 65.59 0.01]}
check "two-pole loop margin is read within 0.1 deg" {[near $found_margin $margin 0.1]}
check "two-pole loop unity frequency within 0.5 %" {[near $found_unity $unity [expr {0.005 * $unity}]]}
check "two-pole loop gain at 10 Hz is 60 dB" {[near $low_gain 60 0.01]}

# A three-pole loop past -180 deg at unity reads a negative margin
lassign [pole_margin 1000 {1e4 2e6 2e6}] unity margin
lassign [measure::phase_margin {*}[pole_loop 1000 {1e4 2e6 2e6}]] found_unity found_margin
check "three-pole loop margin reads -23.0 deg" {[near $margin -22.99 0.01] && [near $found_margin $margin 0.1]}

# Loops that cannot be read
check "a loop under 1 everywhere fails" {[fails {measure::phase_margin {*}[pole_loop 0.5 {1e4}]}]}
check "a loop that never crosses 1 fails" {[fails {measure::phase_margin {*}[pole_loop 1e12 {1e4}]}]}
check "unequal lists fail" {[fails {measure::phase_margin {1 2 3} {2 1} {0 0}}]}

# Polynomial fit and the third harmonic of a transfer
set coefficients [measure::fit_polynomial {-2 -1 0 1 2 3} {-7 0 1 2 9 28} 3]
check "cubic fit recovers 1 + x^3" {[near [lindex $coefficients 0] 1 1e-9] && [near [lindex $coefficients 1] 0 1e-9] && [near [lindex $coefficients 3] 1 1e-9]}
check "a fit with too few points fails" {[fails {measure::fit_polynomial {0 1 2} {0 1 2} 3}]}
set cubic {}
set square {}
for {set code 0} {$code <= 8} {incr code} {
    set x [expr {($code - 4) / 4.0}]
    lappend cubic [expr {0.8 * ($x + 1e-4 * $x * $x * $x) + 0.001}]
    lappend square [expr {0.8 * ($x + 1e-3 * $x * $x)}]
}
# 1e-4 A^2 / 4 against 1 + 3e-4 A^2 / 4 with A at -3 dBFS is -98.04 dBc
check "HD3 of x + 1e-4 x^3 at -3 dBFS is -98.04 dBc" {[near [measure::transfer_hd3 $cubic -3] -98.04 0.01]}
set negative {}
foreach level $cubic {
    lappend negative [expr {-$level}]
}
check "HD3 does not depend on the sign of the gain" {[near [measure::transfer_hd3 $negative -3] -98.04 0.01]}
check "HD3 at full scale is 6 dB higher" {[near [measure::transfer_hd3 $cubic 0] -92.04 0.01]}
check "a square term gives no HD3" {[measure::transfer_hd3 $square -3] < -200}
check "eight levels are refused for HD3" {[fails {measure::transfer_hd3 [lrange $cubic 0 7] -3}]}

# Cycle averages
set cycle_times {0 1 2 3 4}
set cycle_values {0 2 0 4 0}
check "cycle average of a triangle" {[measure::cycle_averages $cycle_times $cycle_values 2 2 2] eq {1.0 2.0}}
check "a cycle before the trace fails" {[fails {measure::cycle_averages $cycle_times $cycle_values 1 2 1}]}

# Settling of a known exponential
set times {}
set values {}
for {set k 0} {$k <= 3000} {incr k} {
    set time [expr {$k * 1e-10}]
    lappend times $time
    if {$time < 20e-9} {
        lappend values -0.8
    } else {
        lappend values [expr {-0.8 + 0.5 * (1 - exp(-($time - 20e-9) / 10e-9))}]
    }
}
set settle [measure::settle_time $times $values 20e-9 1e-3]
check "tau 10 ns settles to 0.1 % in 69 ns" {[near $settle 69.08e-9 0.02e-9]}
set falling {}
foreach value $values {
    lappend falling [expr {-$value}]
}
check "falling step settles alike" {[near [measure::settle_time $times $falling 20e-9 1e-3] 69.08e-9 0.15e-9]}
set coarse_times {}
set coarse_values {}
for {set k 0} {$k <= 150} {incr k} {
    set time [expr {$k * 2e-9}]
    lappend coarse_times $time
    lappend coarse_values [expr {$time < 20e-9 ? -0.8 : -0.8 + 0.5 * (1 - exp(-($time - 20e-9) / 10e-9))}]
}
check "a 2 ns grid is interpolated to 0.1 ns" {[near [measure::settle_time $coarse_times $coarse_values 20e-9 1e-3] 69.08e-9 0.1e-9]}
set ringing [lreplace $values 2000 2000 [expr {[lindex $values 2000] + 0.01}]]
check "a late excursion is caught" {[near [measure::settle_time $times $ringing 20e-9 1e-3] 180e-9 0.15e-9]}
check "a step still moving at the end fails" {[fails {measure::settle_time [lrange $times 0 300] [lrange $values 0 300] 20e-9 1e-3}]}

# Held samples
set ramp_times {0 1e-6 2e-6}
set ramp_values {0 1 2}
check "held sample interpolates" {[near [lindex [measure::held_samples $ramp_times $ramp_values 0.5e-6 1e-6 2] 1] 1.5 1e-12]}
check "sample past the end fails" {[fails {measure::held_samples $ramp_times $ramp_values 0.5e-6 1e-6 3}]}

# Held output from a data file
set held [measure::held_output [file join $cases table_good.dat] 6e-9 1]
check "held output reads outp less outn" {[near [lindex $held 0] 0.2 1e-12]}
set held [measure::held_output [file join $cases table_good.dat] 5e-9 1]
check "held output reads 2 ns before the clock edge" {[near [lindex $held 0] 0.1 1e-12]}
check "held output of a missing file fails" {[fails {measure::held_output [file join $cases no_such_file.dat] 6e-9 1}]}

# Table reading
set table [measure::read_table [file join $cases table_good.dat]]
check "table holds its columns" {[dict get $table v(outp)] eq {0.9 1.0 1.1}}
check "missing file fails" {[fails {measure::read_table [file join $cases no_such_file.dat]}]}
check "garbled number fails" {[fails {measure::read_table [file join $cases table_garbled.dat]}]}
check "short row fails" {[fails {measure::read_table [file join $cases table_short_row.dat]}]}
check "missing header fails" {[fails {measure::read_table [file join $cases table_no_header.dat]}]}
check "missing column fails" {[fails {measure::read_table [file join $cases table_good.dat] {time v(clk)}}]}

# Code files
check "code file reads" {[measure::read_codes [file join $cases codes_short.txt]] eq {4 0 8 15}}
check "garbled code fails" {[fails {measure::read_codes [file join $cases codes_garbled.txt]}]}
check "missing code file fails" {[fails {measure::read_codes [file join $cases no_such_codes.txt]}]}
check "difference subtracts in order" {[measure::difference {1.0 0.5} {0.2 0.9}] eq {0.8 -0.4}}
check "unequal waveforms fail" {[fails {measure::difference {1 2} {1}}]}

# Code runs and level averages
check "runs of four or more" {[measure::code_runs {4 4 0 0 0 0 8 8 8 8 8} 4] eq {{0 2 6} {8 6 11}}}
check "short runs are dropped" {[measure::code_runs {1 2 3} 2] eq {}}
check "window average" {[measure::window_average {1 2 3 4 5} 1 3] == 3.0}
check "window past the end fails" {[fails {measure::window_average {1 2 3} 2 2}]}
set run_codes [concat [lrepeat 10 0] [lrepeat 10 8]]
set run_samples [concat {9 9} [lrepeat 6 -1] [lrepeat 4 -0.8] [lrepeat 6 0.5] [lrepeat 4 0.8]]
set run_levels [measure::run_levels $run_codes $run_samples 10 4]
check "levels wait out the latency" {$run_levels eq {0 -0.8 8 0.8}}

# Edges
check "rising edge interpolates" {[measure::rising_edges {0 1 2 3 4} {0 0 1 1 0} 0.5] eq {1.5}}
check "falling edge is not rising" {[measure::rising_edges {0 1 2} {1 1 0} 0.5] eq {}}

# Settled level of a decay
set decay {}
for {set k 0} {$k < 8} {incr k} {
    lappend decay [expr {-0.8 + 0.05 * pow(0.66, $k)}]
}
check "settled level of a 0.66 decay" {[near [measure::settled_level $decay 0 8] -0.8 1e-7]}
check "settled level from a later window" {[near [measure::settled_level $decay 3 5] -0.8 1e-7]}
set rising {}
for {set k 0} {$k < 8} {incr k} {
    lappend rising [expr {0.6 - 0.2 * pow(0.7, $k)}]
}
check "settled level of a rising decay" {[near [measure::settled_level $rising 0 8] 0.6 1e-7]}
check "a flat window reads its level" {[near [measure::settled_level {0.2 0.2 0.2 0.2} 0 4] 0.2 1e-12]}
check "three samples are refused" {[fails {measure::settled_level $decay 0 3}]}

# Value files
set values [measure::read_values [file join $cases values_good.txt]]
check "value file reads names and numbers" {[dict get $values unity] == 2.6554e7 && [dict get $values margin] == -0.015}
check "missing value file fails" {[fails {measure::read_values [file join $cases no_such_values.txt]}]}
check "garbled value fails" {[fails {measure::read_values [file join $cases values_garbled.txt]}]}
check "a name given twice fails" {[fails {measure::read_values [file join $cases values_twice.txt]}]}
check "a line without = fails" {[fails {measure::read_values [file join $cases values_no_equals.txt]}]}
check "an empty value file fails" {[fails {measure::read_values [file join $cases values_empty.txt]}]}
check "pick keeps the order asked" {[measure::pick $values {margin gain}] eq {margin -1.500000000000e-02 gain 8.591300000000e+01}}
check "pick of a missing name fails" {[fails {measure::pick $values {gain slew}}]}

# Least and most, in both orders
check "least of a falling list" {[measure::least {a 3.0 b 2.0 c 1.5}] eq {c 1.5}}
check "least of a rising list" {[measure::least {c 1.5 b 2.0 a 3.0}] eq {c 1.5}}
check "least of negative values" {[measure::least {a -0.2 b -0.5}] eq {b -0.5}}
check "most of a rising list" {[measure::most {a 1.0 b 2.0 c 2.5}] eq {c 2.5}}
check "most of a falling list" {[measure::most {c 2.5 b 2.0 a 1.0}] eq {c 2.5}}
check "least of nothing fails" {[fails {measure::least {}}]}
check "least of a word fails" {[fails {measure::least {a 1.0 b nan-ish}}]}
check "most of a word fails" {[fails {measure::most {a 1.0 b --}}]}

# Phase gaps, 4 ns at every pair and one pair closer at each change
proc phase_edges {changes} {
    set edges [dict create p1_fall 100e-9 p1d_fall 101e-9 p2_rise 105e-9 p2d_rise 106e-9 \
        p2_fall 260e-9 p2d_fall 261e-9 p1_rise 265e-9 p1d_rise 266e-9]
    return [dict merge $edges $changes]
}
set timing [measure::phase_timing [phase_edges {p1d_fall 103.5e-9}]]
check "gap of 1.5 ns at the sample phase's end" {[near [dict get $timing gap_min_ns] 1.5 1e-9] && [dict get $timing gap_place] eq "p1d_fall to p2_rise"}
set timing [measure::phase_timing [phase_edges {p1d_fall 103.5e-9 p2d_fall 263e-9}]]
check "gap of 2 ns at the transfer phase's end is larger" {[near [dict get $timing gap_min_ns] 1.5 1e-9]}
set timing [measure::phase_timing [phase_edges {p1d_fall 103e-9 p2d_fall 263.5e-9}]]
check "gap of 1.5 ns at the transfer phase's end" {[near [dict get $timing gap_min_ns] 1.5 1e-9] && [dict get $timing gap_place] eq "p2d_fall to p1_rise"}
set timing [measure::phase_timing [phase_edges {p2_rise 104e-9 p2d_rise 107e-9}]]
check "gap from the early phase's rise" {[near [dict get $timing gap_min_ns] 3 1e-9] && [dict get $timing gap_place] eq "p1d_fall to p2_rise"}
check "window from p2d rise to p2 fall" {[near [dict get $timing p2d_to_p2_fall_ns] 153 1e-9]}
check "delays of the late phases" {[near [dict get $timing p1_to_p1d_ns] 1 1e-9] && [near [dict get $timing p2_to_p2d_ns] 1 1e-9]}
set timing [measure::phase_timing [phase_edges {p1_rise 260e-9}]]
check "an overlap reads negative" {[near [dict get $timing gap_min_ns] -1 1e-9]}
check "a failed edge fails" {[fails {measure::phase_timing [phase_edges {p2d_rise -1}]}]}
check "a missing edge fails" {[fails {measure::phase_timing [dict remove [phase_edges {}] p1d_rise]}]}

# Worst boot switch oxide, in both orders
check "oxide place from its name" {[measure::oxide_place mid_xground_up_source] eq "xstress_mid.xground_up gate to source"}
check "worst oxide, largest last" {[measure::worst_oxide {low_xmain_drain 1.80 mid_xhold_body 1.90 high_xground_source 2.01}] eq {{xstress_high.xground gate to source} 2.01}}
check "worst oxide, largest first" {[measure::worst_oxide {high_xground_source 2.01 mid_xhold_body 1.90 low_xmain_drain 1.80}] eq {{xstress_high.xground gate to source} 2.01}}
check "an unknown oxide name fails" {[fails {measure::worst_oxide {low_xmain_gate 1.8}}]}
check "an oxide at 0 V is kept" {[measure::worst_oxide {low_xmain_body 0 low_xmain_source 1.8}] eq {{xstress_low.xmain gate to source} 1.8}}
check "a negative oxide voltage fails" {[fails {measure::worst_oxide {low_xmain_drain 1.8 low_xmain_source -0.1}}]}
check "every oxide at 0 V fails" {[fails {measure::worst_oxide {low_xmain_drain 0 low_xmain_source 0}}]}
check "no oxide fails" {[fails {measure::worst_oxide {}}]}

# Swing gains, each output above mid-scale once
set swing_plus {level_p 1.25 level_n 0.55 gain_p 82.0 gain_n 87.0}
set swing_minus {level_p 0.55 level_n 1.25 gain_p 88.0 gain_n 81.5}
check "rising and falling gains" {[measure::swing_gains [list $swing_plus $swing_minus] 0.9] eq {81.5 87.0}}
check "rising and falling gains in the other order" {[measure::swing_gains [list $swing_minus $swing_plus] 0.9] eq {81.5 87.0}}
set swing_low {level_p 1.25 level_n 0.55 gain_p 80.0 gain_n 86.0}
check "the rising gain of the positive swing" {[measure::swing_gains [list $swing_low $swing_minus] 0.9] eq {80.0 86.0}}
check "outputs on one side fail" {[fails {measure::swing_gains [list {level_p 1.0 level_n 0.95 gain_p 80 gain_n 80}] 0.9}]}
check "a missing gain fails" {[fails {measure::swing_gains [list {level_p 1.25 level_n 0.55 gain_p 80}] 0.9}]}

# Current entry into a 2 % band, rising to 1 uA at 5 us on a supply of 0.2 V/us
set entry_times {}
set entry_currents {}
set entry_supply {}
for {set k 0} {$k <= 100} {incr k} {
    set t [expr {$k * 0.1e-6}]
    lappend entry_times $t
    lappend entry_currents [expr {1e-6 * min(1.0, $t / 5e-6)}]
    lappend entry_supply [expr {0.2e6 * $t}]
}
lassign [measure::current_entry $entry_times $entry_currents $entry_supply 8e-6 9.9e-6 0.02] final entry supply
check "final current is 1 uA" {[near $final 1e-6 1e-15]}
check "current enters its band at 4.9 us" {[near $entry 4.9e-6 1e-12]}
check "supply at entry is 0.98 V" {[near $supply 0.98 1e-9]}
set overshoot [lmap t $entry_times i $entry_currents {expr {$t > 6e-6 && $t < 7e-6 ? 1.1e-6 : $i}}]
check "a later excursion sets the entry at 6.98 us" {[near [lindex [measure::current_entry $entry_times $overshoot $entry_supply 8e-6 9.9e-6 0.02] 1] 6.98e-6 1e-12]}
check "a current in band from the start fails" {[fails {measure::current_entry $entry_times [lrepeat 101 1e-6] $entry_supply 8e-6 9.9e-6 0.02}]}
check "a current with no final value fails" {[fails {measure::current_entry $entry_times [lrepeat 101 0.0] $entry_supply 8e-6 9.9e-6 0.02}]}
check "a window past the trace fails" {[fails {measure::current_entry $entry_times $entry_currents $entry_supply 8e-6 12e-6 0.02}]}

# First crossing of a level
check "first rising crossing" {[near [measure::first_crossing {0 1 2 3 4} {0 1 2 1 2} 1.5] 1.5 1e-12]}
check "first falling crossing" {[near [measure::first_crossing {0 1 2 3 4} {2 1 0 1 0} 0.5] 1.5 1e-12]}
check "a trace that never crosses fails" {[fails {measure::first_crossing {0 1 2} {0 0.1 0.2} 1.0}]}
check "unequal lists fail to cross" {[fails {measure::first_crossing {0 1 2} {0 1} 0.5}]}

# Latch writes
proc latch_trace {times bits high low} {
    set trace {}
    foreach t $times {
        set k [expr {int(floor(($t - 55e-9) / 100e-9))}]
        set inside [expr {$t - 55e-9 - $k * 100e-9 < 45e-9}]
        if {$k < 0 || $k >= [llength $bits]} {
            lappend trace 0.0
        } elseif {[lindex $bits $k]} {
            lappend trace [expr {$inside ? $high : $low}]
        } else {
            lappend trace 0.0
        }
    }
    return $trace
}
set latch_times {}
set latch_pattern {}
set latch_bits {0 1 1 0}
for {set n 0} {$n <= 460} {incr n} {
    set t [expr {$n * 1e-9}]
    lappend latch_times $t
    set k [expr {min(3, int(floor($t / 100e-9)))}]
    lappend latch_pattern [expr {1.8 * [lindex $latch_bits $k]}]
}
set latch_supply [lrepeat [llength $latch_times] 1.8]
set good [latch_trace $latch_times $latch_bits 1.8 1.8]
set weak [latch_trace $latch_times $latch_bits 0.6 0.0]
set slow [latch_trace $latch_times $latch_bits 1.5 1.8]
set result [measure::latch_writes $latch_times $latch_supply $latch_pattern [list $good $good] 50e-9 100e-9 4 2e-9]
check "clean writes read no error" {[dict get $result errors] == 0}
check "clean writes reach the rail" {[near [dict get $result level_min_pct] 100 1e-9]}
check "two ones and two zeros are counted" {[dict get $result ones] == 2 && [dict get $result zeros] == 2}
set result [measure::latch_writes $latch_times $latch_supply $latch_pattern [list $good $weak] 50e-9 100e-9 4 2e-9]
check "a latch that drops its ones reads two errors" {[dict get $result errors] == 2}
check "its node reaches a third of the supply" {[near [dict get $result level_min_pct] 33.3333 1e-3]}
check "the weak latch is named" {[string match "latch 1 write 1" [dict get $result level_place]]}
set result [measure::latch_writes $latch_times $latch_supply $latch_pattern [list $weak $good] 50e-9 100e-9 4 2e-9]
check "the weak latch is found in the other order" {[string match "latch 0 write 1" [dict get $result level_place]]}
set result [measure::latch_writes $latch_times $latch_supply $latch_pattern [list $slow $weak] 50e-9 100e-9 4 2e-9]
check "the lower of two short swings is taken" {[near [dict get $result level_min_pct] 33.3333 1e-3]}
set result [measure::latch_writes $latch_times $latch_supply $latch_pattern [list $weak $slow] 50e-9 100e-9 4 2e-9]
check "the lower is taken in the other order" {[near [dict get $result level_min_pct] 33.3333 1e-3]}
set result [measure::latch_writes $latch_times $latch_supply $latch_pattern [list $slow] 50e-9 100e-9 4 2e-9]
check "a short swing that holds reads no error" {[dict get $result errors] == 0}
check "a short swing reads 83 %" {[near [dict get $result level_min_pct] 83.3333 1e-3]}
set inverted [lmap v $good {expr {1.8 - $v}}]
set result [measure::latch_writes $latch_times $latch_supply $latch_pattern [list $inverted] 50e-9 100e-9 4 2e-9]
check "an inverted latch misses every write" {[dict get $result errors] == 4}
set half_supply [lrepeat [llength $latch_times] 0.9]
set result [measure::latch_writes $latch_times $half_supply [lmap v $latch_pattern {expr {$v / 2}}] [list [lmap v $good {expr {$v / 2}}]] 50e-9 100e-9 4 2e-9]
check "levels are read against the supply" {[near [dict get $result level_min_pct] 100 1e-9]}
check "no latch fails" {[fails {measure::latch_writes $latch_times $latch_supply $latch_pattern {} 50e-9 100e-9 4 2e-9}]}
check "a short trace fails" {[fails {measure::latch_writes $latch_times $latch_supply $latch_pattern [list [lrange $good 1 end]] 50e-9 100e-9 4 2e-9}]}
check "a pattern of ones alone fails" {[fails {measure::latch_writes $latch_times $latch_supply $latch_supply [list $good] 50e-9 100e-9 4 2e-9}]}
check "a write past the trace fails" {[fails {measure::latch_writes $latch_times $latch_supply $latch_pattern [list $good] 50e-9 100e-9 5 2e-9}]}

finish measure
