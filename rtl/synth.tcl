# Encoder synthesis to sky130_fd_sc_hd

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set kit /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice
set build $root/build/encoder
set ports {clk rst_n test_therm code0 code1 code2 code3 d0 d1 d2 d3 d4 d5 d6 d7 overrange vdd vss}

set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)]} {
    set ::env(TERM) dumb
}
file mkdir $build

# Read and synthesise
read_liberty -lib $liberty
foreach name {synchroniser dither_lfsr switching_block encoder} {
    read_verilog -sv $root/rtl/$name.sv
}
hierarchy -check -top encoder
synth -top encoder -flatten

# Map to the cells that the stock flow allows
set avoid {-dont_use *probe* -dont_use *lpflow*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean

# Tie constants and buffer port feed-throughs
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
tee -o $build/synth_stat.txt stat -liberty $liberty
write_verilog -noattr $build/encoder_cells.v
write_json $build/encoder_cells.json

# Port order of every kit cell, from its .subckt line
proc kit_ports {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set ports [dict create]
    set current {}
    foreach line $lines {
        if {[string match "+*" $line] && $current ne {}} {
            dict lappend ports $current {*}[string range $line 1 end]
            continue
        }
        set current {}
        if {[string match -nocase ".subckt *" $line]} {
            set current [lindex $line 1]
            dict set ports $current [lrange $line 2 end]
        }
    }
    return $ports
}

# Net names: ports first, then public wires, then numbered
proc spice_name {name} {
    return [string trim [regsub -all {[^A-Za-z0-9_]+} $name _] _]
}

proc net_names {module takenVar} {
    upvar $takenVar taken
    set names [dict create]
    set taken [dict create]
    set found {vdd vss}
    dict for {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            set name [expr {[llength $bits] > 1 ? "$port$index" : $port}]
            if {[dict exists $names $bit]} {
                error "ports [dict get $names $bit] and $name share one net"
            }
            dict set names $bit $name
            dict set taken $name 1
            lappend found $name
            incr index
        }
    }
    if {[lsort $found] ne [lsort $::ports]} {
        error "the design has ports {$found}, not {$::ports}"
    }
    dict for {wire info} [dict get $module netnames] {
        if {[dict get $info hide_name]} {
            continue
        }
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            set name [spice_name $wire]
            if {[llength $bits] > 1} {
                append name $index
            }
            incr index
            if {![string is integer -strict $bit] || [dict exists $names $bit]
                    || [dict exists $taken $name]} {
                continue
            }
            dict set names $bit $name
            dict set taken $name 1
        }
    }
    return $names
}

# Write the kit-cell netlist
package require json
set channel [open $build/encoder_cells.json r]
set design [json::json2dict [read $channel]]
close $channel
set module [dict get $design modules encoder]
set names [net_names $module taken]
set order [kit_ports $kit_spice]
set supply {VGND vss VNB vss VPB vdd VPWR vdd}

set lines {}
set count 0
dict for {cell info} [dict get $module cells] {
    set type [dict get $info type]
    if {![dict exists $order $type]} {
        error "$type is not in $kit_spice"
    }
    set connections [dict get $info connections]
    incr count
    set nodes {}
    foreach pin [dict get $order $type] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $connections $pin]} {
            set bit [lindex [dict get $connections $pin] 0]
            if {![string is integer -strict $bit]} {
                error "constant '$bit' left on $type pin $pin"
            }
            if {![dict exists $names $bit]} {
                if {[dict exists $taken n$bit]} {
                    error "net name n$bit is taken by a wire"
                }
                dict set names $bit n$bit
            }
            lappend nodes [dict get $names $bit]
        } else {
            lappend nodes unconnected_${count}_[string tolower $pin]
        }
    }
    lappend lines "x$count $nodes $type"
}

set channel [open $build/encoder_cells.spice w]
puts $channel "* Encoder, kit-cell view"
puts $channel "* Written by rtl/synth.tcl from the RTL, sky130_fd_sc_hd at tt, $count cells"
puts $channel ""
puts $channel ".subckt encoder_cells $ports"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends encoder_cells"
close $channel
puts "encoder: $count cells written to $build/encoder_cells.spice"
