# Encoder bit generator tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set program [file join $root build encoder encoder_pwl.vvp]
set output [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] encoder_pwl_test_[pid].spice]
source [file join $here harness.tcl]

proc generate {codes args} {
    global program output
    exec vvp -n $program +codes=$codes +out=$output {*}$args
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    return $text
}

# Reset holds code 4 until the eighth rising edge, then code 0 reaches d
# 110 ps after the edge's crossing at 8.5 periods plus 0.5 ns
puts "encoder_pwl_test: levels codes"
set text [generate [file join $here cases levels_codes.txt]]
check "bit 0 starts high in reset" {[string match "*vbit0 d0 0 pwl(0 {vdd}\n+ 2767.537n {vdd} 2767.637n 0*" $text]}
check "bit 7 starts low in reset" {[string match "*vbit7 d7 0 pwl(0 0\n*" $text]}
check "every bit has a source" {[regexp -all {\nvbit[0-7] d[0-7] 0 pwl} $text] == 8}

# Stretched clock: code 8 of cycle 21 is the last change
puts "encoder_pwl_test: settle codes, clock stopped high in cycle 22"
set text [generate [file join $here cases settle_codes.txt] +stretch=22]
check "code 8 reaches d at edge 21, 0.61 ns after 21.5 periods" {[string match "*vbit7 d7 0 pwl(0 0\n+ 6999.307n 0 6999.507n {vdd})*" $text]}

# Refuse a garbled code file
puts "encoder_pwl_test: bad input"
check "garbled codes fail" {[catch {exec vvp -n $program +codes=[file join $here cases codes_garbled.txt] +out=$output}] == 1}
check "garbled codes write nothing" {![file exists $output]}
check "a missing code file fails" {[catch {exec vvp -n $program +codes=[file join $here cases no_such_codes.txt] +out=$output}] == 1}

finish encoder_pwl
