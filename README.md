# Ardivo

Ardivo is the output stage of an audio delta-sigma DAC on SKY130. A 9-level code from a digital modulator arrives at 3.072 MHz, and an encoder spreads it over eight unit elements per side with a three-layer tree of first-order switching blocks, so that the capacitor mismatch of the elements is pushed out of the 20 kHz band. Each element is a 0.5 pF cap_mim_m3_1 capacitor that samples VREFP or VREFN and dumps its charge into a fully differential lossy integrator. The integrator is a two-stage Miller OTA with CF = 8 pF per side, a switched damping capacitor CD of eight units per side and switched-capacitor common-mode feedback. Full scale is 1.6 V differential around 0.9 V, and the supply is 1.62 to 1.98 V from -40 to 85 C.

```
 code[3:0] ─► encoder (SV) ─► d[7:0] ─► 8 x element_driver ─► dac_array ─► integrator ─► outp/outn
 test_therm ─┘   LFSR dither             latch on φ2, gate φ1d    8+8 x Cu       ota, cmfb, bias
 clk ─► phase_gen ─► φ1 φ1d φ2 φ2d ──────────────────────────────────┘           CF, damping (CD)
 vrefp 1.3 V, vrefn 0.5 V, vcm 0.9 V from the bench
```

Every block is a hand-written transistor netlist, and the unit array is drawn in Magic and simulated as extracted. Every row of the specification is built. Every locked row is met at all three corners, the supply step and the model's SNDR and shaping gain on eight mismatch samples at each, and so are the encoder's logic bench, reset test and flow. The boot switch oxide (out of reach in this cell after three attempts), the OTA noise line of the budget, which the model's SNDR still absorbs, and the crossings with the passives at the other extreme are still open (see Results). CI takes about 23 minutes on 8 cores. The datasheet, written for an integrator, is `doc/datasheet.rst`.

## Results

Every figure comes from a simulation of hand-written SPICE with junction areas and kit models. The blocks are schematics with estimated wire loads, except dac_array, which is simulated as extracted from its layout (capacitance only) in every bench that uses it. The model's figures come from the real-number model with its block figures simulated at the same corner and mismatch sample. Rows that are not met stand in `signoff/pending` with their reason.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, stream residual | at most 0.1 % FS | 0.0214 | | | met |
| function, stream residual | at most 0.1 % FS | 0.0214 | 0.0416 | 0.0424 | met |
| levels_monotonic, smallest step | at least 0.5 LSB | 1.0075 | 1.0069 | 1.0081 | met |
| gain_error | within +/-2 % | +0.788 | +0.723 | +0.855 | met |
| supply_step, worst of 8 mismatch samples | within +/-0.1 % FS | -0.0271 | -0.0248 | -0.0472 | met |
| power | at most 1.2 mW at tt | 0.829 | | | met |
| settling to 0.1 %, extracted array | at most 140 ns | 62.2 | 64.2 | 68.1 | met |
| phase_margin, worse phase, extracted array | at least 60 deg | 69.8 | 76.3 | 64.7 | met |
| array_phase_margin (dac_array configuration) | at least 60 deg | 69.8 | 76.3 | 64.7 | met |
| cm_phase_margin | at least 45 deg | 111.5 | 114.2 | 109.0 | met |
| startup, from the ramp's end | at most 10 us | 3.16 | 3.41 | 3.13 | met |
| sndr, model, expected, worst of 8 mismatch samples | at least 85 dB | 87.54 | 88.92 | 86.37 | met |
| sndr_typical, model, expected, nominal units (project row) | at least 85 dB | 87.58 | | | met |
| shaping_gain, model, worst of 8 mismatch samples | at least 20 dB | 37.47 | 37.51 | 37.42 | met |
| model_step, model against transistors | within +/-0.5 % | +0.0398 | +0.0464 | +0.0343 | met |
| sndr_stretch, model | at least 95 dB | 87.54 | 88.92 | 86.37 | stretch, not reached |
| logic_bench, failures | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset, RTL and kit cells | 0 | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| flow_setup_slack / flow_hold_slack, slow and fast corners, 5 % derate | at least 0 ns | 139.54 / 0.1148 | | | met |
| test_mode_step_min / max, element step in thermometer mode | 195.74 to 204.26 mV | 201.58 / 201.59 | | | met |
| test_mode_patterns / return / residual | 0, at least 1, at most 0.1 % FS | 0 / 14 / 0.0117 | | | met |

