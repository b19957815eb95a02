# Noise post-processing tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts post_noise.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

proc figures {phi1 phi2 flicker1 flicker2} {
    dict create thermal_uv_phi1 $phi1 thermal_uv_phi2 $phi2 flicker_uv_phi1 $flicker1 flicker_uv_phi2 $flicker2
}

# Each part alone at the drawn values, beta 0.75 and p 2/3
puts "noise_test: each part alone"
set line [noise::ota_line [figures 4 0 0 0]]
check "4 uV of phi1 noise is read as 4 uV" {[near [dict get $line total] 4.0 1e-9]}
set line [noise::ota_line [figures 0 4 0 0]]
check "4 uV of phi2 noise is carried as 3 uV" {[near [dict get $line total] 3.0 1e-9]}
check "the phi2 weight is 0.75" {[near [dict get $line carried] 0.75 1e-12]}
set line [noise::ota_line [figures 0 0 0 4]]
check "4 uV of phi2 1/f is 3 uV at the input and 6 uV through the loop" {[near [dict get $line total] 6.0 1e-9]}
set line [noise::ota_line [figures 0 0 4 0]]
check "4 uV of phi1 1/f is 4 uV at the input and 8 uV through the loop" {[near [dict get $line total] 8.0 1e-9]}
set line [noise::ota_line [figures 0 0 2 4]]
check "the larger input estimate is taken, phi2 first" {[near [dict get $line flicker] 6.0 1e-9]}
set line [noise::ota_line [figures 0 0 4 2]]
check "the larger input estimate is taken, phi1 first" {[near [dict get $line flicker] 8.0 1e-9]}

# Other capacitances, CS 8 pF, CF 4 pF, CD 4 pF
puts "noise_test: other capacitances"
set line [noise::ota_line [figures 0 8 0 0] 8e-12 4e-12 4e-12]
check "beta 0.5 and p 0.5 carry phi2 noise at 1" {[near [dict get $line phi2] 8.0 1e-9]}
set line [noise::ota_line [figures 0 0 0 4] 8e-12 4e-12 4e-12]
check "the loop passes 1/f with 3 at CS twice CD" {[near [dict get $line flicker] 6.0 1e-9]}

# A known log, then with the phases swapped
puts "noise_test: known logs"
set line [noise::ota_line [noise::read_figures [file join $cases noise_parts.log]]]
check "phi1 6 uV, phi2 8 uV carried as 6 uV and 1/f 4 uV as 6 uV add to 10.39 uV" \
    {[near [dict get $line total] [expr {sqrt(108.0)}] 1e-9]}
set swapped [figures 8 6 4 1]
set line [noise::ota_line $swapped]
check "the phases swapped give phi1 8, phi2 4.5 and 1/f 8 uV" \
    {[near [dict get $line total] [expr {sqrt(64 + 20.25 + 64)}] 1e-9]}
check "kT/C of 4 pF CS and CD at 85 C is 11.3 uV" {[near [noise::ktc 4e-12 4e-12 85] 11.3e-6 0.05e-6]}
check "kT/C of 3.6 pF CS and CD at 85 C is 12.0 uV" {[near [noise::ktc 3.6e-12 3.6e-12 85] 12.0e-6 0.05e-6]}
check "the charge noise of 4 pF CS and CD at 27 C is 0.364 fC" {[near [noise::ktc_charge 4e-12 4e-12 27] 0.364e-15 0.001e-15]}

# Broken logs
puts "noise_test: broken logs"
check "missing figure fails" {[fails {noise::ota_line [noise::read_figures [file join $cases noise_missing.log]]}]}
check "garbled figure fails" {[fails {noise::read_figures [file join $cases noise_garbled.log]}]}
check "missing log fails" {[fails {noise::read_figures [file join $cases no_such.log]}]}
check "a negative figure fails" {[fails {noise::ota_line [figures 1 -1 1 1]}]}
check "a capacitance of zero fails" {[fails {noise::ota_line [figures 1 1 1 1] 4e-12 0 4e-12}]}

finish noise_test
