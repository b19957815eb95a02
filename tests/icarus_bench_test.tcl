# Icarus runner tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts icarus_bench.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Known figures
puts "icarus_bench_test: figures from logs"
check "3 failed checks read as 3" {[icarus::figure [case_text bench_three.log] failures] == 3}
check "no failed check reads as 0" {[icarus::figure [case_text bench_zero.log] failures] == 0}
check "5 unknown bits read as 5" {[icarus::figure [case_text reset_five.log] unknown_outputs] == 5}
set views [list [case_text reset_two.log] [case_text reset_five.log]]
check "2 and 5 unknown bits add to 7" {[icarus::total $views unknown_outputs] == 7}
check "5 and 2 unknown bits add to 7" {[icarus::total [lreverse $views] unknown_outputs] == 7}

# Missing and garbled figures
puts "icarus_bench_test: broken logs"
check "missing figure fails" {[fails {icarus::figure [case_text bench_missing.log] failures}]}
check "fractional count fails" {[fails {icarus::figure [case_text bench_fraction.log] failures}]}
check "negative count fails" {[fails {icarus::figure [case_text bench_negative.log] failures}]}
check "figure printed twice fails" {[fails {icarus::figure [case_text bench_twice.log] failures}]}
check "other figure's name fails" {[fails {icarus::figure [case_text reset_five.log] failures}]}
set views [list [case_text reset_two.log] [case_text bench_zero.log]]
check "view without its figure fails" {[fails {icarus::total $views unknown_outputs}]}
check "view without its figure fails, other order" {[fails {icarus::total [lreverse $views] unknown_outputs}]}

# Real runs of small testbenches
puts "icarus_bench_test: Icarus runs"
set work [file join $here .. build tests icarus_bench_test]
set output [icarus::run $work figure_tb [list [file join $cases figure_tb.sv]] -Wall]
check "testbench printing 2 failures reads as 2" {[icarus::figure $output failures] == 2}
check "testbench stopped by \$fatal fails" {[fails {icarus::run $work fatal_tb [list [file join $cases fatal_tb.sv]] -Wall}]}
check "testbench that does not compile fails" {[fails {icarus::run $work garbled_tb [list [file join $cases garbled_tb.sv]] -Wall}]}
check "missing testbench fails" {[fails {icarus::run $work figure_tb [list [file join $cases no_such_tb.sv]] -Wall}]}
check "unknown bench fails" {[fails {icarus::bench stream $work}]}

finish icarus_bench_test
