Design review
=============

The plan was reviewed before design work started, the first cut was reviewed once it worked at typical, and the changed plan was reviewed again. A second review of the plan added three cases (S1 to S3), each of which was run in the project. Each finding below names its failing case, its severity, the fix and the test or run that covers it. Where the covering test belongs to a later part of the project, or the fix has not yet met its figure, the row says so and the item stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transmission gate passing VCM at ss_cold (1.62 V, -40 C) has the NMOS below threshold and the PMOS off, so bottom plates stop 0.1 to 0.3 V short.
     - Serious
     - Bottom plates go to VREFN in the transfer phase, VREFP is switched by pfet_01v8_lvt, and every switch that passes VCM or the output is a bootstrapped NMOS (``boot_switch``).
     - ``benches/boot_switch.sp`` with the boot_ron rows (Ron at 0.5, 0.9 and 1.3 V against 1 kOhm) at every corner and at the crossings, and the settling, gain_error and supply_step rows at ss_cold.
   * - R2
     - A pfet_01v8 input pair at a 0.5 V input common mode leaves under 0.1 V for the tail at ss_cold.
     - Serious
     - pfet_01v8_lvt input pair with the summing nodes at about 0.3 V.
     - The loop bench's saturation check of every OTA device, at every corner.
   * - R3
     - An OTA gain that falls from 80 to 70 dB over the swing gives HD3 near -85 dBc.
     - Serious
     - Gain of at least 80 dB at mid-scale and 74 dB at +/-0.35 V per side, and the model applies the measured gain curve.
     - ``benches/ota_open_loop.sp`` prints both gains. The model's OTA transfer run and the sndr row come with the model, which is not built yet (pending).
   * - R4
     - With a 30 uA tail the worst step slews for 67 ns at ss_cold and settling reaches 126 to 141 ns.
     - Serious
     - About 90 uA tail and 150 uA per second-stage side, at most 420 uA in the OTA.
     - The settling row at ss_cold and the power row at tt.
   * - R5
     - The noise budget had no 1/f term, and the loop passes OTA 1/f noise with a gain of 2.
     - Serious
     - Input pair area of at least 200 um2 per device, and the model adds the in-band .noise integral.
     - The device size in ``cells/ota.spice``. The model bench that prints the noise terms, and the sndr row, come with the model (pending).
   * - R6
     - A shaping gain read from the noisy spectrum is swamped by the noise floor.
     - Serious
     - Noise-free runs on the same stream and seed, each against ideal weights, gain and offset fitted out.
     - Comes with the model and its unit test (pending).
   * - R7
     - Element weights from a transistor tester run cannot be resolved within the CI budget.
     - Serious
     - Weights from each sample's drawn unit capacitances.
     - Comes with the model, and one tight tester-procedure run at tt (pending).
   * - R8
     - Tester-derived weights count the OTA's nonlinearity twice.
     - Serious
     - Weights from capacitances, OTA curve applied once.
     - Comes with the model's test that ideal weights give zero mismatch error (pending).
   * - R9
     - With switches frozen, gmin pulls the summing nodes and vcmfb to 0 V and the loop bench biases the OTA wrongly without an error.
     - Serious
     - A DC path to levels taken from a transient at the same corner, and a self-check. The bench uses a 100 GH inductor for each path rather than a 1 TOhm resistor, because the off switches leak picoamperes that a 1 TOhm path cannot hold (see the failure notes). The inductor is above 6 TOhm at every frequency of the AC runs.
     - ``benches/loop.sp`` prints no phase margin unless the output common mode is VCM +/- 10 mV, the summing common mode is within 10 mV of the transient's and every OTA device is saturated with 50 mV to spare.
   * - R10
     - A reset release inside the recovery window can leave the LFSR all-zero and the dither dead.
     - Minor
     - Asynchronous assertion with synchronous release, test_therm through two flip-flops, an all-zero escape in the LFSR.
     - The encoder test (``make encoder-test``) checks the dither bit after reset and the LFSR period of 32767. The logic bench row comes later (pending).
   * - R11
     - Start-up timed from the start of a 10 us ramp passes or fails by a hair.
     - Minor
     - Timed from the end of the ramp, references ramping with the supply.
     - ``benches/startup.sp`` and the startup row. ``make bias-ramp`` runs the bias alone on a 1 ms ramp at ss_cold and ff_hot outside CI. At commit 09ce73f plus the bench itself, its current was within 2 % of its final value before the ramp ended at both corners (2.73 uA at ss_cold, 4.74 uA at ff_hot), and it entered that band at a supply of 1.54 V at ss_cold and 1.84 V at ff_hot, which is the bias's line sensitivity rather than a slow start.
   * - R12
     - A time-averaged level carries the kick of connecting CD in every transfer phase.
     - Minor
     - The levels and stream benches read the held output once a cycle at the end of the sample phase.
     - ``scripts/post_levels.tcl`` and ``scripts/post_stream.tcl``, tested in ``tests/measure_test.tcl``.
   * - R13
     - OTA 1/f noise is four times its budget: 9.3 to 11.2 uV in band input-referred, almost all from the first-stage NMOS loads.
     - Serious
     - The in-band output noise became a bench figure (``benches/noise.sp``, .noise of the integrator frozen in each phase, thermal part as the whole-band variance over the oversampling ratio and 1/f part as the 20 Hz to 20 kHz integral), held by the project row noise_inband to 11 uV. The first attempt (long 600 um2 loads on their own gate line) broke the integrator's common-mode operating point and was taken back. The second gives the first-stage loads res_high_po source resistors, lifts their gate line by a small current so that the drivers still mirror them, and doubles the input pair to 400 um2 each with larger Miller capacitors.
     - The noise_inband row at every corner and at the crossings.
   * - R14
     - The supply bench read its windows after the supply edges, so a true +0.100 % FS shift read -0.058 % FS.
     - Serious
     - Windows are timed from the supply edges found in the bench data, and both the step and its return are measured.
     - ``tests/post_test.tcl``: a +0.100 % FS shift building up with the 2/3 pole at the true step time reads +0.100 within 0.005, and reads -0.0577 on the old windows. The supply_step row on 8 samples at every corner.
   * - R15
     - The start-up figure was 0 by construction and judged only the bias, with behavioural phases and drivers.
     - Serious
     - ``benches/startup.sp`` runs the whole core from 0 V on a 10 us ramp with the references, the phase generator, the drivers and the encoder bits. The figure is the time from the ramp's end to the last entry into band of the bias current (2 %), the output common mode (10 mV) and the differential output (1 mV of its settled level), and no figure is printed unless each ends at its design value.
     - The startup row, and the start-up cases of ``tests/post_test.tcl`` and ``tests/measure_test.tcl`` (in band early, late, never, at a wrong level).
   * - R16
     - The boot switch oxide reached 2.074 V at ff_hot, above VDD, and no bench printed it.
     - Serious
     - The bottom plate is held through the on edge and grounded by a wider device driven from a local inverter. ``benches/boot_switch.sp`` prints the worst voltage across any device's oxide over a cycle. The worst oxide fell at every corner but is still above VDD after three attempts (``doc/failures.rst``), because the cell has no node below VDD without a static current or a second supply.
     - The boot_oxide and boot_oxide_headroom rows, open in ``signoff/pending`` with their figures.
   * - R17
     - The transfer phase pulls the output away for about 40 ns, and nothing stated what a continuous-time next stage sees.
     - Serious
     - The levels bench prints the held and the period-averaged level of each code and the HD3 of each transfer, from a cubic fitted to the nine levels. The port table of the README says that the rated figures hold for a next stage that samples in the second half of the sample phase, and gives the averaged error.
     - ``benches/levels.sp`` at every corner, and the HD3 case of ``tests/measure_test.tcl``. The model's averaged output mode comes with the model (pending).
   * - R18
     - The encoder test passed with the top block's dither tied to 0 and with every block dithered.
     - Serious
     - The encoder testbench checks that the top block's zero-state choice follows the dither and that the lower blocks ignore it, and that the in-band error of unequal element weights on a long modulator stream lies at least 20 dB below thermometer coding.
     - ``make encoder-test``, and ``make encoder-mutants``, which applies both planted RTL bugs to copies and requires the named check to fail.
   * - R19
     - The phase margin, the start-up band and the power window were computed in ngspice control code without tests.
     - Serious
     - Each is in ``scripts/measure.tcl``, read by a post script from the bench data.
     - ``tests/measure_test.tcl`` (two- and three-pole loops of known margin, start-up traces, settle data with four transfer phases) and ``tests/post_test.tcl``.
   * - R20
     - The simulation cost left no room for the rest of the specification.
     - Serious
     - Levels, supply, settle and start-up take the encoder bits from PWL files that Icarus writes from the RTL, every transient deck sets ``klu``, the element driver fell from 38 to 24 transistors, and the power bench averages ten cycles after reset.
     - The bench run times that CI prints, and the CI time in the README (26 minutes for the CI run of commit 7d840d5).
   * - R21
     - The pending list left out the tester procedure, the datasheet and the test mode on transistors, and the settling and phase margin rows were counted on the schematic array.
     - Minor
     - All three are on the pending list. The array is drawn and both rows are judged on its extracted netlist.
     - ``signoff/pending``, and ``signoff/dac_array.toml``.
   * - R22
     - The OTA open-loop bench printed the same gain for both sides, because its CMFB stand-in forced symmetry.
     - Minor
     - The stand-in acts at DC only, so each side's gain at +/-0.35 V is read on its own.
     - ``benches/ota_open_loop.sp`` and the ota_gain_plus_swing and ota_gain_minus_swing rows.
   * - R23
     - The PTAT bias left GBW 3 % above 25 MHz at ss_cold.
     - Minor
     - A threshold-referenced branch is added to the constant-gm core. GBW now clears 25 MHz at every corner (26.3 to 27.8 MHz with the quieter first stage), and the OTA current, with vbp weighted toward the threshold-referenced branch, is 315, 350 and 393 uA at ss_cold, tt and ff_hot, inside the band from 15 % under typical to 397 uA (``signoff sim signoff/ardivo.toml ota_open_loop --corner CORNER`` at commit 7108aad).
     - The ota_gbw and ota_current rows. At the crossings with the passives at the other extreme both leave their bands, and with typical passives at ss_cold the current does (``doc/crossings.rst``).
   * - R24
     - Sampled OTA thermal noise is about 10 uV by hand, against 6 uV in the budget, and was not simulated.
     - Minor
     - The noise bench prints the thermal part on its own.
     - ``benches/noise.sp``. The thermal part was 16 to 23 uV with the first cut's OTA, above the hand estimate, and is 7.4 to 10.5 uV with the quieter first stage.
   * - R25
     - ``make`` ran a 15-minute transient and printed nothing until it ended.
     - Minor
     - The stream bench takes about 4 CPU-minutes after the cuts, and ``make`` says what it runs first.
     - The Makefile.
   * - P1
     - If the noise fix left the first-stage loads setting the drivers' gate level, the second pole would fall below the crossover.
     - Serious
     - ``benches/ota_open_loop.sp`` prints the second pole (the frequency of 135 degrees of lag) and the phase margin at every corner.
     - The ota_phase_margin row, and the phase_margin row at ss_cold.
   * - P2
     - The noise budget was an SNR and left 0.6 dB for distortion.
     - Serious
     - The budget now has lines for HD3 and shaped mismatch, and OTA noise of at most 11 uV.
     - The noise_inband row, and the model's printed terms with the sndr row (pending).
   * - P3
     - A start-up timed from the supply crossing 1.62 V never starts at ss_cold.
     - Serious
     - Timed from the ramp's end, as R15.
     - The startup row and its known-answer tests.
   * - P4
     - The model's block runs were uncounted.
     - Serious
     - The model bench will run block-level transients and .noise only.
     - Comes with the model (pending).
   * - P5
     - The drawn array had no locked limits.
     - Serious
     - ``signoff/dac_array.limits.toml`` is included by ``signoff/dac_array.toml``, and ``signoff/ardivo.toml`` gives dac_array its layout key.
     - ``signoff run signoff/dac_array.toml``: DRC, LVS, extraction and array_phase_margin, with a planted missing via that LVS must catch.
   * - S1
     - Each transfer phase pulls the output away from its held level, and a continuous-time next stage averages that into distortion.
     - Serious, holds in part
     - As R17. The averaged transfer's HD3 is printed at every corner. In the CI run of commit 7d840d5 it was -85.0, -81.9 and -114.9 dBc at tt, ss_cold and ff_hot (held transfer -99.4, -98.4 and -97.6 dBc), worse than the -87 to -90 dBc of the review's hand run and far from the -63 dBc of the case. The rated figures therefore hold for a next stage that samples late in the sample phase only, and the model's averaged output mode will carry the difference.
     - ``benches/levels.sp`` (hd3_averaged_dbc) at every corner.
   * - S2
     - Bootstrapped switches could turn off in the frozen loop and noise benches and read the phase margin high.
     - Does not hold
     - The loop bench holds each boot gate at its transient level and now fails unless every conducting switch's frozen gate drive matches the transient within 10 mV (0.13 mV at tt).
     - ``benches/loop.sp`` and ``benches/noise.sp``.
   * - S3
     - A fast start-up ramp could start a bias that stays off on a slow supply.
     - Does not hold
     - ``benches/bias_zero.sp`` runs the bias alone from a forced zero-current state with the supply up, and on a 10 ms ramp. The bias started in 0.59 to 0.76 us from zero current at the three corners (``signoff sim signoff/ardivo.toml bias_zero --corner CORNER`` at commit 9853ac3).
     - The bias_zero_state row at every corner and at the crossings, and the bias_ramp_supply row at ss_cold (open, 1.546 V against 1.5 V).
