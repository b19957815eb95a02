# Wall time of every bench run of a sign-off

# Each run folder holds the deck that signoff wrote first and the log that
# ngspice wrote last, so their times bound the run. With one thread a run and
# no more runs than cores, this is close to the run's CPU time.
proc run_times {root} {
    set runs {}
    foreach log [lsort [glob -nocomplain -directory $root -type f */spec/*/*/run.log */spec/*/*/*/run.log]] {
        set folder [file dirname $log]
        set deck [file join $folder run.sp]
        if {![file exists $deck]} {
            error "run folder $folder has no run.sp"
        }
        set parts [file split [string range $folder [string length $root]+1 end]]
        set config [lindex $parts 0]
        set bench [lindex $parts 2]
        set corner [join [lrange $parts 3 end] /]
        lappend runs [list $config $bench $corner [expr {[file mtime $log] - [file mtime $deck]}]]
    }
    return $runs
}

# Sum the runs of each configuration, bench and corner
proc run_summary {runs} {
    set table [dict create]
    foreach run $runs {
        lassign $run config bench corner seconds
        set corner [lindex [split $corner /] 0]
        regsub {_sample_[0-9]+$} $corner {} corner
        set key [list $config $bench $corner]
        if {![dict exists $table $key]} {
            dict set table $key [list 0 0 0]
        }
        lassign [dict get $table $key] count total longest
        dict set table $key [list [incr count] [expr {$total + $seconds}] [expr {max($longest, $seconds)}]]
    }
    return $table
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
        puts stderr "usage: tclsh scripts/run_times.tcl build/signoff"
        exit 1
    }
    set runs [run_times [file normalize [lindex $argv 0]]]
    if {[llength $runs] == 0} {
        puts stderr "run_times: no bench run found under [lindex $argv 0]"
        exit 1
    }
    puts [format "%-12s %-14s %-26s %5s %8s %8s" configuration bench corner runs "total s" "longest"]
    dict for {key value} [run_summary $runs] {
        lassign $key config bench corner
        lassign $value count total longest
        puts [format "%-12s %-14s %-26s %5d %8d %8d" $config $bench $corner $count $total $longest]
    }
}
