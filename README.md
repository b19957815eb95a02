# Ardivo

Ardivo is the output stage of an audio delta-sigma DAC on SKY130. A 9-level code from a digital modulator arrives at 3.072 MHz, and an encoder spreads it over eight unit elements per side with a three-layer tree of first-order switching blocks, so that the capacitor mismatch of the elements is pushed out of the 20 kHz band. Each element is a 0.5 pF cap_mim_m3_1 capacitor that samples VREFP or VREFN and dumps its charge into a fully differential lossy integrator. The integrator is a two-stage Miller OTA with CF = 8 pF per side, a switched damping capacitor CD of eight units per side and switched-capacitor common-mode feedback. Full scale is 1.6 V differential around 0.9 V, and the supply is 1.62 to 1.98 V from -40 to 85 C.

```
 code[3:0] ─► encoder (SV) ─► d[7:0] ─► 8 x element_driver ─► dac_array ─► integrator ─► outp/outn
 test_therm ─┘   LFSR dither             latch on φ2, gate φ1d    8+8 x Cu       ota, cmfb, bias
 clk ─► phase_gen ─► φ1 φ1d φ2 φ2d ──────────────────────────────────┘           CF, damping (CD)
 vrefp 1.3 V, vrefn 0.5 V, vcm 0.9 V from the bench
```

This release is the first cut: every block is drawn as hand-written transistors and shown working at the typical corner. Corners, mismatch and the drawn array come next, so several rows below are measured but not yet closed.

## Results

Every figure comes from the schematic (hand-written SPICE with junction areas and estimated wire loads, kit models), from run RESULTS_RUN. Rows that are not met stand in `signoff/pending` with their reason.

RESULTS_TABLE

## Build and test

You need the machine's EDA tools on the PATH: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys, Tcl with tcllib, and `signoff`, the project's sign-off command. The sky130A kit must lie under `$PDK_ROOT`. The sign-off command judges every locked row, and only a run that ends in SIGNOFF PASS is signed off. While rows stay open it ends in SIGNOFF OPEN.

```
make
make test
```

`make` builds the encoder's two views and the modulator's code streams from source, then runs the whole circuit at the typical corner on a modulator stream and prints its figures. `make test` runs the measurement tests, the encoder test, the boot switch bench at ss_cold and `signoff run` on every configuration in `signoff/`.

## Blocks

| block | file | function |
|---|---|---|
| phase_gen | cells/phase_gen.spice | non-overlapping phases from the clock, early φ1 φ2 for the top plates and delayed φ1d φ2d for the bottom plates |
| element_driver | cells/element_driver.spice | latch transparent in φ2, bottom-plate gate logic |
| boot_switch | cells/boot_switch.spice | bootstrapped NMOS switch for VCM and the output, gate held at VDD above the input |
| dac_unit | cells/dac_unit.spice | Cu per side, lvt PMOS to VREFP, NMOS to VREFN, NMOS top-plate switches |
| dac_array | cells/dac_array.spice | eight dac_unit instances |
| damping | cells/damping.spice | CD of eight units per side, reset to VREFN and VCM in φ1 |
| ota | cells/ota.spice | two-stage Miller OTA, pfet_01v8_lvt input pair |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback |
| bias | cells/bias.spice | constant-gm bias with start-up |
| integrator | cells/integrator.spice | ota, cmfb, bias, CF and damping |
| ardivo_core | cells/ardivo_core.spice | phase_gen, eight drivers, the array and the integrator |
| encoder | rtl/encoder.sv | reset synchroniser, switching-block tree, dither LFSR, thermometer test mode |

The encoder has two views with the same ports. `cells/encoder_rtl.spice` runs the RTL in Icarus through ngspice's d_cosim, and `build/encoder/encoder_cells.spice` is the Yosys netlist of sky130_fd_sc_hd cells, which the power bench simulates as kit transistors. The switching blocks follow the gate-level form in I. Galton, "Spectral Shaping of Circuit Errors in Digital-to-Analog Converters", Section II.C.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared with logic |
| clk | input | 3.072 MHz, 50% duty, high in the transfer phase |
| rst_n | input | asserted low asynchronously, released through two flip-flops |
| code[3:0] | input | 0 to 8, sampled on the rising clock edge |
| test_therm | input | forces thermometer coding for production test |
| overrange | output | a code above 8 was clamped to 8 in that cycle |
| vrefp, vrefn, vcm | input | 1.3, 0.5 and 0.9 V |
| outp, outn | output | differential output, loaded by 2 pF per side |

## Benches

The whole-circuit benches feed the clock, codes and references through a source impedance with real edges, ramp the references with the supply, load each output with 2 pF and read the held output once a cycle, 2 ns before the end of φ1. A code reaches the output two cycles after it is driven.

| bench | what it runs | rows |
|---|---|---|
| stream | 96 cycles of a -3 dBFS modulator stream, peak residual against the ideal lossy integrator after fitting gain and offset, first 24 cycles dropped | function_typical, function |
| levels | codes 0 to 8, ten cycles each, each level extrapolated from its last five held samples | levels_monotonic, gain_error |
| supply | codes 4, 0 and 8 for 20 cycles each, a 100 mV step toward mid-range after ten, levels extrapolated before the step and at the end | supply_step |
| power | 32 cycles of the stream with the kit-cell encoder, supply power over the last 16 | power |
| settle | code 0 then 8, the transfer phase of that cycle stretched to 1 us, settling to 0.1% of the step | settling |
| loop | loop gain in each phase with the switches frozen, differential and common mode | phase_margin, cm_phase_margin |
| startup | bias and integrator from 0 V on a 10 us supply ramp, timed from the ramp's end | startup |
| boot_switch | Ron at 0.5, 0.9 and 1.3 V, run at ss_cold by `make test` | design review R1 |
| ota_open_loop | OTA alone under its φ2 load | OTA budget |
| phase_gen | non-overlap gap and φ2d window under the estimated phase-line loads | phase_gen budget |

A level is extrapolated from a first-order decay fitted to its held samples, because the lossy integrator settles by its pole of 2/3 a cycle and waiting it out would triple the bench time.
