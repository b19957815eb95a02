# Icarus benches of the encoder

source [file join [file dirname [info script]] cpu_time.tcl]

namespace eval icarus {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl {rtl/synchroniser.sv rtl/dither_lfsr.sv rtl/switching_block.sv rtl/encoder.sv}
}

# Read the one whole-number figure that a run prints
proc icarus::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            if {![string is digit -strict $value]} {
                error "$name is '$value', not a count"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "the run prints $name [llength $values] times, not once"
    }
    return [scan [lindex $values 0] %d]
}

# Add one figure over several runs
proc icarus::total {outputs name} {
    set sum 0
    foreach text $outputs {
        incr sum [figure $text $name]
    }
    return $sum
}

# Compile and run one testbench, and return what it printed
proc icarus::run {directory top sources flags} {
    file mkdir $directory
    set binary [file join $directory $top.vvp]
    if {[catch {exec iverilog -g2012 {*}$flags -s $top -o $binary {*}$sources 2>@1} message]} {
        error "$top does not compile: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        error "$top stopped: $output"
    }
    return $output
}

# Pass on a run's log without its figure lines
proc icarus::relay {text} {
    foreach line [split $text \n] {
        if {![regexp {^\s*[A-Za-z_]\w*\s*=} $line]} {
            puts $line
        }
    }
}

# Run one named bench from the project's root
proc icarus::bench {name directory} {
    variable root
    variable rtl
    set sources [lmap source $rtl {file join $root $source}]
    switch -- $name {
        logic {
            set output [run $directory logic_tb [concat $sources [file join $root tests logic_tb.sv]] -Wall]
            relay $output
            return [list failures [figure $output failures]]
        }
        reset {
            # Kit-cell view with the kit's functional models and unit delays
            if {![info exists ::env(PDK_ROOT)]} {
                error "PDK_ROOT is not set"
            }
            set kit_verilog [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
            set netlist [file join $root build encoder encoder_cells.v]
            if {![file exists $netlist]} {
                error "no kit-cell netlist $netlist"
            }
            set cells [list [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v] $netlist]
            set bench [file join $root tests reset_tb.sv]
            set outputs {}
            foreach view {rtl cells} {
                if {$view eq "rtl"} {
                    set output [run [file join $directory rtl] reset_tb [concat $sources $bench] -Wall]
                } else {
                    set output [run [file join $directory cells] reset_tb [concat $cells $bench] \
                        {-DFUNCTIONAL -DUNIT_DELAY=#1}]
                }
                relay $output
                puts "reset: $view view, [figure $output unknown_outputs] unknown output bits"
                lappend outputs $output
            }
            return [list unknown_outputs [total $outputs unknown_outputs]]
        }
        default {
            error "no bench '$name', only logic and reset"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/icarus_bench.tcl logic|reset"
        exit 2
    }
    set name [lindex $argv 0]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $icarus::root build tests $name]
    }
    if {[catch {icarus::bench $name $directory} result]} {
        puts stderr "icarus_bench: $result"
        cpu_time::report $name
        exit 1
    }
    cpu_time::report $name
    lassign $result figure value
    puts "$figure = $value"
}