Run: `bash .ci/run` on a clean clone of commit 6d3d5f2 with an empty HOME, on 8 cores with nothing else running, which took 22.8 minutes in all (`make test` 1361 s). Its `signoff run signoff/ardivo.toml` ended SIGNOFF OPEN with 42 of 45 spec items met. The three open rows stand in `signoff/pending`: the two boot oxide rows (out of reach in this cell after three attempts) and noise_inband, which now reads the OTA noise as the budget counts it (see below). All five planted faults were caught: a phase generator whose gap inverters lost their long channels (phase_gap row), an element driver whose keeper is always on, long and weak (latch_write_errors row, which a patched copy read at 40 wrong writes at ss_cold in a `signoff sim` run), a switching block whose first flip-flop lost its inversion and a thermometer decoder off by one (both on the logic_bench row, whose bench checks every test code), and OTA nulling resistors drawn 30 squares long (sndr_typical row, one model run at tt, which a patched copy read at 83.51 dB in a `signoff sim` run). `signoff run signoff/dac_array.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the array_phase_margin row on the extracted array and the planted layout fault, a unit whose top plate lost its via). The gain error is about +0.8 % on the extracted array against -0.03 % on the schematic one, because the extraction gives each unit 4.2 fF from its top plate to its own bottom plate that the schematic CD does not carry (see `doc/failures.rst`).

The sndr rows read the expected SNDR: the in-band error of the noise-free model run on the sample's drawn weights plus the expected power of every noise source, over the whole 20 Hz to 20 kHz band. The SNDR of the noisy spectrum, one noise draw, is printed beside it. Its worst of 8 samples was 87.36, 88.81 and 86.15 dB at tt, ss_cold and ff_hot.

| in-band error term at the output, nominal units, uV rms | budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sampled kT/C of CS and CD | 11.3 | 10.41 | 8.64 | 12.13 |
| OTA noise, φ1 thermal read out | | 8.97 | 7.49 | 10.45 |
| OTA noise, φ2 thermal carried by the integrator | | 6.47 | 5.33 | 7.61 |
| OTA noise, 1/f through the loop | | 5.50 | 4.78 | 6.05 |
| OTA noise line, the three above (the noise bench's noise_inband reads 12.32, 10.34 and 14.23) | 11 | 12.35 | 10.36 | 14.27 |
| OTA distortion | 7.1 | 0.136 | 0.155 | 0.165 |
| shaped element mismatch | 3 | 0.0042 | 0.0034 | 0.0053 |
| quantisation of the modulator | 4.9 | 4.89 | 4.89 | 4.90 |
| total | 18.6 | 16.88 | 14.35 | 19.36 |
| SNDR, expected, dB | 86.7 | 87.58 | 88.98 | 86.39 |

The OTA noise line misses its 11 uV at tt and ff_hot, mostly through the φ1 term, which a next stage sampling in φ1 reads across the OTA's whole output bandwidth. The total still fits the budget's 18.6 uV at tt and ss_cold and is 0.8 uV over it at ff_hot, where the expected SNDR keeps 1.4 dB above the 85 dB row. The noise bench's noise_inband row and the model use the same formula (`scripts/noise_formula.tcl`). Before, the row kept the noisier frozen phase alone and read 9.38, 7.86 and 10.88 uV.

The project's own rows, from the same run, hold the budgets of the plan:

| row | budget | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| noise_inband, OTA noise line of the budget (.noise estimate) | at most 11 uV | 12.32 | 10.34 | 14.23 | missed at tt and ff_hot, pending |
| static_levels, model against transistors, nine held levels, gain and offset fitted out | at most 30 uV | 7.55 | 3.05 | 14.92 | met |
| ota_gbw, φ2 load | at least 25 MHz | 26.6 | 30.5 | 26.9 | met |
| ota_gain, mid-scale | at least 80 dB | 85.9 | 86.6 | 84.2 | met |
| ota_gain_plus_swing / minus_swing, at +/-0.35 V per side | at least 74 dB | 82.4 / 87.5 | 81.3 / 88.9 | 81.5 / 85.0 | met |
| ota_phase_margin, φ2 feedback | at least 60 deg | 70.0 | 77.1 | 63.7 | met |
| ota_slew, per side | at least 10 V/us | 14.2 | 11.7 | 20.3 | met |
| ota_saturation, least margin | at least 50 mV | 177 | 150 | 115 | met |
| ota_current | 298 to 397 uA (typical 350, -15 % to the first band's ceiling) | 346 | 319 | 386 | met |
| boot_ron_low / mid / high, at 0.5 / 0.9 / 1.3 V | at most 1 kOhm | 237 / 252 / 265 | 250 / 273 / 296 | 229 / 238 / 246 | met |
| boot_oxide, worst oxide voltage | at most 1.98 V | 1.838 | 1.717 | 2.011 | missed at ff_hot after three attempts, pending |
| boot_oxide_headroom, VDD less worst oxide | at least 0 V | -0.038 | -0.097 | -0.031 | missed after three attempts, pending |
| bias_zero_state, from zero current | at most 10 us | 1.15 | 1.30 | 1.02 | met |
| bias_ramp_supply, 10 ms ramp | at most 1.5 V at ss_cold | | 1.416 | | met |
| phase_gap, smallest non-overlap gap | at least 1.5 ns | 2.78 | 3.85 | 2.28 | met |
| phase_window, φ2d rise to φ2 fall | at least 145 ns | 160.9 | 160.2 | 161.2 | met |
| latch_write_errors, element-driver latches fed by kit flip-flops, writes not held | 0 | 0 | 0 | 0 | met |
| latch_write_level, least swing of a latch node by the end of φ2 | at least 90 % VDD | 100 | 100 | 100 | met |
| averaged_sndr, model, period-averaged output, nominal units | at least 85 dB | 86.21 | 85.25 | 85.27 | stretch, met |

The static_levels row compares the nine settled held levels of the integrator and array, held at each code in the model_averaged bench, with the model's own levels from the same block figures. Their difference enters that bench's model as charge at each code, which moves its held SNDR (held_sndr_db) by at most 0.23 dB from the sndr_typical figure. The model bench does not run the nine codes, so the sndr rows carry no such error. The levels bench reads a held HD3 of -96.8 to -99.2 dBc, more than these held cycles show, and its window ends on a sample taken while the elements sample the next code, which stands in `signoff/pending` as held_level_window.

The levels bench also prints the period-averaged level of each code, which a continuous-time next stage would see. It differs from the held level by -0.51 to +0.54 mV at tt and by up to +2.68 mV at code 0 at ss_cold, and the averaged transfer's HD3 at -3 dBFS is -89.9, -75.9 and -133.5 dBc at tt, ss_cold and ff_hot, against -98.5, -99.2 and -96.8 dBc for the held transfer (CI run named above). The model's averaged mode gives that output the averaged_sndr figures above. The rated figures therefore hold for a next stage that samples late in φ1 (see Ports).

The crossings of the ranges are in `doc/crossings.rst`, from the CI run of commit ab932f3, with the latch, phase_gen and settle benches run again after the element driver's keeper changed. The phase generator, element-driver latches, boot switch on-resistance, bias start-up and settling hold there, but the bias current follows the poly resistors, so with the passives at the other extreme the OTA current, GBW and the output common mode leave their bands, and with typical passives at ss the OTA current is 406 uA, just over its band. At ff with a 1.62 V supply the OTA's rising-side gain is 73.76 dB, just under its floor. Those rows stand in `signoff/pending` under their `crossings` keys. The crossings configuration lives in `sweeps/`, so CI does not run it, and `make crossings` does.

### Simulation cost

CPU seconds of each bench run in the CI run named above, printed by `scripts/run_times.tcl`: the wall time of a deck (one ngspice thread, eight runs on the 8 cores at a time) or the CPU that a command bench prints as its last line. The main configuration's spec check took 1194 s and its fault check 131 s, and the dac_array configuration, which runs beside it, took 39 s for its spec check.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| stream | 345 | 339 | 342 |
| levels | 387 | 407 | 371 |
| supply | 1076 for 8 runs, at most 152 | 997 for 8 runs, at most 128 | 919 for 8 runs, at most 122 |
| power | 386 |  |  |
| settle | 91 | 88 | 96 |
| loop | 18 | 22 | 19 |
| startup | 173 | 175 | 186 |
| noise | 18 | 21 | 18 |
| latch | 51 | 60 | 56 |
| test_mode | 216 |  |  |
| model | 374 for 9 runs, at most 48 | 458 for 9 runs, at most 62 | 361 for 9 runs, at most 45 |
| model_averaged | 148 | 146 | 144 |
| phase_gen | 13 | 15 | 15 |
| boot_switch | 5 | 6 | 5 |
| ota_open_loop | 2 | 3 | 1 |
| bias_zero | 1 | 1 | 2 |
| logic | 13 |  |  |
| reset | 0 |  |  |
| flow | 107 |  |  |
| loop, dac_array configuration | 31 | 37 | 35 |

The runs add up to about 8,800 CPU-seconds, the latch bench's 167 among them, against 11,300 and 13,000 in two earlier clean-clone runs of the circuit before its switched keeper (commits 83b9996 and 02b7cf7, 29.8 and 33.9 minutes). The supply row's 24 runs are now the largest part, then the three stream and three levels runs. The model run fell from about 130 to about 50 CPU-seconds: its spectrum record runs in Verilator (0.4 s against about 30 s in Icarus), its walks to each operating point take Newton steps instead of bisections, its step transient takes a 2 ns step limit, and two records share each transform of the spectra. The noise and loop benches take the same walks and step limit, and the supply bench a 5 ns step limit. Each cut was shown against the bench before it, and `doc/failures.rst` gives the figures. The whole-circuit benches run with `abstol=1e-10 chgtol=1e-13`, which cut them by a third to a half. The levels and startup benches keep the default tolerances, because the looser ones moved the held HD3 of the levels bench and the start-up time at ss_cold, and the averaged deck keeps its 0.5 ns step, because a looser one moved averaged_sndr by more than a tenth of its margin. On a machine with 2 cores the same runs would take about 80 minutes, within the 120 minutes after which CI is stopped.

## Build and test

You need the machine's EDA tools on the PATH: ngspice 45 with XSPICE d_cosim, Icarus Verilog, Verilator 5, Yosys, Magic, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl with tcllib, gnuplot (Debian's gnuplot-nox) and `signoff`, the project's sign-off command, which runs Netgen and KLayout for the drawn array. The sky130A kit must lie under `$PDK_ROOT`. The sign-off command judges every locked row, and only a run that ends in SIGNOFF PASS is signed off. While rows stay open it ends in SIGNOFF OPEN.

```
make
make test
```

`make` builds the encoder's views and bit files, the modulator's code streams, the real-number model and the drawn array from source, then runs the whole circuit at the typical corner on a modulator stream and prints its figures. `make test` runs the measurement tests, the encoder test and its planted RTL bugs and `signoff run` on every configuration in `signoff/` (ardivo and dac_array). The main configuration includes the bench lists `signoff/logic.benches.toml`, `signoff/test_mode.benches.toml` and `signoff/model.benches.toml`. CI then prints the run time of every bench run, wall time for a deck and CPU for a command.

Other targets:

| target | what it does |
|---|---|
| `make logic-bench`, `make reset-test`, `make flow` | the encoder's bench, its reset test on the RTL and the kit-cell netlist, and the stock OpenROAD flow, as the logic, reset and flow benches run them |
| `make tester` | the tester procedure on transistors at tt, two mismatch samples at reltol 1e-5, about 40 CPU-minutes on this machine, outside CI |
| `make datasheet RUN=build/signoff/ardivo SPECTRUM=...` | the datasheet's results table and plots from a sign-off run folder |
| `make crossings`, `make noise`, `make bias-zero`, `make bias-ramp`, `make layout-picture` | the crossings configuration `sweeps/crossings.toml` (outside CI), block benches at every corner, and the layout picture |

## Blocks

| block | file | function |
|---|---|---|
| phase_gen | cells/phase_gen.spice | non-overlapping phases from the clock, early φ1 φ2 for the top plates and delayed φ1d φ2d for the bottom plates |
| element_driver | cells/element_driver.spice | 26 transistors: a pass-gate latch transparent in φ2 whose keeper is switched off in φ2, and NAND gates that drive the bottom-plate switches |
| boot_switch | cells/boot_switch.spice | bootstrapped NMOS switch for VCM and the output, gate held at VDD above the input |
| dac_unit | cells/dac_unit.spice | Cu per side, lvt PMOS to VREFP, NMOS to VREFN, NMOS top-plate switches |
| dac_array | cells/dac_array.spice, layout/dac_array.tcl | eight dac_unit instances, drawn in Magic and simulated as extracted |
| damping | cells/damping.spice | CD of eight units per side, reset to VREFN and VCM in φ1 |
| ota | cells/ota.spice | two-stage Miller OTA, pfet_01v8_lvt input pair, cascoded NMOS in both stages |
| cmfb | cells/cmfb.spice | switched-capacitor common-mode feedback |
| bias | cells/bias.spice | constant-gm bias with a threshold-referenced branch that cancels its drift, cascoded outputs and start-up |
| integrator | cells/integrator.spice | ota, cmfb, bias, CF and damping |
| ardivo_core | cells/ardivo_core.spice | phase_gen, eight drivers, the array and the integrator |
| encoder | rtl/encoder.sv | reset synchroniser, switching-block tree, dither LFSR, thermometer test mode |

The encoder has two views with the same ports. `cells/encoder_rtl.spice` runs the RTL in Icarus through ngspice's d_cosim, and `build/encoder/encoder_cells.spice` is the Yosys netlist of sky130_fd_sc_hd cells, which the power bench simulates as kit transistors. The benches that hold codes take d[7:0] from PWL files that `rtl/encoder_pwl.sv` writes from the same RTL and code file. The switching blocks follow the gate-level form in I. Galton, "Spectral Shaping of Circuit Errors in Digital-to-Analog Converters", Section II.C.

## Drawn array

`layout/dac_array.tcl` draws dac_array in Magic from the kit's device generators and writes `build/layout/dac_array.gds` (`make layout`). The 16 units fill a 4 x 4 common-centroid core, each element's P and N units point-symmetric about the centre, inside a ring of 20 dummy units tied to VREFN. Each unit's four switches sit below it in the same orientation, every top-plate route is the same, and the script draws its own straight wires. The block measures 133.1 x 204.0 um. `layout/README.md` gives the floorplan, the tracks and the extracted capacitances. The picture below is made by `make layout-picture` with KLayout, whose scripts are Python or Ruby, so `layout/picture.py` is the one script of the project that is not Tcl.

![dac_array layout](doc/dac_array_layout.png)

`signoff/ardivo.toml` simulates the extracted array (capacitance only) wherever a bench uses dac_array, and `signoff/dac_array.toml` takes the array through DRC, LVS, extraction and its phase margin row.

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

The output is exact while the clock is low (φ1). The rated figures hold for a next stage that samples the output in the second half of φ1, as a switched-capacitor filter on the same clock does. In φ2 the array's charge and the reset CD pull the output away for about 40 to 60 ns, so a continuous-time next stage sees a period-averaged level that differs from the held one by a function of the code. The levels bench prints both levels for each code and the HD3 of each transfer at -3 dBFS (see Results).

## Benches

The whole-circuit benches feed the clock, codes and references through a source impedance with real edges, ramp the references with the supply, load each output with 2 pF and read the held output once a cycle, 2 ns before the end of φ1. A code reaches the output two cycles after it is driven. The benches that hold codes drive d[7:0] from PWL sources with no output resistance, so the latch bench drives each element driver from a kit flip-flop instead, at every corner and at the crossings. Every transient deck sets `klu`, and every figure is computed by a Tcl post script in `scripts/` from the data the deck writes.

| bench | what it runs | rows |
|---|---|---|
| stream | 96 cycles of a -3 dBFS modulator stream with the co-simulated encoder RTL, peak residual against the ideal lossy integrator after fitting gain and offset, first 24 cycles dropped | function_typical, function |
| levels | codes 0 to 8, ten cycles each, held and period-averaged level of each code extrapolated from its last five cycles, HD3 of both transfers from a fitted cubic | levels_monotonic, gain_error |
| supply | codes 4, 0 and 8 for 18 cycles each, a 100 mV supply step toward mid-range at cycle 8 and its return at cycle 14, windows timed from the supply edges, worst shift of the six | supply_step (8 mismatch samples) |
| power | 20 cycles of the stream with the kit-cell encoder, supply power averaged over cycles 10 to 20 after reset | power |
| settle | code 0 then 8, the transfer phase of that cycle stretched to 1 us, settling to 0.1 % of the step, crossing interpolated | settling |
| loop | loop gain in each phase with the switches frozen, differential and common mode, with operating-point and boot-gate self-checks | phase_margin, cm_phase_margin, array_phase_margin |
| startup | whole core from 0 V on a 10 us ramp with the references, reset released halfway, then code 6; time from the ramp's end until bias current, output common mode and differential output are all in band | startup |
| noise | .noise of the integrator frozen in each phase, the OTA noise line of the budget from `scripts/noise_formula.tcl` (an estimate, since ngspice has no periodic noise analysis) | noise_inband |
| bias_zero | bias alone from a forced zero-current state with the supply up, and on a 10 ms ramp | bias_zero_state, bias_ramp_supply |
| boot_switch | Ron at 0.5, 0.9 and 1.3 V and the worst oxide voltage of every device over a cycle | boot_ron_*, boot_oxide, boot_oxide_headroom |
| ota_open_loop | OTA alone under its φ2 load: gain, GBW, phase margin, second pole, slew, current, saturation | ota_* |
| phase_gen | non-overlap gap and φ2d window under the estimated phase-line loads | phase_gap, phase_window |
| latch | phase generator, eight element drivers and the array, each d from the kit flip-flop that the encoder's cell netlist uses for it (dfstp_1 for d0 to d3, dfrtp_1 for d4 to d7), clock through two kit inverters, the pattern 0 1 1 0 1 0 1 1 in every latch | latch_write_errors, latch_write_level |
| bias_ramp | bias alone on a 1 ms supply ramp, run at ss_cold and ff_hot by `make bias-ramp` | none, outside CI |
| test_mode | whole circuit entering thermometer mode mid-stream with test_therm, codes 0 to 8 at four cycles each, then back to shaping | test_mode_step_min, test_mode_step_max, test_mode_patterns, test_mode_return, test_mode_residual (tt) |
| tester | the datasheet's tester procedure at tt on two mismatch samples at reltol 1e-5, each element's weight against the drawn capacitances, run by `make tester` | none, outside CI |
| model | block runs at the corner and seed (unit capacitances of the extracted array from AC runs and single transfers, then one integrator deck that gives the step, the frozen-phase .noise, the OTA gain against level, CF and CD from its own instances), then the SystemVerilog model on a -3 dBFS modulator stream and a 65536-point spectrum | sndr, sndr_typical, shaping_gain (8 mismatch samples), model_step |
| model_averaged | the period-averaged output mode and the nine static levels, from a few held cycles of the integrator and array at codes 0 to 8 | static_levels, averaged_sndr (stretch) |
| logic | self-checking SystemVerilog bench of the encoder against its reference model in Icarus | logic_bench |
| reset | Icarus reset test of the RTL and of the kit-cell netlist | logic_reset |
| flow | the encoder through the kit's stock OpenROAD flow on sky130hd, slow and fast corners with a 5 % derate | flow_violations, flow_setup_slack, flow_hold_slack |

A level is extrapolated from a first-order decay fitted to its held samples, because the lossy integrator settles by its pole of 2/3 a cycle and waiting it out would triple the bench time. The supply bench searches that pole from 0.55 to 0.8.

### Model figures

The model adds each noise where it acts. The kT/C of CS and CD enters as charge in every transfer (4kT(CS+CD) per transfer, differential). The φ2 OTA deviation from .noise of the frozen transfer phase leaves (1−β) of itself on CF, which the lossy integrator carries as about 0.75 of it in band. The φ1 noise is added at readout, and the 1/f noise is referred to the OTA input and passed by the loop with (CS+CD)/CD. `scripts/noise_formula.tcl` holds that formula, and both the noise row and the model use it.

The sndr and sndr_typical rows take the in-band error of the noise-free run on drawn weights plus the expected power of the noise sources, so that no row hangs on one noise draw. The band runs from 20 Hz to 20 kHz, with the record's mean and its fitted tone removed before the window, so that no bin near DC is dropped. The noisy run's SNDR is printed beside it as noisy_sndr_db, and its spectrum is the datasheet's plot. Every deck of one model run reads the same mismatch draw, because each has the array as its first instance and the integrator decks share one netlist. Each deck prints a few of the values that it drew (`model: integrator deck reads ...`), so you can compare them. The model bench prints its error terms in the budget's terms and ends with the CPU of every tool that it ran (`model: total 123.4 s CPU`). The model's spectrum run is compiled with Verilator, which takes about 0.4 s of CPU for a 65536-sample record where Icarus takes about 30 s. The model tests run the Icarus build of the same testbench on a noisy record and require the same output file, byte for byte.

The model_averaged bench also compares the nine settled held levels of the transistors with the model's own static levels from the same block figures, with gain and offset fitted out. The difference of each code enters the model as charge in every transfer, in both output modes of that bench, which prints held_sndr_db beside averaged_sndr_db. The model bench does not run the nine codes, so its held mode carries no transistor level error.

The rows whose names are not in the specification are the project's own, in `signoff/blocks.rows.toml` (block budgets of the plan). `sweeps/crossings.toml` runs the block benches, loop and settle at the crossings of the specification's ranges. It lies outside `signoff/`, so CI does not run it, and `make crossings` does. `doc/crossings.rst` records its figures.
