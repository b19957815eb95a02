# Noise post-processing tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts post_noise.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

# Known answers, the noisier phase in either place
puts "noise_test: known logs"
set worst [noise::worst_phase [noise::read_figures [file join $cases noise_phi2_worse.log]]]
check "phi2 is the noisier phase" {[dict get $worst phase] eq "phi2"}
check "3 and 4 uV add to 5 uV" {[near [dict get $worst total] 5.0 1e-9]}
check "its thermal part is 3 uV" {[near [dict get $worst thermal] 3.0 1e-9]}
check "its 1/f part is 4 uV" {[near [dict get $worst flicker] 4.0 1e-9]}
set worst [noise::worst_phase [noise::read_figures [file join $cases noise_phi1_worse.log]]]
check "phi1 is the noisier phase" {[dict get $worst phase] eq "phi1"}
check "6 and 8 uV add to 10 uV" {[near [dict get $worst total] 10.0 1e-9]}

# Broken logs
puts "noise_test: broken logs"
check "missing figure fails" {[fails {noise::worst_phase [noise::read_figures [file join $cases noise_missing.log]]}]}
check "garbled figure fails" {[fails {noise::read_figures [file join $cases noise_garbled.log]}]}
check "missing log fails" {[fails {noise::read_figures [file join $cases no_such.log]}]}

finish noise_test
