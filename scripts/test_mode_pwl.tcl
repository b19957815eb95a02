# Test-mode code sources
#
# Usage: tclsh scripts/test_mode_pwl.tcl PLAN OUTPUT
# PLAN holds one code a line, with "therm" after each code that must be
# thermometer coded. test_therm is driven high two cycles before each
# marked run, because it passes a two-stage synchroniser, and low two cycles
# before the run ends.

set here [file dirname [info script]]
source [file join $here codes_pwl.tcl]
source [file join $here elements.tcl]

proc therm_points {edges period edge} {
    set points [list 0 0]
    foreach {rise fall} $edges {
        foreach {cycle from to} [list $rise 0 "{vdd}" $fall "{vdd}" 0] {
            set start [expr {$cycle * $period}]
            lappend points [format %.3fn $start] $from [format %.3fn [expr {$start + $edge}]] $to
        }
    }
    return $points
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/test_mode_pwl.tcl PLAN OUTPUT"
    exit 2
}
lassign $argv input output
set period 325.5208
set edge 1.0

if {[catch {
    lassign [elements::read_plan $input] codes marks
    set edges [elements::therm_edges $marks]
    file mkdir [file dirname $output]
    write_sources $codes $output $period $edge $input

    # Append the test pin
    set channel [open $output a]
    puts $channel "* test_therm, [expr {[llength $edges] / 2}] thermometer window(s)"
    write_pwl $channel vtest "test_drive 0" [therm_points $edges $period $edge]
    close $channel
} message]} {
    file delete $output
    puts stderr "test_mode_pwl: $message"
    exit 1
}
puts "test_mode_pwl: [llength $codes] codes from $input written to $output, test_therm at cycles $edges"
