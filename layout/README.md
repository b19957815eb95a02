# Drawn unit array

The dac_array layout is drawn by `layout/dac_array.tcl`, a Magic script that places the kit's own device generators (sky130_fd_pr__cap_mim_m3_1, nfet_01v8 and pfet_01v8_lvt) and draws every wire itself as straight rectangles. `make layout` writes `build/layout/dac_array.gds` in under a second, and `make layout-picture` redraws `doc/dac_array_layout.png` from it with KLayout.

![dac_array layout](../doc/dac_array_layout.png)

## Floorplan

The array is a grid of 6 x 6 tiles on a 20 x 34 um pitch. The 16 active units fill the 4 x 4 core and 20 dummy units form a ring around it. Every tile is the same cell in the same orientation, so each unit sees the same neighbours, switches and wiring. With the buses on the left the block measures 133.1 x 204.0 um.

Each element's N unit sits at the point reflection of its P unit through the array's centre, so the P and N centroids both fall on the centre. Every row and every column holds two P and two N units. The core, with row 0 at the bottom:

| core row | column 0 | column 1 | column 2 | column 3 |
|---|---|---|---|---|
| 3 | P7 | N4 | P3 | N0 |
| 2 | N5 | P6 | N1 | P2 |
| 1 | N2 | P1 | N6 | P5 |
| 0 | P0 | N3 | P4 | N7 |

A dummy tile holds only the capacitor. Its plates are joined on met4 and tied to vrefn, so LVS drops the dummies as shorted devices.

## Unit tile

The capacitor sits at the top of the tile. Below it, from left to right, are the lvt PMOS to vrefp, the NMOS to vrefn, the reset NMOS and the transfer NMOS, at the sizes in `cells/dac_unit.spice`. Each device has the generator's own guard ring, an n tap tied to vdd around the PMOS and a p tap tied to vss around each NMOS. The bottom plate reaches the two reference switches through met3 and the top plate reaches the reset and transfer switches through a met4 strap. Every top-plate route is therefore identical and of the same length.

Every switch terminal drops on a met2 stub through the track channel at the bottom of the tile. The array places a via where a stub crosses its own met1 track.

| track | net | track | net |
|---|---|---|---|
| 0 | p1 | 8 + 2c | PMOS gate of the unit in core column c |
| 1 | p2 | 9 + 2c | NMOS gate of the unit in core column c |
| 2 | vdd | | |
| 3 | vrefp | | |
| 4 | sump | | |
| 5 | vss | | |
| 6 | sumn | | |
| 7 | vrefn | | |

The summing tracks have only supplies and references beside them, to keep the clocks and the element gates off the summing nodes. The dummy rows carry the vrefn track alone.

## Ports

The shared nets run on met2 buses left of the array, labelled at their top ends. Each element gate (refp_p_b0, refn_p0 and so on) runs on its own met1 track to the right edge, where it is labelled. The names and their order are those of the dac_array subcircuit.

## Extraction

The top-plate contact covers 10% of the plate (the generator's `ccov`). Magic counts met4 over the bottom plate as wiring capacitance although capm lies between them and shields it. A full contact put 22.5 fF from each top plate to its own bottom plate in the extracted netlist, 4.5% of Cu, and the narrow one leaves 4.2 fF (0.85%). The term is left in the netlist as extracted, so the extracted unit reads high by that amount against the damping capacitor, which is still simulated as a schematic.

| extracted net | capacitance (fF) |
|---|---|
| each top-plate route, all couplings | 6.92 to 6.93 |
| of which to its own bottom plate | 4.23 |
| each bottom plate, all couplings | 14.4 to 14.8 |
| sump | 150.3 |
| sumn | 151.3 |
| all wiring (dac_array.wiring_fF) | 1488 |
