Design review
=============

The plan was reviewed before design work started, the first cut was reviewed once it worked at typical, and the changed plan was reviewed again. A second review of the plan added three cases (S1 to S3), each of which was run in the project. Once the corners were closed and the model, the logic and the datasheet were in, the netlists, the model, the layout script, the benches and the configurations were reviewed with short block simulations (R26 to R41). Each finding below names its failing case, its severity, the fix and the test or run that covers it. Where the fix has not yet met its figure, the row says so and the item stands on the pending list (``signoff/pending``). A fix that is still being built is marked in progress, and one left to later work is marked open.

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
     - The ota_gain, ota_gain_plus_swing and ota_gain_minus_swing rows (``benches/ota_open_loop.sp``). The model bench runs the OTA's transfer at its corner and applies the gain curve, which ``tests/model_test.tcl`` checks (a 1/A rising as v^2 gives its cubic term, and the curve shows as distortion), and the sndr row holds the result on eight mismatch samples at every corner.
   * - R4
     - With a 30 uA tail the worst step slews for 67 ns at ss_cold and settling reaches 126 to 141 ns.
     - Serious
     - About 90 uA tail and 150 uA per second-stage side, at most 420 uA in the OTA.
     - The settling row at ss_cold and the power row at tt.
   * - R5
     - The noise budget had no 1/f term, and the loop passes OTA 1/f noise with a gain of 2.
     - Serious
     - Input pair area of at least 200 um2 per device, and the model adds the in-band .noise integral.
     - The device size in ``cells/ota.spice``, the noise_inband row and the model bench's printed noise terms, which now share one formula (R27), and the sndr row.
   * - R6
     - A shaping gain read from the noisy spectrum is swamped by the noise floor.
     - Serious
     - Noise-free runs on the same stream and seed, each against ideal weights, gain and offset fitted out.
     - The shaping_gain row on eight mismatch samples at every corner, and the shaping-gain cases of ``tests/model_test.tcl`` (errors ten times apart read 20 dB, swapped codings read -20 dB, ideal weights in both codings fail).
   * - R7
     - Element weights from a transistor tester run cannot be resolved within the CI budget.
     - Serious
     - Weights from each sample's drawn unit capacitances.
     - The model bench, which reads each sample's 32 unit capacitances from the extracted array at its seed, and ``make tester``, the tester procedure on transistors at tt on two mismatch samples at reltol 1e-5, whose recovered weights against the drawn ones are in ``doc/tester_run.rst`` (run at commit 6d3d5f2, every weight within 0.25 sigma of the drawn one).
   * - R8
     - Tester-derived weights count the OTA's nonlinearity twice.
     - Serious
     - Weights from capacitances, OTA curve applied once.
     - ``tests/model_test.tcl``: equal units give no mismatch error in either coding with the OTA curve on, and the OTA curve alone shows as distortion.
   * - R9
     - With switches frozen, gmin pulls the summing nodes and vcmfb to 0 V and the loop bench biases the OTA wrongly without an error.
     - Serious
     - A DC path to levels taken from a transient at the same corner, and a self-check. The bench uses a 100 GH inductor for each path rather than a 1 TOhm resistor, because the off switches leak picoamperes that a 1 TOhm path cannot hold (see the failure notes). The inductor is above 6 TOhm at every frequency of the AC runs.
     - ``benches/loop.sp`` prints no phase margin unless the output common mode is VCM +/- 10 mV, the summing common mode is within 10 mV of the transient's and every OTA device is saturated with 50 mV to spare.
   * - R10
     - A reset release inside the recovery window can leave the LFSR all-zero and the dither dead.
     - Minor
     - Asynchronous assertion with synchronous release, test_therm through two flip-flops, an all-zero escape in the LFSR.
     - The encoder test (``make encoder-test``) checks that the dither toggles after reset and that the LFSR period is 32767. The logic_bench row checks the release on the second edge, the LFSR period of 32767, the escape from the all-zero state and a reset asserted mid-stream, and the logic_reset row fails on any unknown output after reset.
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
     - ``benches/levels.sp`` at every corner, the HD3 case of ``tests/measure_test.tcl`` and the averaged-level case of ``tests/post_test.tcl``. The model_averaged bench carries the averaged error into the model (the averaged_sndr stretch row, 86.29, 85.24 and 85.25 dB at tt, ss_cold and ff_hot in the clean-clone CI run of commit 83b9996, now that its walk ends in Newton steps).
   * - R18
     - The encoder test passed with the top block's dither tied to 0 and with every block dithered.
     - Serious
     - The encoder testbench checks that the top block's zero-state choice follows the dither and that the lower blocks ignore it, and that the in-band error of unequal element weights on a long modulator stream lies at least 20 dB below thermometer coding.
     - ``make encoder-test``, and ``make encoder-mutants``, which applies both planted RTL bugs to copies and requires the named check to fail.
   * - R19
     - The phase margin, the start-up band and the power window were computed in ngspice control code without tests.
     - Serious
     - Each is in ``scripts/measure.tcl``, read by a post script from the bench data.
     - ``tests/measure_test.tcl`` (two- and three-pole loops of known margin, start-up traces, settle data with four transfer phases) and ``tests/post_test.tcl``. The worst-picks that stayed in the block benches' control code moved out later (R37).
   * - R20
     - The simulation cost left no room for the rest of the specification.
     - Serious
     - Levels, supply, settle and start-up take the encoder bits from PWL files that Icarus writes from the RTL, every transient deck sets ``klu``, the element driver fell from 38 to 24 transistors (26 with the switched keeper of R42), and the power bench averages ten cycles after reset.
     - The bench run times that CI prints and the CPU table in the README. ``make test`` took 7698 s in the run of commit ab932f3 with the model, the drawn array and the crossings added, 1787 s in the clean-clone run of commit 83b9996 after R26, 1344 s in the clean-clone run of commit 673981a after the model's and the walks' cuts, and 1361 s in that of commit 6d3d5f2 with the latch bench.
   * - R21
     - The pending list left out the tester procedure, the datasheet and the test mode on transistors, and the settling and phase margin rows were counted on the schematic array.
     - Minor
     - The array is drawn and both rows are judged on its extracted netlist. The test mode runs on transistors, and the tester procedure and the datasheet exist.
     - ``signoff/dac_array.toml``, the test_mode rows, ``make tester`` with ``doc/tester_run.rst``, and ``doc/datasheet.rst``.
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
     - The noise_inband row, and the model's printed terms with the sndr row, which share one formula (R27). The noise row misses its 11 uV at tt and ff_hot and stands in ``signoff/pending``.
   * - P3
     - A start-up timed from the supply crossing 1.62 V never starts at ss_cold.
     - Serious
     - Timed from the ramp's end, as R15.
     - The startup row and its known-answer tests.
   * - P4
     - The model's block runs were uncounted.
     - Serious
     - The model bench runs block-level transients and .noise of a few cycles only (``scripts/model_decks.tcl``), and the averaged mode is a separate bench run once per corner.
     - The model and model_averaged benches, whose own CPU lines ``scripts/run_times.tcl`` lists: 130 to 160 s a model run and 281 to 288 s a model_averaged run in the clean-clone CI run of commit 83b9996, and 40 to 64 s and 152 to 160 s in the run of commit 673981a, where the spectrum record runs in Verilator and the walks take Newton steps.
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
     - ``benches/bias_zero.sp`` runs the bias alone from a forced zero-current state with the supply up, and on a 10 ms ramp. The bias with its threshold-referenced branch starts in 1.15, 1.30 and 1.02 us from zero current at tt, ss_cold and ff_hot, and on the 10 ms ramp its current is within 2 % of final from a supply of 1.416 V at ss_cold (CI run of commit ab932f3, and ``signoff sim signoff/ardivo.toml bias_zero`` at tt, ss_cold and ff_hot after the band entries moved to ``scripts/post_bias_zero.tcl``).
     - The bias_zero_state row at every corner and at the crossings, and the bias_ramp_supply row at ss_cold (met, 1.416 V against 1.5 V).
   * - R26
     - CI costs about 24,600 CPU-seconds, about 51 minutes on 8 cores even if packed perfectly. The crossings configuration sits in ``signoff/``, so CI runs it, the loop bench costs 538 s a run against 51 s for the noise bench on the same operating point because it keeps a second copy of the integrator, and the run-time table leaves out the command benches.
     - Serious
     - The crossings configuration moves out of ``signoff/`` and runs by ``make crossings``, the loop bench keeps one integrator copy, each fault is aimed at the shortest bench that shows it, and the run-time table lists the command benches.
     - The CPU table of the README, which ``scripts/run_times.tcl`` prints from every run folder and the command benches' own CPU lines (``tests/run_times_test.tcl``), and the clean-clone CI runs. The run of commit 83b9996 took 29.8 minutes on 8 cores and a later run of the same decks 33.9 minutes on a slower day. After the model ran its spectrum record in Verilator and the walks took Newton steps, the run of commit 673981a took 22.5 minutes with 9,100 CPU-seconds of bench runs, and the run of commit 6d3d5f2, named in the README, 22.8 minutes with 8,800 CPU-seconds, the latch bench's 167 among them. The crossings configuration is ``sweeps/crossings.toml``, and ``tests/deck_copy_test.tcl`` holds the loop bench's single copy equal to the integrator cell.
   * - R27
     - The noise row keeps the noisier frozen phase and reads 1/f through 1/beta, while the model adds both phases' sampled thermal noise and passes 1/f with (CS+CD)/CD = 2. The row reads 9.38, 7.86 and 10.88 uV (met), and the model's own OTA term is 13.6, 11.4 and 15.7 uV against the 11 uV line.
     - Serious
     - One noise formula in ``scripts/``, used by the noise bench and the model. The noise_inband row then shows what the budget counts and stands in ``signoff/pending`` until the design meets it.
     - ``scripts/noise_formula.tcl`` with its known-answer tests in ``tests/noise_test.tcl`` (each part alone, a swapped phase, missing, garbled and negative figures), read by ``scripts/post_noise.tcl`` and the model bench. The noise_inband row then read 12.32, 10.34 and 14.23 uV at tt, ss_cold and ff_hot, missing at tt and ff_hot, and stands in ``signoff/pending``.
   * - R28
     - The sndr row hangs on one noise draw per sample on one 65536-point record, and the in-band sum leaves out bins 1 to 4 (about 8 % of the noise power and 40 % of the 1/f part). The worst of eight samples is the unluckiest draw, about 0.5 dB below expectation, which is the size of the 0.64 dB margin at ff_hot.
     - Serious
     - The SNDR rows take the in-band error of the noise-free run plus the expected noise power of the .noise terms over the whole 20 Hz to 20 kHz band. The noisy spectrum is printed beside them and plotted.
     - The sndr and sndr_typical rows now read model.sndr_db, the expected figure, with noisy_sndr_db printed beside it. ``tests/model_test.tcl`` holds a known noise power and an error tone on bin 3 (140.6 Hz), which the old sum dropped and which now reads exactly.
   * - R29
     - The model adds every noise term to the held output with a gain of one. The phi2 thermal term is then overstated 1.78 times (73 against 41 uV2 at tt), and the switch kT/C inside the .noise figure is counted again beside the kT/C term.
     - Serious
     - kT/C enters as charge noise in each transfer, phi2 OTA noise enters the state with its weight, phi1 noise is added at readout and 1/f noise passes through the loop.
     - ``tests/model_test.tcl`` runs the SV model with only a known source: 1 fC of charge a transfer and 100 uV of phi2 deviation each give back their predicted in-band power within the test's 30 % (one draw scatters about 10 %). The phi2 .noise figure still holds the switches' own kT/C beside the kT/C term, so that term stays on the high side.
   * - R30
     - Nothing compares the model's linearity with the transistors. The model's distortion is about -127 dBc while the held transfer's HD3 is -97 to -98 dBc, and model_step, one 4-to-8 step with its offset fitted, passes for a model with ideal weights or no OTA.
     - Serious
     - A second comparison of the model with the transistors on the nine static levels at the same corner, from the block run that holds codes 0 to 8 for the averaged mode, with the per-code held error fed into the model.
     - The static_levels row of the model_averaged bench (at most 30 uV, the size of a cubic error that gives the budget's -95 dBc HD3) at every corner, and the cases of ``tests/model_test.tcl`` in which model_step reads +1.000 % for CS 1 % high and -0.990 % for CF + CD 1 % high. The transistors' per-code error enters the model in the model_averaged bench, which prints held_sndr_db. The model bench runs no nine codes, so the sndr row's held mode carries none of it.
   * - R31
     - The OTA's second-stage current is not a multiple of the bias current. With the passives at the other extreme the OTA draws 237 to 539 uA, the output common mode sits 17 to 22 mV off VCM, and the loop, common-mode and noise benches print no figure there.
     - Serious
     - Left to later work: the second-stage current is to be set by the bias (PMOS sources from vbp, the CMFB acting in the first stage, or a replica of one output half servoed to VCM), with the common-mode loop's margin shown again.
     - Open: the crossings' ota_current, ota_gbw, phase_margin and cm_phase_margin rows, which stand in ``signoff/pending``.
   * - R32
     - Nothing checks the common-centroid placement. N units mirrored within their rows pass ``make layout``, extraction and LVS with the same wiring, yet turn a linear gradient g per tile into +/-1.5 g of element mismatch, which the model, drawing random units only, does not see. The corner and centre elements also share the undithered bottom blocks.
     - Serious
     - Left to later work: a check that reads each unit's position back from the GDS, a model case with linear and quadratic gradients by drawn position, and a placement slip as a second layout fault.
     - Open.
   * - R33
     - Every extracted unit has 4.233 fF (0.85 % of Cu) from its top plate to its own bottom plate, which CS carries and the schematic CD does not, so the gain error moved from -0.03 % to +0.8 % of its +/-2 % row.
     - Serious
     - Left to later work: CD drawn from the same tile in the same array, so that the term divides out of CS/CD.
     - Open: the gain_error row on the extracted array with CD drawn.
   * - R34
     - The two summing tracks have different neighbours. sump couples 41.1 fF to vrefp and 13.2 fF to vrefn, and sumn the reverse, which puts about 29 fF of reference difference on the differential summing node.
     - Minor
     - Left to later work: both summing tracks with the same neighbours once CD is drawn in the array.
     - Open.
   * - R35
     - The boot switch's oxide excess is spread over many devices. A thick-oxide ground device keeps Ron but the worst oxide then reads 2.027 V and the worst thin oxide 2.0004 V, and every node resting at a rail picks up 10 to 46 mV of edge coupling.
     - Minor
     - None in this cell. A boot rail below VDD, shared by the switches, is the change that remains, and is left to later work.
     - The boot_oxide and boot_oxide_headroom rows, in ``signoff/pending`` after three attempts.
   * - R36
     - Published figures do not all come from a run of the landed commit. The model's scripts changed after the recorded run, the sndr_typical row and its fault have not been through sign-off, the results table shows averaged_sndr as not run while the README quotes it, this table still listed R3, R5 to R8, R10, R17 and P4 as pending, and the tester run predates the OTA change.
     - Minor
     - The figures of the README, the datasheet and the tester run are regenerated from one clean-clone CI run, and the rows of this table are brought up to date with the files.
     - This table is up to date with the files. The README, the datasheet's tables and plots and the noise budget come from the clean-clone CI run of commit 6d3d5f2, which they name. The tester run was repeated at the circuit of that commit (``doc/tester_run.rst``).
   * - R37
     - The thermometer fault's comment says that every code gets one element too many, which is false for code 8, and the fault reruns a 382 s whole-circuit bench although the logic bench already checks every code in test mode. The phase gap, the worst oxide, the slew and saturation minima and the band entries are picked in ngspice control code without tests, ``scripts/post_stream.tcl`` has no missing-input case and model::check_walk has none.
     - Minor
     - The phase_gen, boot_switch, ota_open_loop, bias_zero and bias_ramp decks write their per-edge, per-device or per-run values, and a post script for each bench picks the worst with procedures in ``scripts/measure.tcl``. The figures are unchanged at tt and ff_hot (``signoff sim signoff/ardivo.toml BENCH --corner CORNER`` before and after), apart from three that moved by one in the sixth digit. The thermometer fault moves to the logic bench.
     - ``tests/measure_test.tcl`` (unequal values in both orders for every worst-pick, missing and garbled value files) and ``tests/post_test.tcl`` (each new post script and ``scripts/post_stream.tcl`` with missing and garbled data). The thermometer fault fails the logic_bench row on the logic bench, and ``tests/model_test.tcl`` holds model::check_walk cases (a good start, starts off level on either side, an off common mode, a missing, a garbled and a failed walk line).
   * - R38
     - The pending list lacks the held-level window of ``scripts/post_levels.tcl``, which ends on the next code's sample (74 to 109 uV high), although the failure notes call it listed.
     - Minor
     - The window is listed in ``signoff/pending``.
     - The held_level_window row of ``signoff/pending``.
   * - R39
     - The quantisation line of the budget took the step as 0.1 V. A 0.2 V step gives 4.9 uV through (1-z^-1)^2 at an oversampling ratio of 76.8, which the model prints.
     - Minor
     - The budget's quantisation line is corrected to 4.9 uV.
     - The model's printed quantisation term, 4.89 uV at every corner, against the corrected budget line in the README and the datasheet.
   * - R40
     - The layout script's offsets are bare numbers, and the 20 x 34 um tile and the 0.6 um track pitch have no reason given. The bias core's 1:1 PMOS mirror has no cascode (3.795 against 3.629 uA at tt), and vbcm, the tail's gate line, is kicked by the CMFB's refresh in every transfer phase.
     - Minor
     - Left to later work: named offsets with their reasons, a cascode in the bias core's mirror, and a quiet tail gate line.
     - Open.
   * - R41
     - The decks of one model run do not read the same mismatch draw, because ngspice draws in netlist order. CF reads 1.99977 pF in the feedback deck and 1.9995 pF in the step deck, and a CD unit 0.499977, 0.499941 and 0.499757 pF in three decks. The effect is 0.01 to 0.04 % today.
     - Minor
     - Every deck of one model run reads the same mismatch draw.
     - Each deck of a model run has the array as its first instance, and the noise, step, OTA gain, CF and CD figures come from one integrator deck, so they read one draw. Each deck prints some of the values it drew (``model: integrator deck reads ...``), which agreed between the capacitance and integrator decks on the samples run at tt and ss_cold.
   * - R42
     - At ss_cold a kit flip-flop cannot write the ratioed element-driver latch, so no element takes a 1.
     - Serious
     - Keeper switched off while φ2 is high.
     - latch_write rows (kit flip-flops on d), every corner and crossing, and the always_on_keeper fault.
