# CPU time of a process and its children

namespace eval cpu_time {
    variable ticks {}
}

# Seconds of user and system time in a /proc stat line, own and waited-for children
# The command name in parentheses may hold spaces, so fields are counted after its last ")".
proc cpu_time::from_stat {line ticks} {
    set close [string last ")" $line]
    if {$close < 0} {
        error "no command name in the stat line"
    }
    set fields [regexp -all -inline {\S+} [string range $line [expr {$close + 1}] end]]
    if {[llength $fields] < 15} {
        error "the stat line has [llength $fields] fields after the command name, not at least 15"
    }
    set total 0
    foreach value [lrange $fields 11 14] {
        if {![string is digit -strict $value]} {
            error "the stat line has '$value' where a tick count belongs"
        }
        incr total $value
    }
    if {![string is digit -strict $ticks] || $ticks == 0} {
        error "'$ticks' is not a clock tick rate"
    }
    return [expr {double($total) / $ticks}]
}

# CPU seconds of this process and every child it has waited for
proc cpu_time::seconds {} {
    variable ticks
    if {$ticks eq {}} {
        set ticks [string trim [exec getconf CLK_TCK]]
    }
    set channel [open /proc/self/stat]
    set line [read $channel]
    close $channel
    return [from_stat $line $ticks]
}

# Progress line that closes a command bench
proc cpu_time::report {name} {
    puts [format "%s: total %.1f s CPU" $name [seconds]]
}
