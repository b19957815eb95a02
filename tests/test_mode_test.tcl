# Test-mode and tester measurement tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts elements.tcl]
source [file join $here harness.tcl]

set period 325.5208e-9
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test_mode_test_[pid]]
file mkdir $work
set ::env(SIGNOFF_VDD) 1.8

# Levels of codes 0 to 8 from eight element steps
proc levels_of {steps} {
    set level -0.8
    set levels [list 0 $level]
    set code 0
    foreach step $steps {
        set level [expr {$level + $step}]
        lappend levels [incr code] $level
    }
    return $levels
}

# Held samples of the lossy integrator, two cycles late, each read moved
# by kick volts for each code step that the elements sample meanwhile
proc integrate {codes levels pole {lost {}} {kick 0.0}} {
    set state 0.0
    set samples {0.0 0.0}
    set index 0
    foreach code $codes {
        # A lost cycle repeats the previous transfer
        if {$index eq $lost} {
            set code [lindex $codes $index-1]
        }
        set state [expr {$pole * $state + (1 - $pole) * [dict get $levels $code]}]
        set next [lindex $codes [expr {min($index + 1, [llength $codes] - 1)}]]
        lappend samples [expr {$state + $kick * ($next - $code)}]
        incr index
    }
    return $samples
}

# Element word for a code, rotated by one place when shaped
proc word_of {code mark} {
    set word [expr {(1 << $code) - 1}]
    if {!$mark} {
        set word [expr {(($word << 1) | ($word >> 7)) & 255}]
    }
    return $word
}

