# Run time of every bench run of a sign-off

# Each run folder of a deck holds the deck that signoff wrote first and the log
# that ngspice wrote last, so their times bound the run. With one thread a run
# and no more runs than cores, this is close to the run's CPU time.
# signoff writes every deck of a bench before the first run starts, so a run
# that waited for a core is timed from its log's creation where the file
# system keeps one.
# A command bench leaves command.log instead, whose last line of the form
# "NAME: total N s CPU" gives the command's own CPU and that of its tools.
proc run_times {root} {
    set runs {}
    set logs [glob -nocomplain -directory $root -type f */spec/*/*/run.log */spec/*/*/*/run.log \
        */spec/*/*/command.log */spec/*/*/*/command.log]
    foreach log [lsort $logs] {
        set folder [file dirname $log]
        set parts [file split [string range $folder [string length $root]+1 end]]
        set config [lindex $parts 0]
        set bench [lindex $parts 2]
        set corner [join [lrange $parts 3 end] /]
        if {[file tail $log] eq "command.log"} {
            lappend runs [list $config $bench $corner [command_seconds $log] cpu]
            continue
        }
        set deck [file join $folder run.sp]
        if {![file exists $deck]} {
            error "run folder $folder has no run.sp"
        }
        set start [run_start [file mtime $deck] [file mtime $log] [created $log]]
        lappend runs [list $config $bench $corner [expr {[file mtime $log] - $start}] wall]
    }
    return $runs
}

# Creation time of a file in seconds, or {} where the file system keeps none
proc created {path} {
    if {[catch {exec stat -c %W $path} birth] || ![string is digit -strict $birth] || $birth == 0} {
        return {}
    }
    return $birth
}

# Start of a run: its log's creation when that lies between the deck and the
# log's last write, otherwise the deck's time
proc run_start {deck_time log_time log_created} {
    if {$log_created ne {} && $log_created >= $deck_time && $log_created <= $log_time} {
        return $log_created
    }
    return $deck_time
}

# CPU seconds from a command's last timing line, or {} when it printed none
proc command_seconds {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set seconds {}
    foreach line [split $text \n] {
        if {![regexp {^\s*[A-Za-z_]\w*: total (.*) s CPU\s*$} $line -> value]} {
            continue
        }
        if {![string is double -strict $value] || $value < 0} {
            error "$path has a garbled timing line: $line"
        }
        set seconds $value
    }
    return $seconds
}

# Sum the runs of each configuration, bench and corner
# A command run without a timing line is counted as unmeasured, never as zero.
proc run_summary {runs} {
    set table [dict create]
    foreach run $runs {
        lassign $run config bench corner seconds source
        set corner [lindex [split $corner /] 0]
        regsub {_sample_[0-9]+$} $corner {} corner
        set key [list $config $bench $corner]
        if {![dict exists $table $key]} {
            dict set table $key [list 0 0 0 0 $source]
        }
        lassign [dict get $table $key] count total longest unmeasured
        if {$seconds eq {}} {
            incr unmeasured
        } else {
            incr count
            set total [expr {$total + $seconds}]
            set longest [expr {max($longest, $seconds)}]
        }
        dict set table $key [list $count $total $longest $unmeasured $source]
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
    puts [format "%-12s %-14s %-26s %5s %8s %8s  %s" configuration bench corner runs "total s" "longest" "measured as"]
    set unmeasured_runs 0
    dict for {key value} [run_summary $runs] {
        lassign $key config bench corner
        lassign $value count total longest unmeasured source
        set measure [expr {$source eq "cpu" ? "CPU from the command's log" : "wall time of the deck"}]
        if {$count > 0} {
            puts [format "%-12s %-14s %-26s %5d %8.0f %8.0f  %s" $config $bench $corner $count $total $longest $measure]
        }
        if {$unmeasured > 0} {
            puts [format "%-12s %-14s %-26s %5d %8s %8s  %s" $config $bench $corner $unmeasured unmeasured unmeasured \
                "no timing line in the command's log"]
            incr unmeasured_runs $unmeasured
        }
    }
    if {$unmeasured_runs > 0} {
        puts "run_times: $unmeasured_runs command runs printed no timing line and are unmeasured"
    }
}
