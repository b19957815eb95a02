# Code source generator tests

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts codes_pwl.tcl]
set output [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] codes_pwl_test_[pid].spice]
source [file join $here harness.tcl]

proc generate {codes args} {
    global script output
    exec tclsh $script $codes $output {*}$args
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    return $text
}

# Generate sources for a short known stream
set text [generate [file join $here cases codes_short.txt] 100 2]
check "bit 0 rises at the fourth code" {[string match "*vcode0 code0_drive 0 pwl(0 0 300.000n 0 302.000n {vdd})*" $text]}
check "bit 3 rises at the third code" {[string match "*vcode3 code3_drive 0 pwl(0 0 200.000n 0 202.000n {vdd})*" $text]}
check "bit 2 starts high and falls at the second code" {[string match "*vcode2 code2_drive 0 pwl(0 {vdd} 100.000n {vdd} 102.000n 0 300.000n 0 302.000n {vdd})*" $text]}

# Stretch the transfer phase of cycle 2
set text [generate [file join $here cases codes_short.txt] 100 1 2]
check "stretched clock rises at 250 ns and stays high" {[string match "*250.000n 0 251.000n {vdd})*" $text]}
check "clock falls at the end of cycle 1" {[string match "*200.000n {vdd} 201.000n 0*" $text]}

# Refuse a garbled stream
check "garbled stream fails" {[catch {exec tclsh $script [file join $here cases codes_garbled.txt] $output}] == 1}
check "garbled stream writes nothing" {![file exists $output]}

finish codes_pwl
