# Run time table tests

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts run_times.tcl]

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

set start 1700000000
make_run [file join $work ardivo spec levels tt] $start 150
make_run [file join $work ardivo spec levels ff_hot] $start 120
make_run [file join $work ardivo spec supply tt_sample_1] $start 110
make_run [file join $work ardivo spec supply tt_sample_2] $start 130

set runs [run_times [file normalize $work]]
check "four runs are found" {[llength $runs] == 4}
set summary [run_summary $runs]
check "levels at tt took 150 s" {[dict get $summary {ardivo levels tt}] eq {1 150 150}}
check "levels at ff_hot took 120 s" {[dict get $summary {ardivo levels ff_hot}] eq {1 120 120}}
check "two supply samples add to 240 s, the longer 130 s" {[dict get $summary {ardivo supply tt}] eq {2 240 130}}

# A run folder without its deck fails
file delete [file join $work ardivo spec levels tt run.sp]
check "a run without its deck fails" {[fails {run_times [file normalize $work]}]}

finish run_times
