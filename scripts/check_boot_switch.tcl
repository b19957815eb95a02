# Boot switch on-resistance against its budget
#
# Usage: tclsh scripts/check_boot_switch.tcl RUN_LOG
# Reads the ron_0v5, ron_0v9 and ron_1v3 figures that benches/boot_switch.sp
# prints and fails unless each lies between 0 and 1 kOhm.

proc read_figures {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path gives $name as '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc check_ron {figures limit} {
    set worst {}
    foreach name {ron_0v5 ron_0v9 ron_1v3} {
        if {![dict exists $figures $name]} {
            error "the run log has no $name"
        }
        set value [dict get $figures $name]
        if {$value <= 0} {
            error "$name is $value, not a resistance"
        }
        if {$worst eq {} || $value > [dict get $figures $worst]} {
            set worst $name
        }
    }
    return [list $worst [dict get $figures $worst] [expr {[dict get $figures $worst] <= $limit}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/check_boot_switch.tcl RUN_LOG"
        exit 2
    }
    if {[catch {check_ron [read_figures [lindex $argv 0]] 1000.0} result]} {
        puts stderr "check_boot_switch: $result"
        exit 1
    }
    lassign $result name value met
    puts [format "check_boot_switch: worst %s = %.1f Ohm against 1000 Ohm, %s" \
        $name $value [expr {$met ? "met" : "MISSED"}]]
    exit [expr {!$met}]
}
