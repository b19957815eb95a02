# DAC unit array layout

# Coordinates are in um, rounded to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via stacks, each with its metal pads around the cut
proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a kit device with its origin at x y. The generator puts the lower-left
# corner of the cell's fixed bounding box at the box, so draw it once to read that box.
proc device {kind name x y parameters} {
    set values [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$values
    set bounds [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    delete
    select clear
    set left [expr {$x + [lindex $bounds 0] / 200.0}]
    set bottom [expr {$y + [lindex $bounds 1] / 200.0}]
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$values
}

# Tile pitch and the unit capacitor
set tile_width 20.0
set tile_height 34.0
set unit_size 15.66

# Capacitor placement: met3 of the generated unit spans 8.76 um either side of its centre.
# The top-plate contact is a strip over 10% of the plate, which the generator centres 0.73 um
# left of the plate's centre. Magic counts met4 over the bottom plate as wiring capacitance
# although capm shields it, so a full contact would add 4.5% to every extracted unit.
set cap_x 10.0
set cap_y 25.53
set contact_coverage 10
set contact_right [expr {$cap_x - 0.73 + 0.5 * 15.26 * $contact_coverage / 100.0}]
set cap_top_plate_bottom [expr {$cap_y - 7.63}]

# Switch row
set device_y 13.6
set pfet_x 3.0
set refn_x 6.7
set reset_x 9.7
set transfer_x 12.9
set jog_y 14.4

# Stub x positions, each a met2 line down through the track channel
array set stub {
    vdd 0.9
    vrefp 1.6
    refp_gate 3.0
    refn_gate 6.7
    vrefn 8.2
    p1 9.7
    p2 12.9
    sum 14.8
    vss 15.6
    dummy 5.0
}
set stub_width 0.38
set stub_bottom 0.2

# Track channel: one met1 track a net, 0.6 um pitch from the tile's bottom
set track_pitch 0.6
set track_first 0.5
set track_width 0.3
set track_index {p1 0 p2 1 vdd 2 vrefp 3 sump 4 vss 5 sumn 6 vrefn 7}

proc track_y {index} {
    global track_pitch track_first
    return [expr {$track_first + $index * $track_pitch}]
}

proc stub {x top} {
    global stub_width stub_bottom
    rect metal2 [expr {$x - $stub_width / 2}] $stub_bottom [expr {$x + $stub_width / 2}] $top
}

# Unit capacitor with its bottom plate on met3 and top plate on met4
proc unit_capacitor {name} {
    global unit_size cap_x cap_y contact_coverage
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $unit_size
    dict set p l $unit_size
    dict set p ccov $contact_coverage
    box [um [expr {$cap_x - 8.76}]] [um [expr {$cap_y - 8.03}]] \
        [um [expr {$cap_x - 8.76}]] [um [expr {$cap_y - 8.03}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
}

# Gate contact: a via on the generator's lower gate pad, stub down to the channel
proc gate_stub {x pad_top} {
    set via_y [expr {$pad_top - 0.19}]
    rect metal1 [expr {$x - 0.19}] [expr {$pad_top - 0.38}] [expr {$x + 0.19}] $pad_top
    stub $x [expr {$via_y + 0.19}]
    via1 $x $via_y
}

# Source jog from a drain or source strip to its stub
proc source_jog {strip_x stub_x} {
    global jog_y
    if {$stub_x > $strip_x} {
        set left [expr {$strip_x - 0.11}]
        set right [expr {$stub_x + 0.19}]
    } else {
        set left [expr {$stub_x - 0.19}]
        set right [expr {$strip_x + 0.11}]
    }
    rect metal1 $left [expr {$jog_y - 0.15}] $right [expr {$jog_y + 0.15}]
    stub $stub_x [expr {$jog_y + 0.19}]
    via1 $stub_x $jog_y
}

puts "dac_array: drawing the unit tile"
load dac_array_tile

# Draw the switches, sized as in the unit's schematic
set gate_options {topc 0 botc 1 viagt 100}
device pfet_01v8_lvt refp_switch $pfet_x $device_y [dict merge $gate_options {w 4 l 0.35}]
device nfet_01v8 refn_switch $refn_x $device_y [dict merge $gate_options {w 4 l 0.15}]
device nfet_01v8 reset_switch $reset_x $device_y [dict merge $gate_options {w 2 l 0.15}]
device nfet_01v8 transfer_switch $transfer_x $device_y [dict merge $gate_options {w 2 l 0.15}]
unit_capacitor unit_cap

# Gate contacts and their stubs, at the tops of the generator's lower gate pads
gate_stub $stub(refp_gate) [expr {$device_y - 2.025}]
gate_stub $stub(refn_gate) [expr {$device_y - 2.005}]
gate_stub $stub(p1) [expr {$device_y - 1.005}]
gate_stub $stub(p2) [expr {$device_y - 1.005}]

# Reference and summing connections
source_jog [expr {$pfet_x - 0.32}] $stub(vrefp)
source_jog [expr {$refn_x + 0.22}] $stub(vrefn)
source_jog [expr {$reset_x - 0.22}] $stub(vrefn)
source_jog [expr {$transfer_x + 0.22}] $stub(sum)

# Bottom plate: met1 bridge between the reference switches, met3 up to the plate
rect metal1 [expr {$pfet_x + 0.205}] [expr {$device_y - 0.15}] [expr {$refn_x - 0.105}] [expr {$device_y + 0.15}]
via1 4.55 $device_y
rect metal2 4.36 [expr {$device_y - 0.2}] 5.4 [expr {$device_y + 0.2}]
via2 5.2 $device_y
rect metal3 4.85 [expr {$device_y - 0.25}] 5.55 [expr {$cap_y - 7.9}]

# Top plate: met1 bridge between the summing-side switches, via stack to a met4 strap
set bridge_y [expr {$device_y - 0.3}]
rect metal1 [expr {$reset_x + 0.105}] [expr {$bridge_y - 0.15}] [expr {$transfer_x - 0.105}] [expr {$bridge_y + 0.15}]
via1 10.85 $bridge_y
rect metal2 10.66 [expr {$bridge_y - 0.2}] 11.65 [expr {$bridge_y + 0.2}]
via2 11.45 $bridge_y
rect metal3 11.2 [expr {$bridge_y - 0.25}] 11.7 [expr {$bridge_y + 0.95}]
via3 11.45 [expr {$bridge_y + 0.7}]
rect metal4 [expr {$contact_right - 0.6}] [expr {$bridge_y + 0.48}] 11.67 [expr {$bridge_y + 0.92}]
rect metal4 [expr {$contact_right - 0.6}] [expr {$bridge_y + 0.48}] $contact_right [expr {$cap_top_plate_bottom + 0.5}]

# Bodies: the PMOS well ring to vdd, the NMOS rings joined to vss
rect metal1 [expr {$stub(vdd) - 0.19}] [expr {$device_y + 2.54}] [expr {$pfet_x + 0.865}] [expr {$device_y + 2.77}]
stub $stub(vdd) [expr {$device_y + 2.845}]
via1 $stub(vdd) [expr {$device_y + 2.655}]
rect metal1 [expr {$refn_x - 0.765}] [expr {$device_y + 2.515}] [expr {$stub(vss) + 0.19}] [expr {$device_y + 2.745}]
foreach x [list $reset_x $transfer_x] {
    rect metal1 [expr {$x - 0.15}] [expr {$device_y + 1.515}] [expr {$x + 0.15}] [expr {$device_y + 2.745}]
}
stub $stub(vss) [expr {$device_y + 2.82}]
via1 $stub(vss) [expr {$device_y + 2.63}]

puts "dac_array: drawing the dummy tile"
load dac_array_dummy
unit_capacitor dummy_cap

# Join the plates with met4 and take the bottom plate down to the vrefn stub
rect metal4 [expr {$contact_right - 0.5}] [expr {$cap_y - 1.0}] [expr {$cap_x + 8.6}] [expr {$cap_y + 1.0}]
rect metal3 4.85 [expr {$device_y - 0.25}] 5.55 [expr {$cap_y - 7.9}]
via2 5.2 $device_y
stub $stub(dummy) [expr {$device_y + 0.2}]
rect metal2 [expr {$stub(dummy) - 0.19}] [expr {$device_y - 0.2}] 5.4 [expr {$device_y + 0.2}]

puts "dac_array: placing the array"
load dac_array

# Common-centroid core: element and side at each core row and column.
# Each element's N unit sits at the point reflection of its P unit, so both sides
# have their centroid at the array's centre, and every row and column holds two of each.
set p_units {
    {0 0} 0  {1 1} 1  {2 3} 2  {3 2} 3
    {0 2} 4  {1 3} 5  {2 1} 6  {3 0} 7
}
foreach {place element} $p_units {
    lassign $place row column
    set unit($row,$column) [list $element p]
    set unit([expr {3 - $row}],[expr {3 - $column}]) [list $element n]
}

set rows 6
set columns 6
set array_width [expr {$columns * $tile_width}]
set array_height [expr {$rows * $tile_height}]

# Shared buses on met2 left of the array, in this order from the array outwards.
# Quiet nets lie between and beside the summing buses, here and in the track channels.
set buses {vrefn sump vss sumn vrefp vdd p1 p2}
set bus_width 0.8
set bus_pitch 1.5
set column_index 0
foreach net $buses {
    set bus_x($net) [expr {-1.2 - $bus_pitch * $column_index}]
    incr column_index
}
set left_edge [expr {$bus_x([lindex $buses end]) - $bus_width / 2}]
set right_edge [expr {$array_width + 1.0}]

for {set row 0} {$row < $rows} {incr row} {
    set base_y [expr {$row * $tile_height}]
    set core_row [expr {$row - 1}]
    set in_core [expr {$row >= 1 && $row <= 4}]

    # Shared tracks, each tied to its bus
    set nets [expr {$in_core ? $buses : {vrefn}}]
    foreach net $nets {
        set y [expr {$base_y + [track_y [dict get $track_index $net]]}]
        rect metal1 [expr {$bus_x($net) - $bus_width / 2}] [expr {$y - $track_width / 2}] \
            [expr {$array_width - 0.2}] [expr {$y + $track_width / 2}]
        via1 $bus_x($net) $y
    }

    for {set column 0} {$column < $columns} {incr column} {
        set base_x [expr {$column * $tile_width}]
        set core_column [expr {$column - 1}]
        if {!$in_core || $column < 1 || $column > 4} {
            getcell dac_array_dummy child 0 0 parent [um $base_x] [um $base_y]
            via1 [expr {$base_x + $stub(dummy)}] [expr {$base_y + [track_y [dict get $track_index vrefn]]}]
            continue
        }
        getcell dac_array_tile child 0 0 parent [um $base_x] [um $base_y]
        lassign $unit($core_row,$core_column) element side

        # Shared connections
        foreach {name net} [list vdd vdd vrefp vrefp vrefn vrefn p1 p1 p2 p2 vss vss sum sum$side] {
            via1 [expr {$base_x + $stub($name)}] [expr {$base_y + [track_y [dict get $track_index $net]]}]
        }

        # Own gate tracks, out to the right edge
        foreach {name port index} [list refp_gate refp_${side}_b$element [expr {8 + 2 * $core_column}] \
                                       refn_gate refn_$side$element [expr {9 + 2 * $core_column}]] {
            set x [expr {$base_x + $stub($name)}]
            set y [expr {$base_y + [track_y $index]}]
            rect metal1 [expr {$x - 0.19}] [expr {$y - $track_width / 2}] $right_edge [expr {$y + $track_width / 2}]
            via1 $x $y
            box [um [expr {$right_edge - 0.3}]] [um [expr {$y - 0.1}]] [um $right_edge] [um [expr {$y + 0.1}]]
            label $port c metal1
        }
    }
}

# Buses, labelled at the top
foreach net $buses {
    set x $bus_x($net)
    rect metal2 [expr {$x - $bus_width / 2}] $stub_bottom [expr {$x + $bus_width / 2}] $array_height
    box [um [expr {$x - 0.2}]] [um [expr {$array_height - 0.5}]] [um [expr {$x + 0.2}]] [um [expr {$array_height - 0.1}]]
    label $net c metal2
}

# Write the GDS
file mkdir build/layout
select top cell
puts "dac_array: [format %.2f [expr {$right_edge - $left_edge}]] x [format %.2f $array_height] um"
gds write build/layout/dac_array.gds
puts "dac_array: wrote build/layout/dac_array.gds"
quit -noprompt
