# Run time table tests

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts run_times.tcl]
source [file join [file dirname [info script]] .. scripts cpu_time.tcl]

set cases [file join [file dirname [info script]] cases]
set work [file join [file dirname [info script]] .. build tests run_times]
file delete -force $work

# Lay out a run folder whose deck and log bound a known time
proc make_run {folder start seconds} {
    file mkdir $folder
    foreach {name time} [list run.sp $start run.log [expr {$start + $seconds}]] {
        set channel [open [file join $folder $name] w]
        close $channel
        file mtime [file join $folder $name] $time
    }
}

# Lay out a command bench's run folder from a log in tests/cases
proc make_command_run {folder log} {
    global cases
    file mkdir $folder
    file copy [file join $cases $log] [file join $folder command.log]
}

puts "run_times_test: deck runs"
set start 1700000000
make_run [file join $work ardivo spec levels tt] $start 150
make_run [file join $work ardivo spec levels ff_hot] $start 120
make_run [file join $work ardivo spec supply tt_sample_1] $start 110
make_run [file join $work ardivo spec supply tt_sample_2] $start 130

set runs [run_times [file normalize $work]]
check "four runs are found" {[llength $runs] == 4}
set summary [run_summary $runs]
check "levels at tt took 150 s" {[dict get $summary {ardivo levels tt}] eq {1 150 150 0 wall}}
check "levels at ff_hot took 120 s" {[dict get $summary {ardivo levels ff_hot}] eq {1 120 120 0 wall}}
check "two supply samples add to 240 s, the longer 130 s" {[dict get $summary {ardivo supply tt}] eq {2 240 130 0 wall}}

puts "run_times_test: queued runs"
check "a run is timed from its log's creation after the deck" {[run_start 1000 1400 1250] == 1250}
check "a log created before its deck falls back to the deck" {[run_start 1000 1400 900] == 1000}
check "a log created after its last write falls back to the deck" {[run_start 1000 1400 1500] == 1000}
check "no creation time falls back to the deck" {[run_start 1000 1400 {}] == 1000}
set queued [file join $work ardivo spec supply ff_hot_sample_2]
file mkdir $queued
set now [clock seconds]
foreach {name time} [list run.sp [expr {$now - 600}] run.log [expr {$now + 200}]] {
    set channel [open [file join $queued $name] w]
    close $channel
    file mtime [file join $queued $name] $time
}
set queued_run [lsearch -inline -index 2 [run_times [file normalize $work]] ff_hot_sample_2]
if {[created [file join $queued run.log]] eq {}} {
    puts "run_times_test: this file system keeps no creation time, so a queued run is timed from its deck"
    check "a queued run is timed from its deck here" {[lindex $queued_run 3] == 800}
} else {
    check "a run queued 600 s is timed from its log's creation" {[lindex $queued_run 3] >= 199 && [lindex $queued_run 3] <= 201}
}
file delete -force $queued

puts "run_times_test: command runs"
make_command_run [file join $work ardivo spec model tt_sample_1] command_timed.log
make_command_run [file join $work ardivo spec model tt_sample_2] command_timed.log
make_command_run [file join $work ardivo spec logic tt] command_untimed.log
check "the last timing line of a command log counts" {[command_seconds [file join $cases command_timed.log]] == 181.25}
check "a command log without a timing line gives no figure" {[command_seconds [file join $cases command_untimed.log]] eq {}}
check "a garbled timing line fails" {[fails {command_seconds [file join $cases command_garbled.log]}]}
check "a missing command log fails" {[fails {command_seconds [file join $cases no_such.log]}]}
set summary [run_summary [run_times [file normalize $work]]]
check "two model samples add to 362.5 s of CPU" {[dict get $summary {ardivo model tt}] eq {2 362.5 181.25 0 cpu}}
check "the untimed logic run is unmeasured, not zero" {[dict get $summary {ardivo logic tt}] eq {0 0 0 1 cpu}}
check "deck runs keep their times beside command runs" {[dict get $summary {ardivo levels tt}] eq {1 150 150 0 wall}}

puts "run_times_test: CPU of a process"
set channel [open [file join $cases proc_stat.txt]]
set stat_lines [split [string trim [read $channel]] \n]
close $channel
check "own and children's ticks add to 5.25 s at 100 ticks a second" {[cpu_time::from_stat [lindex $stat_lines 0] 100] == 5.25}
check "the same ticks are 2.1 s at 250 ticks a second" {[cpu_time::from_stat [lindex $stat_lines 0] 250] == 2.1}
check "a command name with spaces and parentheses is skipped whole" {[cpu_time::from_stat [lindex $stat_lines 1] 100] == 0.5}
check "a stat line without a command name fails" {[fails {cpu_time::from_stat [lindex $stat_lines 2] 100}]}
check "a word among the tick counts fails" {[fails {cpu_time::from_stat [lindex $stat_lines 3] 100}]}
check "a short stat line fails" {[fails {cpu_time::from_stat [lindex $stat_lines 4] 100}]}
check "a zero tick rate fails" {[fails {cpu_time::from_stat [lindex $stat_lines 0] 0}]}
set before [cpu_time::seconds]
set until [expr {[clock milliseconds] + 300}]
while {[clock milliseconds] < $until} {}
set after [cpu_time::seconds]
check "this process's CPU grows by about 0.3 s while it spins" {$after - $before >= 0.2 && $after - $before <= 0.6}

puts "run_times_test: broken run folders"
file delete [file join $work ardivo spec levels tt run.sp]
check "a run without its deck fails" {[fails {run_times [file normalize $work]}]}

finish run_times
