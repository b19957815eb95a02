# Boot switch check tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts check_boot_switch.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

# Known logs
set result [check_ron [read_figures [file join $cases boot_switch_met.log]] 1000.0]
check "met log passes on its 1.3 V figure" {[lindex $result 0] eq "ron_1v3" && [lindex $result 2]}
set result [check_ron [read_figures [file join $cases boot_switch_high_first.log]] 1000.0]
check "high first figure fails" {[lindex $result 0] eq "ron_0v5" && ![lindex $result 2]}
set result [check_ron [read_figures [file join $cases boot_switch_high_last.log]] 1000.0]
check "high last figure fails" {[lindex $result 0] eq "ron_1v3" && ![lindex $result 2]}

# Broken logs
check "missing figure fails" {[catch {check_ron [read_figures [file join $cases boot_switch_missing.log]] 1000.0}]}
check "garbled figure fails" {[catch {read_figures [file join $cases boot_switch_garbled.log]}]}
check "missing log fails" {[catch {read_figures [file join $cases no_such.log]}]}

finish check_boot_switch
