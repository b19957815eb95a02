# Deck copy tests

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts deck_copy.tcl]

proc read_text {path} {
    set channel [open [file join [file dirname [info script]] .. $path]]
    set text [read $channel]
    close $channel
    return $text
}

set cell {
.subckt pair inp inn outp outn vdd vss
xamp inn inp outp outn vdd vss amp
cfeed inp outp 1p $ feedback
rload outn vss
+ 10k
.ends pair
}
set deck {
* pair opened at the amplifier's positive output
xamp inn inp cut outn vdd 0 amp
cfeed inp outp 1p
rload outn 0 10k
vinject outp cut dc 0
}
set renames [dict create xamp [dict create outp cut]]

puts "deck_copy_test: a small subcircuit and its copy"

# Check a matching copy
check "a matching copy has no difference" {[deck_copy::compare $cell pair vss $deck $renames] eq {}}

# Check the rename applies to one element alone
set moved [string map {"cfeed inp outp" "cfeed inp cut"} $deck]
check "a rename does not spread to other elements" {[llength [deck_copy::compare $cell pair vss $moved $renames]] == 1}

# Check a changed value and a missing element
set resized [string map {"1p" "2p"} $deck]
check "a changed value is a difference" {[llength [deck_copy::compare $cell pair vss $resized $renames]] == 1}
set dropped [string map {"rload outn 0 10k" ""} $deck]
check "a missing element is a difference" {[string match "rload is missing*" [lindex [deck_copy::compare $cell pair vss $dropped $renames] 0]]}

# Check the subcircuit itself must be there
check "an unknown subcircuit fails" {[fails {deck_copy::compare $cell nopair vss $deck $renames}]}
check "an unterminated subcircuit fails" {[fails {deck_copy::compare [string map {.ends ""} $cell] pair vss $deck $renames}]}
check "an empty subcircuit fails" {[fails {deck_copy::compare ".subckt pair a b\n.ends\n" pair vss $deck $renames}]}

puts "deck_copy_test: the loop bench"

# Check the loop bench holds the integrator cell opened at the OTA outputs
set loop_renames [dict create xota [dict create outp amp_outp outn amp_outn]]
check "the loop bench copies the integrator cell" \
    {[deck_copy::compare [read_text cells/integrator.spice] integrator vss [read_text benches/loop.sp] $loop_renames] eq {}}

finish deck_copy
