# Encoder testbench against planted RTL bugs

source [file join [file dirname [info script]] harness.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set sources {rtl/synchroniser.sv rtl/dither_lfsr.sv rtl/switching_block.sv rtl/encoder.sv}
set patches [lsort [glob -nocomplain -directory [file join $root tests mutants] *.patch]]
if {[llength $patches] == 0} {
    puts stderr "encoder_mutants: no patch in tests/mutants"
    exit 1
}

foreach patch $patches {
    set name [file rootname [file tail $patch]]

    # Read the check that must catch it
    set handle [open $patch]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Caught by: (.+)$} $text -> expected]} {
        puts stderr "encoder_mutants: $name names no check after 'Caught by:'"
        exit 1
    }

    # Patch a copy of the RTL and the testbench
    set copy [file join $root build mutants $name]
    file delete -force $copy
    file mkdir [file join $copy rtl] [file join $copy tests]
    foreach source $sources {
        file copy [file join $root $source] [file join $copy $source]
    }
    file copy [file join $root tests encoder_tb.sv] [file join $copy tests encoder_tb.sv]
    if {[catch {exec patch -s -p1 -d $copy -i $patch} message]} {
        puts stderr "encoder_mutants: $name does not apply: $message"
        exit 1
    }

    # Build and run the testbench on the copy
    puts "mutant $name"
    set binary [file join $copy encoder_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -s encoder_tb -o $binary \
                    {*}[lmap source [concat $sources tests/encoder_tb.sv] {file join $copy $source}]} message]} {
        puts stderr "encoder_mutants: $name does not compile: $message"
        exit 1
    }
    set status [catch {exec vvp -n $binary +stream=[file join $root build streams long.txt]} output]
    set caught [expr {$status != 0 && [string first "FAIL $expected" $output] >= 0}]
    check "$name fails '$expected'" {$caught}
}

finish encoder_mutants
