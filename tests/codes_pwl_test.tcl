# Code source generator tests

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts codes_pwl.tcl]
set output [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] codes_pwl_test_[pid].spice]

set passed 0
set failed 0
proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

# Generate sources for a short known stream
exec tclsh $script [file join $here cases codes_short.txt] $output 100 2
set channel [open $output r]
set text [read $channel]
close $channel
file delete $output

check "bit 0 rises at the fourth code" {[string match "*vcode0 code0_drive 0 pwl(0 0 300.000n 0 302.000n {vdd})*" $text]}
check "bit 3 rises at the third code" {[string match "*vcode3 code3_drive 0 pwl(0 0 200.000n 0 202.000n {vdd})*" $text]}
check "bit 2 starts high and falls at the second code" {[string match "*vcode2 code2_drive 0 pwl(0 {vdd} 100.000n {vdd} 102.000n 0 300.000n 0 302.000n {vdd})*" $text]}

# Stretch the transfer phase of cycle 2
exec tclsh $script [file join $here cases codes_short.txt] $output 100 1 2
set channel [open $output r]
set text [read $channel]
close $channel
file delete $output
check "stretched clock rises at 250 ns and stays high" {[string match "*250.000n 0 251.000n {vdd})*" $text]}
check "clock falls at the end of cycle 1" {[string match "*200.000n {vdd} 201.000n 0*" $text]}

# Refuse a garbled stream
check "garbled stream fails" {[catch {exec tclsh $script [file join $here cases codes_garbled.txt] $output}] == 1}
check "garbled stream writes nothing" {![file exists $output]}

puts "codes_pwl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