# Write a bench table with the held output and the element words
proc write_bench {path codes marks samples {bad_word {}} {garble 0}} {
    global period
    set words [list 15]
    set index 0
    foreach code $codes mark $marks {
        lappend words [expr {$index eq $bad_word ? 255 : [word_of $code $mark]}]
        incr index
    }
    lappend words [lindex $words end]
    set channel [open $path w]
    puts $channel " time v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)"
    set index 0
    foreach value $samples {
        set read [expr {$index * $period + $period / 2 - 2e-9}]
        set word [lindex $words [expr {min($index, [llength $words] - 1)}]]
        set line {}
        for {set bit 0} {$bit < 8} {incr bit} {
            append line [format " %.1f" [expr {($word >> $bit) & 1 ? 1.8 : 0.0}]]
        }
        foreach time [list [expr {$read - 20e-9}] [expr {$read + 1e-9}]] {
            puts $channel [format " %.12e %.9f %.9f%s" $time [expr {0.9 + $value / 2}] [expr {0.9 - $value / 2}] $line]
        }
        if {$garble && $index == 30} {
            puts $channel " 1.0e-5 0.9 0.9"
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

# Steps 0.04% apart, element 2 the largest and element 6 the smallest
set steps {0.2 0.2 0.20008 0.2 0.2 0.2 0.19992 0.2}
set swapped {0.2 0.2 0.19992 0.2 0.2 0.2 0.20008 0.2}

# Fit the levels from four cycles a code at a pole off 2/3
puts "fit on a known integrator"
lassign [elements::read_plan [file join $here cases test_mode_codes.txt]] codes marks
set samples [integrate $codes [levels_of $steps] 0.665]
lassign [elements::fit_levels [elements::window_triples $codes $marks $samples]] pole levels
set found [elements::steps $levels]
check "fit reads the pole of 0.665" {[near $pole 0.665 1e-9]}
check "fit reads element 2 at 200.08 mV" {[near [lindex $found 2] 0.20008 1e-9]}
check "fit reads element 6 at 199.92 mV" {[near [lindex $found 6] 0.19992 1e-9]}
check "fit reads the level of code 0" {[near [dict get $levels 0] -0.8 1e-9]}
lassign [elements::read_plan [file join $here cases tester_codes.txt]] long_codes long_marks
set long [integrate $long_codes [levels_of $swapped] 0.665]
lassign [elements::fit_levels [elements::window_triples $long_codes $long_marks $long 4]] pole levels
check "fit reads the first four of twelve cycles a code" {[near $pole 0.665 1e-9] && [near [lindex [elements::steps $levels] 2] 0.19992 1e-9]}
check "one cycle a code cannot give the pole" {[fails {elements::fit_levels [elements::window_triples $long_codes $long_marks $long 3]}]}

# Leave out the reads that see the next code, 27 uV an element
set samples [integrate $codes [levels_of $steps] 0.665 {} 27e-6]
set found [elements::steps [lindex [elements::fit_levels [elements::window_triples $codes $marks $samples]] 1]]
check "fit reads element 7 through the next code's kick" {[near [lindex $found 7] 0.2 1e-9]}
check "fit reads element 0 through the next code's kick" {[near [lindex $found 0] 0.2 1e-9]}
check "a window of single codes fails" {[fails {elements::window_triples {4 4 4 0 1 2 4} {0 0 0 1 1 1 0} [lrepeat 9 0.0]}]}

# Pick the extremes in both orders
lassign [elements::extremes $steps] low low_value high high_value
check "element 6 is the smallest" {$low == 6 && [near $low_value 0.19992 1e-12]}
check "element 2 is the largest" {$high == 2 && [near $high_value 0.20008 1e-12]}
lassign [elements::extremes $swapped] low low_value high high_value
check "swapped, element 2 is the smallest" {$low == 2 && [near $low_value 0.19992 1e-12]}
check "swapped, element 6 is the largest" {$high == 6 && [near $high_value 0.20008 1e-12]}

# Refuse what cannot be fitted
check "a flat window fails" {[fails {elements::fit_levels {{0.1 0.1 0} {0.1 0.1 0} {0.2 0.2 1}}}]}
check "a window without code 8 fails" {[fails {elements::steps {0 0 1 0.2 2 0.4}}]}
check "a plan with a code of 9 fails" {[fails {elements::read_plan [file join $here cases codes_garbled.txt]}]}
check "a window too early for the synchroniser fails" {[fails {elements::therm_edges {0 1 1 0}}]}
check "test_therm leads each window by two cycles" {[elements::therm_edges {0 0 0 1 1 0 0 0 1 0}] eq {1 3 6 7}}

# Run the bench's post script on known data
puts "test-mode post script"
set data [file join $work test_mode.dat]
write_bench $data $codes $marks [integrate $codes [levels_of $steps] [expr {2.0 / 3}]]
set figures [run_post post_test_mode.tcl]
check "bench reads the largest step as 200.08 mV" {[near [dict get $figures step_max_mv] 200.08 1e-5]}
check "bench reads the smallest step as 199.92 mV" {[near [dict get $figures step_min_mv] 199.92 1e-5]}
check "bench reads element 6" {[near [dict get $figures step_6_mv] 199.92 1e-5]}
check "bench finds no pattern error" {[dict get $figures pattern_errors] == 0}
check "bench sees shaping after the return" {[dict get $figures shaped_after_return] > 0}
check "bench follows the stream" {[dict get $figures residual_pct_fs] < 0.02}

# A wrong word, a lost cycle at the return, and bad files
write_bench $data $codes $marks [integrate $codes [levels_of $steps] [expr {2.0 / 3}]] 30
set figures [run_post post_test_mode.tcl]
check "bench counts one wrong element word" {[dict get $figures pattern_errors] == 1}
set return [lindex [elements::windows $marks] end end]
write_bench $data $codes $marks [integrate $codes [levels_of $steps] [expr {2.0 / 3}] $return]
set figures [run_post post_test_mode.tcl]
check "bench sees a lost cycle at the return" {[dict get $figures residual_pct_fs] > 1}
write_bench $data $codes $marks [integrate $codes [levels_of $steps] [expr {2.0 / 3}]] {} 1
check "garbled bench data fails" {[catch {run_post post_test_mode.tcl}] == 1}
file delete $data
check "missing bench data fails" {[catch {run_post post_test_mode.tcl}] == 1}

# Drawn capacitances, each unit 0.5 pF off by a known share
puts "tester post script"
set sigma [elements::weight_sigma]
check "one element's sigma is 0.0197 %" {[near $sigma 1.967e-4 0.002e-4]}
set unit 0.4995e-12
set units {}
set damping {p {} n {}}
for {set k 0} {$k < 8} {incr k} {
    dict set units $k p [expr {$unit * (1 + 3e-4 * sin($k))}]
    dict set units $k n [expr {$unit * (1 + 3e-4 * cos(2 * $k))}]
    dict lappend damping p [expr {$unit * (1 + 2e-4 * cos($k))}]
    dict lappend damping n [expr {$unit * (1 - 2e-4 * sin($k))}]
}
set drawn [elements::drawn_weights $units $damping]

# Write the log and netlist of an extracted array
proc write_run {units damping} {
    global work
    set channel [open [file join $work cells.spice] w]
    puts $channel ".subckt dac_array a b"
    set number 2
    set shown {}
    for {set k 7} {$k >= 0} {incr k -1} {
        foreach side {p n} {
            if {![dict exists $units $k $side]} {
                continue
            }
            puts $channel "X$number xunit${k}_top_$side xunit${k}_bot_$side sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66"
            lappend shown "c.xcore.xarray.x$number.c1" [dict get $units $k $side]
            incr number 3
        }
        puts $channel "X$number vrefn vrefn sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66"
        lappend shown "c.xcore.xarray.x$number.c1" 0.5e-12
        incr number
    }
    puts $channel ".ends dac_array"
    close $channel
    set channel [open [file join $work run.log] w]
    puts $channel "No. of Data Rows : 1000"
    set names [dict keys $shown]
    for {set k 0} {$k < [llength $names]} {incr k 3} {
        set block [lrange $names $k [expr {$k + 2}]]
        puts $channel " Capacitor: Fixed capacitor"
        puts $channel "     device  [join $block {  }]"
        puts $channel "      model  [join [lmap name $block {string cat C}] {  }]"
        puts $channel "capacitance  [join [lmap name $block {format %.10e [dict get $shown $name]}] {  }]"
        puts $channel ""
    }
    foreach side {p n} {
        for {set k 0} {$k < 8} {incr k} {
            puts $channel [format "@c.xcore.xintegrator.xdamping.xcap_%s%d.c1\[capacitance\] = %.10e" \
                $side $k [lindex [dict get $damping $side] $k]]
        }
    }
    close $channel
}
write_run $units $damping

# Steps that follow the drawn weights, element 5 raised by 2 sigma
lassign [elements::read_plan [file join $here cases tester_codes.txt]] tester_codes tester_marks
set tester_steps {}
for {set k 0} {$k < 8} {incr k} {
    set weight [lindex $drawn $k]
    if {$k == 5} {
        set weight [expr {$weight + 2 * $sigma}]
    }
    lappend tester_steps [expr {0.199 * $weight}]
}
set data [file join $work tester.dat]
write_bench $data $tester_codes $tester_marks [integrate $tester_codes [levels_of $tester_steps] 0.6667]
set figures [run_post post_tester.tcl]
check "tester reads element 5 at +1.75 sigma after the mean" {[near [dict get $figures sigma_5] 1.75 0.01]}
check "tester reads element 0 at -0.25 sigma" {[near [dict get $figures sigma_0] -0.25 0.01]}
check "tester reads the drawn weight of element 3" {[near [dict get $figures drawn_3] [lindex $drawn 3] 2e-7]}
check "tester worst is element 5" {[near [dict get $figures worst_sigma] 1.75 0.01]}
check "tester short hold agrees on exact data" {[dict get $figures short_hold_error_uv] < 0.01}

# Bad logs
set channel [open [file join $work run.log] a]
puts $channel "     device  c.a  c.b"
puts $channel "capacitance  1e-12  nan"
close $channel
check "garbled capacitance fails" {[catch {run_post post_tester.tcl}] == 1}
write_run [dict remove $units 4] $damping
check "a missing unit fails" {[catch {run_post post_tester.tcl}] == 1}
set channel [open [file join $work long.spice] w]
puts $channel ".subckt dac_array a b\nX100 xunit0_top_p xunit0_bot_p sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66\n.ends dac_array"
close $channel
catch {elements::unit_capacitances [file join $work long.spice] [dict create c.xcore.xarray.x100.c1 1e-12]} message
check "a unit name that show would cut fails" {[string match "*21 characters*" $message]}
file delete [file join $work run.log]
check "missing log fails" {[catch {run_post post_tester.tcl}] == 1}

# Two samples whose recovered weights share a bow of 50 ppm on element 7
set first {}
set second {}
for {set k 0} {$k < 8} {incr k} {
    set bow [expr {$k == 7 ? 5e-5 : 0.0}]
    set one [expr {1 + 2e-4 * sin($k)}]
    set two [expr {1 - 2e-4 * cos($k)}]
    lappend first [list $k 0.2 [expr {$one + $bow + ($k == 3 ? $sigma : 0)}] $one 0]
    lappend second [list $k 0.2 [expr {$two + $bow}] $two 0]
}
set differences [elements::sample_difference $first $second]
check "the shared bow cancels between samples" {[near [lindex $differences 7 2] 0.0 1e-6]}
check "one sigma on element 3 reads 0.707 sigma of a difference" {[near [lindex $differences 3 2] 0.7071 0.0001]}
set differences [elements::sample_difference $second $first]
check "swapped samples read -0.707 sigma on element 3" {[near [lindex $differences 3 2] -0.7071 0.0001]}
check "a sample of seven elements fails" {[fails {elements::sample_difference [lrange $first 0 6] $second}]}

file delete -force $work
finish test_mode
