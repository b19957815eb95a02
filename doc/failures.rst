Design failures
===============

Each failure met while the design was built, with its cause and its fix.

The array's schematic was incomplete for sign-off
-------------------------------------------------

``signoff sim`` stopped with "the schematic of dac_array has no .subckt dac_unit". A listed cell is read on its own, so the parent's file must bring its children. ``cells/dac_array.spice`` now includes ``dac_unit.spice`` beside it, and the testbench fixture no longer includes the unit a second time.

The damping block cost a third of every transient
-------------------------------------------------

The first damping block used one boot switch for each unit capacitor and phase, 32 in all with about 290 transistors, to keep the output-side resistance of CD near 40 Ohm. The switches sit in parallel, so they were replaced by four switches of eight units' width each (``boot_switch`` scales every device and its boot capacitor with ``size``). A hand run of the stream deck cut to its first 6 us at tt fell from 60 s to 40 s of CPU, and ``signoff sim signoff/ardivo.toml stream --corner tt`` gave the same residual before and after (0.0226 against 0.0229 % FS).

XSPICE devices cut the transient time step
------------------------------------------

ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present, here the d_cosim encoder and its bridges, so every switching edge was taken in steps of about 10 ps. The configuration sets ``xtrtol=2``, which cut the CPU time of the same 6 us hand run from 40 s to 29 s. ``xtrtol=7`` was tried first and ran slower than the default, because steps were rejected at the digital events.

The kit-cell encoder missed flip-flop captures at the default tolerance
-----------------------------------------------------------------------

At reltol 1e-3 the synthesised encoder missed an edge in the second reset synchroniser stage (2 ns step limit) and drifted from the RTL view after 35 cycles (0.5 ns step limit). The configuration runs every bench at reltol 1e-4, where both views gave the same d[7:0] in all 98 compared cycles of a 100-cycle hand run at tt, ss_cold and ff_hot.

The whole-circuit benches were too long for CI
----------------------------------------------

The CI runs a stock build of ngspice that took 4.5 to 7 times the CPU time of the build used while designing (14.5 against about 2 CPU-minutes for one sample of the first supply bench at tt, and 62.5 against 11.5 minutes for the whole of ``.ci/run`` at commit 09ce73f). The levels bench (24 cycles a code) and the supply bench (50 cycles a code, eight mismatch samples at three corners) would have needed several CPU-hours. Both now extrapolate each settled level from a first-order fit to a few held samples, with the pole fitted too, so a code needs 10 cycles in the levels bench and 16 in the supply bench. On one ff_hot mismatch sample, 14-cycle supply blocks read a shift 0.006 % FS away from 20-cycle blocks, against the limit of 0.1 % FS.

A plain two-stage OTA fell short of the gain floor
--------------------------------------------------

With the lvt input pair and 1 to 2 um channels a plain two-stage OTA gave 57 to 78 dB in the hand runs made while the block was designed, below the 80 dB needed at mid-scale. Both stages now have lvt NMOS cascodes (biased from ``vbnc``), which lift the DC gain to 90 to 95 dB across the three corners (``signoff sim signoff/ardivo.toml ota_open_loop --corner CORNER`` at commit 0f84d05).

The first stage's common mode settled over hundreds of nanoseconds
------------------------------------------------------------------

The first-stage loads take their gate from the midpoint of two 2 MOhm res_high_po resistors across the stage outputs. Through the resistors alone a common-mode step settled over hundreds of nanoseconds, longer than a phase. A MIM capacitor across each resistor now carries the fast part of the step.

A 1 TOhm resistor could not hold the frozen loop bench
------------------------------------------------------

With the switches frozen, the summing nodes and vcmfb leak picoamperes through the off switches, and the solver resolves currents only to about 1 pA, so a 1 TOhm path to the transient's level left them volts away. Each floating node is instead held by a 100 GH inductor to a level source set from the transient at the same corner. It is a short at DC and above 6 TOhm at every frequency of the AC runs. The bench prints no phase margin unless the output common mode, the summing common mode and every OTA device's saturation match the transient, as the design review asks.

The OTA current followed temperature
------------------------------------

The weak-inversion constant-gm bias gives a current proportional to T/R, so the OTA drew 0.68 times its typical current at ss_cold and 1.38 times at ff_hot, and GBW cleared 25 MHz by only 3 % at ss_cold. A threshold-referenced branch (a wide nfet_01v8 in weak inversion, a follower and a res_high_po) now adds a current that falls with temperature. A current held flat made GBW fall at ff_hot, because the input pair's gm per microampere drops as it warms, so the sum is left rising by about 12 % a corner step: 273, 304 and 342 uA at ss_cold, tt and ff_hot, with GBW of 37.6, 32.2 and 31.5 MHz (``signoff sim signoff/ardivo.toml ota_open_loop --corner CORNER`` at commit 9853ac3).

The OTA current left its band at ff_hot
---------------------------------------

After the quieter first stage the OTA drew 295, 344 and 402 uA at ss_cold, tt and ff_hot (CI run of commit 7d840d5), 1 % over the 15 % band at ff_hot. Most of that spread is the resistor corner and the second stage, not temperature alone. The sign-off corners take res_high_po 14 % high at ss_cold and 15 % low at ff_hot, both bias branches go as 1/R, and the second stage's current is set by a few millivolts of difference between the load resistors' drop, the shift drop and the loads' body effect, so it rises as about the 1.6 to 1.9 power of the bias current. With typical resistors the old cell drew more at ss_cold (374 uA, crossing run at commit 0a89363) than at tt.

The second attempt weights vbp toward the threshold-referenced current (about seven tenths of it, with a fifth less of the core's copy), which gives 315, 350 and 393 uA with GBW of 30.2, 26.8 and 27.1 MHz and in-band noise of 7.83, 9.40 and 10.90 uV (CI run of commit fa2aed8). Lowering the current at ff_hot this way lowered the noise too, because the drivers and the nulling resistors set most of it. Three trials on the way were dropped, the first two run with ``signoff sim`` on trial cells and the third in a hand deck. A four-fifths share (349, 365 and 390 uA) met every sign-off row but drew 443 uA at ss_cold with typical passives, 1.22 times typical, because the threshold-referenced current only looks flat when the resistors are high at ss_cold. A share that kept typical at 346 uA left GBW at 25.96 MHz at ff_hot. Wider bias resistors widened the spread. The band now runs from 15 % under the new typical to the old ceiling of 397 uA. With typical passives at ss_cold the current is 399 uA, a crossing miss that stays listed.

The boot switch oxide is above VDD (open)
-----------------------------------------

At ff_hot the bottom plate of the boot capacitor undershot ground at the off edge, so the device that grounds it (``xground``) saw 2.079 V across its oxide against VDD = 1.98 V. The bench now writes the highest voltage across each device's oxide over a cycle, and ``scripts/post_boot_switch.tcl`` prints the worst of them and its place. The first attempt holds the bottom plate through the on edge and grounds it with a device three times wider, driven from a local inverter that rises fast and falls slowly. The worst oxide fell to 1.717, 1.838 and 2.011 V at ss_cold, tt and ff_hot, still 31 to 97 mV above VDD, from coupling onto the bottom plate, gate and cascode nodes at the edges (``signoff sim signoff/ardivo.toml boot_switch --corner CORNER`` at commit 9853ac3). The rows stay open.

The second attempt at the boot switch oxide missed too
------------------------------------------------------

The second attempt added a pull-up for the bottom-plate ground's gate that waits for the gate discharge, which removed the bottom plate's undershoot at the off edge, with a cancelling capacitor, a dummy device on the control node and a precharge of the gate from VDD. The best such cell reached 1.651, 1.814 and 1.990 V at ss_cold, tt and ff_hot, still above VDD, and its new devices were not yet in the bench's oxide list, so it was not kept. Two causes remain. The switch couples back through the kick device's gate onto its own phase line, which the bench drives through 200 Ohm, and lifts it 8 to 15 mV above VDD. And almost every device sits at exactly VDD while the switch is off, so any edge coupling onto a weakly held node (the control node, the ground device's gate, the gate node, the bottom plate) crosses the limit, and each fix moved the excess to another device. Stiffer phase drivers for the boot switches, or a switch whose off-state stress sits below VDD, is the next step.

The third attempt at the boot switch oxide missed, and the rows stay open
-------------------------------------------------------------------------

The third attempt tried three cells and one change outside the cell, and none was kept. A gate driver built as a latch across the boot capacitor, flipped by a MIM capacitor from onb, with no cascode and no discharge device, reached 2.16 to 2.76 V, and at ff_hot with a 3 x 3 um kick capacitor it never closed. The capacitor moves the control node by a fixed step while both plates move by the input plus the boot voltage. Gating the ground device straight from onb, without the local inverter, gave 1.903, 1.950 and 2.006 V at tt, ss_cold and ff_hot, because the bottom plate's undershoot at the on edge returned. Precharging the boot capacitor below VDD needs a level that the cell can't make on its own. Fed from an ideal source 0.3 V below VDD the switch still reads 414 to 610 Ohm at ss_cold, but a threshold drop, the only level the cell has without a static current, is 0.5 to 0.8 V there and takes it to 906 to 2266 Ohm, over the 1 kOhm limit. Stiffer phase drivers, the step that the second attempt named, change nothing. With the bench's drivers at 200, 50 and 10 Ohm the worst oxide stays at 1.838, 1.838 and 1.839 V at tt, 1.717, 1.729 and 1.729 V at ss_cold and 2.010, 2.012 and 2.012 V at ff_hot, because the excess comes from the cell's own nodes (the ground device's gate and the bottom plate at the edges), not from the line. These runs used the bench's circuit and corner headers from ``signoff sim signoff/ardivo.toml boot_switch --corner CORNER`` at commit d5ae3c9, with the cell or the driver resistance changed in a copy.

Late in the off phase the boot capacitor holds exactly VDD and every device gated by a phase line has a terminal on the other rail, so the cell has no node that sits below VDD without a static current or a second supply. The figures of the kept cell (1.717, 1.838 and 2.011 V) stay in the pending list as the best after three attempts. A supply for the boot switches a little below VDD, shared by the cells that use them, is the change that analysis leaves.

A weaker gate discharge let the boot switch float on
----------------------------------------------------

One step of that attempt weakened the gate discharge. It passed the lone switch bench, but inside the integrator at ff_hot it lost to the pull-up and left the gate at 0.8 V while off. The full-strength discharge was restored, and the boot switch bench now fails when a gate is not discharged while off.

The bias reached its current late on a slow supply
--------------------------------------------------

On a 10 ms ramp at ss_cold the bias current came within 2 % of its final value only at 1.546 V, because it still rose 3.4 % from 1.5 to 1.62 V. Longer output sinks barely helped, because the models' output conductance at a low drain voltage hardly falls with length. The devices that feed vbp now sit under lvt cascodes that hold their drains near 0.15 V, with the cascode gate from a branch of its own, and the core's wide device has an lvt cascode too. The rise fell to about 1 %, and the current is in band from 1.422 V (``signoff sim signoff/ardivo.toml bias_zero --corner ss_cold`` at commit a3863b0).

The quieter OTA broke the integrator's operating point
------------------------------------------------------

The first attempt at the noise budget gave the first-stage loads 600 um2 each, with gm about 0.7 of the input pair's, on a gate line of their own fed from vbp and vcmfb. Open loop it met every OTA budget, with 3.5 to 4.4 uV of input-referred noise in band. In the integrator the gain from vcmfb to the output common mode became very large, the loop bench's walk of vcmfb to its operating point diverged to 23 V, and the transient latched with both outputs at 0 V. The change was taken back, and the integrator's in-band output noise stayed at 20.2, 23.6 and 27.4 uV at ss_cold, tt and ff_hot against 11 uV (``signoff sim signoff/ardivo.toml noise --corner CORNER`` at commit 9853ac3). The whole-band thermal part sets most of it, from the loads, the input pair and the drivers.

The second noise attempt needed a new operating-point search
------------------------------------------------------------

The second attempt keeps the drivers mirroring the loads. Each load has a res_high_po source resistor with about 0.18 V across it, which cuts its thermal and 1/f noise, and a small PMOS current (``xshift``) lifts the loads' gate line by the same drop. The input pair grew to 400 um2 each, the Miller capacitors to 48 x 48 um, and a differential MIM capacitor across the outputs holds down the second stage's noise. With 0.25 V across the resistors the output common mode of the frozen benches moved 15 mV at ss_cold, because the shift device and the resistors track differently, so the drop was cut to 0.18 V. A short nulling resistor with the differential capacitor took the OTA's phase margin to 50 to 53 degrees, so a 3-square resistor was kept, and 52 um Miller capacitors cut the slew at ss_cold to 8.8 V/us, so 48 um was kept. A loop that trimmed the shift current from a replica of the drivers latched the integrator at every corner and was dropped. The outputs now move by thousands of times any vcmfb error, so the Newton walk of vcmfb in the loop and noise benches diverged, and both benches now bisect vcmfb instead. The in-band noise is 7.75, 9.39 and 10.91 uV at ss_cold, tt and ff_hot (``signoff sim signoff/ardivo.toml noise --corner CORNER`` at commit b401192). The OTA current rose to 294, 346 and 401 uA, 1 % over the 15 % band at ff_hot, and the loop bench now takes 4 to 7 CPU-minutes for its bisection.

The open-loop bench stalled on its coupling capacitors
------------------------------------------------------

The 1 F capacitors that close the OTA's DC loop in ``benches/ota_open_loop.sp`` stalled the transient for 300 s at tt, with either integration method, and ``reset`` restores them. They are now altered after the reset. An OTA-alone probe with an ideal CMFB also found a latched operating point at ss_cold, so the bench starts from a mid-scale ``.nodeset``.

A fixed pole moved the supply step at ss_cold
---------------------------------------------

The supply bench extrapolates each level from a first-order decay. With its pole fixed at 2/3, the code step left part of itself in the level at ss_cold, whose pole is about 0.665, and the shift read -0.098 % FS. The fit now searches the pole from 0.55 to 0.8 and reads +0.0022 % FS there, with the step and its return agreeing.

The co-simulated encoder moved a held level by 84 uV
----------------------------------------------------

When the static-code benches moved from the co-simulated encoder to PWL bits, the code 8 level of the levels bench moved by 79 uV, more than the 32 uV allowed for a cost cut. A 12-cycle run at code 8 showed the cause: at reltol 1e-5 the two decks agree within 2.8 uV, and at the bench's 1e-4 the PWL deck is within 7 uV of that while the co-simulated deck is 84 uV off. The cut was kept. The stream bench still co-simulates the encoder and can carry an error of that size at a held code 8.

The start-up band sat on the ideal level
----------------------------------------

With the drawn array the gain moves by about 0.8 %, and the start-up bench's output, settled at 0.4032 V for code 6, never entered a 1 mV band around the ideal 0.4 V. The band now sits on the output's own settled level, and no figure is printed unless that level lies within 2 % of the ideal one.

Magic's full rules caught two met1 spacing errors in the first drawn tile
-------------------------------------------------------------------------

A source jog began 0.135 um from the opposite source-drain strip, and the via1 pad on each gate pad rose 0.025 um above the generator's pad to the same spacing (met1.2). Each jog now starts at its own strip's edge and each gate via is centred 0.19 um below the pad's top. ``signoff run signoff/dac_array.toml`` then passed Magic's and KLayout's DRC.

The extraction counted each MIM top-plate contact as wiring
-----------------------------------------------------------

Magic counts met4 over met3 as wiring capacitance even where capm lies between them, so a top-plate contact over the whole plate put 22.5 fF (4.5 % of Cu) from each top plate to its own bottom plate in the extracted netlist, and the gain error at tt moved from -0.03 % to +1.24 %. The contact now covers a tenth of the plate (the generator's ``ccov`` of 10), which leaves 4.2 fF (0.85 %) and a gain error of +0.80 % at tt (``signoff sim signoff/ardivo.toml levels --corner tt`` on the extracted array at commit 761828a). The remainder is left in the netlist as extracted.

The summing buses coupled to their neighbours
---------------------------------------------

In the first drawn array the met1 tracks ran in port order, which put 53 fF between sump and sumn and 56 fF between p2 and sump. The tracks were reordered so that only the supplies and references lie beside the summing tracks, and p2 to sump fell to 5 fF.

A directory hid the layout target
---------------------------------

``make layout`` did nothing at first, because the folder ``layout/`` exists and make took the target as up to date. The target is declared phony in ``layout/layout.mk``.

The model's unit charges scattered more than the mismatch
---------------------------------------------------------

The model bench first read each element's charge from a 23-cycle transient of the extracted array. Read in one window a cycle, the units spread by 0.1 to 0.2 % at nominal, because bottom-plate coupling into the summing buses carried over between cycles. Two windows an element removed that, but at the configuration's reltol of 1e-4 the integration still scattered by 0.05 to 0.1 %, above the mismatch itself (0.03 %). At reltol 1e-7 the scatter fell to about 0.005 %, but the deck then cost 85 to 95 s of CPU, a third of the model bench, and reltol 1e-8, or abstol 1e-15 with chgtol 1e-18, stopped with "timestep too small".

An AC run of the frozen array took half a second but read every unit about 0.27 fF (0.054 %) larger than the transient. That difference is real charge, not integration error. The transient did not move with trtol 1 and moved by only 0.01 fC on eight elements between reltol 1e-6 and 1e-7, and the three parts below add up to the difference. About 0.18 fF is the reset switch's channel charge, which splits differently when the PMOS holds the bottom plate on VREFP, so the isolated top plate sits 0.29 mV higher after a VREFP sample. Another 0.045 to 0.087 fF is the top plate's coupling to its own element's gate lines, which stand at other levels in the two bit states when the reset switch opens. The last 0.01 to 0.04 fF is the bottom plate's direct coupling into the summing track, which an AC run counts and the next sample phase takes back.

The capacitance deck now takes each unit's linear part from AC runs in which VREFP and the element's gate lines step as its bit does, with the sample configuration subtracted from the transfer configuration. The reset switch's part, 0.17 fF at every unit at tt and 0.34 fF at ff_hot, comes from single-transfer transients of all eight elements at once, and a third transient with the outputs apart gives CD. The deck costs 8 to 11 s of CPU against 92 to 95 s before. Its units agree with the old deck's within 0.008 % at tt and 0.017 % at ff_hot, at nominal and on mismatch samples alike. That is the old deck's own error, because it fell on the same four units at every draw (P3, P7, N0 and N4 read low) and the new deck reads each point-symmetric pair of units equal at nominal. The SNDR did not move on any of those runs. Note that a deck run by hand must read the sign-off run's ``.spiceinit`` (through ``SPICE_USERINIT_DIR``), because without it the same seed draws other mismatch values.

The model's step started from a clipped output
----------------------------------------------

The step deck first started from the noise deck's operating point. In a mismatch sample the OTA's offset left both outputs clipped near -1.43 V differential, and sample 1 read a step error of -6.5 %. The deck now walks the differential input to a zero start and fits the offset of each transfer.

The output common mode of a mismatch sample missed its band
-----------------------------------------------------------

On mismatch sample 2 the model's frozen noise deck, whose text comes from the noise bench, ended with the output common mode at 0.911 V at tt, outside its check of VCM within 10 mV, so the bench printed no figure and the sndr and shaping_gain rows stayed open. The switched-capacitor common-mode feedback puts the output common mode off VCM by exactly as much as vcmfb must move from vbp to balance the second stage. Operating points with the mismatch of one device at a time removed (its instance given a huge ``mult``, which the kit's models use only in the mismatch term) put almost all of sample 2's +12.9 mV on the single stage-one shift source, a w=1 l=6 device at about 0.15 uA. The output common mode moves by about 2.5 mV for each 1 % of its current. The same sample read +19.0 mV at ss_cold. The shift source is now nine such units, three strings of three, which keeps the unit's corner behaviour, and the sense resistors are 5 % longer to restore the level that the strings' body effect took off. A single device of the same area at l=12 or l=18, or strings of wider units, moved the output common mode between corners by up to 20 mV, because it falls in other model bins. The operating points of the 24 samples then stay within -6.7 to +7.6 mV of VCM, with the largest single term 4 mV from the bias diode.

Two planted circuit faults for the model did not move it
--------------------------------------------------------

First-stage loads drawn at a quarter of their size moved the output common mode to 0.778 V, so the noise deck failed, and a crash is no catch. An input pair drawn small (w=140 l=0.35) left the SNDR at 86.05 dB. Nulling resistors drawn ten times long gave 83.27 dB at tt and are kept as the planted fault.

The test-mode levels read the next code
---------------------------------------

The first fit of the test-mode bench read element 7 at 201.40 mV against about 201.59 mV for the others. The last held sample of each code is taken while the elements sample the next code, which moves it by about 27 uV for each element that switches. Those samples are now left out of the fit. ``scripts/post_levels.tcl`` still ends its window on such a sample, which lifts the held levels of codes 0 to 7 by 74 to 109 uV and code 8 by -10 uV at tt. That is not yet mended, and it is finding R38 of the design review.

The tester deck lost the damping capacitors' names
--------------------------------------------------

ngspice's ``show`` cuts device names after 21 characters, so the first 23-minute tester run could not find the damping capacitors. They are now printed by name, and the post script fails on any array name longer than 21 characters.

Noise spectra were looked up under fixed plot names
---------------------------------------------------

The noise bench's many operating points number ngspice's plots, so the spectra were not under noise1 and noise3 but noise94 and noise162. The deck now returns to each noise plot with ``setplot previous``.

The logic bench read known outputs as unknown
---------------------------------------------

Icarus 13's ``$isunknown`` flagged known outputs, so the bench uses a reduction XOR instead. A reset release that waited for the next falling edge skipped an edge, and the block-split tracker then read a split of 2. The reset test's first sample, 2 ns after the assert, found nine unknown bits in the kit-cell view, because the reset had not yet passed the unit-delay buffers. It now samples a twentieth of a period after the assert. The flow's slack parser took "INF" as a number and now accepts digits only.

CI ran the included bench lists as configurations
-------------------------------------------------

The Makefile's sign-off loop skipped only the limits and row files, so after the three configurations it ran ``signoff/logic.benches.toml``, which is an include of the main configuration, and signoff stopped with a configuration error. The loop now skips ``*.benches.toml`` too.

The model's noise deck wrote into the project's root
----------------------------------------------------

The model bench runs ngspice from the project's root, and the noise deck's text, taken from the noise bench, ends with the ``wrdata`` lines that write the datasheet's noise spectra. Every model run therefore wrote and overwrote two files in the root. The model bench now runs each tool from its own run folder, where those files land.

The averaged-mode deck stops at ss_cold (open)
----------------------------------------------

In the CI run of commit ab932f3 the model_averaged bench at ss_cold stopped on its own start check, because the walk that sets the integrator deck's starting level left the output 11.7 mV off its starting level. The same walk lands within 1.4 mV at tt and ff_hot. The check is kept, and the averaged_sndr stretch row has no figure at ss_cold until the walk is mended.

The datasheet plots could not read the model's spectrum
-------------------------------------------------------

``scripts/datasheet_plots.tcl`` asked for the spectrum header exactly, but the model bench writes the column names followed by a comma and the output mode and noise source, so ``make datasheet`` stopped on the first model spectrum it was given. The reader now takes the column names before the first comma, and a test case with the model's header was added.

The model's fault took most of an hour
--------------------------------------

Planted against the sndr row, the long nulling resistors were caught on all 24 mismatch samples (81.7 to 84.9 dB) in the CI run of commit ab932f3, but the fault check gives each fault a share of the cores, and the 24 model runs went two at a time for 51 minutes. The fault now fails the project's sndr_typical row, one model run at tt with nominal units, which the patched copy misses at 83.29 dB.

The loop bench simulated the integrator twice
---------------------------------------------

The loop bench kept the integrator cell with its own array beside an opened copy, so that the opened copy's transient levels could be checked against the cell's, and every operating point of its walks solved both. On the machine of the CI run of commit ab932f3 it took 487 s at tt and 545 s at ff_hot, and 469 and 518 s in the dac_array configuration, against about 50 s for the noise bench, which walks the same operating points with one copy. The bench now holds one copy of the integrator and its array, opened at the OTA outputs by the injection sources, which carry 0 V in the transient and the operating points. ``tests/deck_copy_test.tcl`` holds that copy equal to the integrator cell element by element in place of the transient comparison, and every other check of the bench stays. The bench now takes 43, 51 and 38 s at tt, ss_cold and ff_hot (44 and 37 s in the dac_array configuration at tt and ff_hot), and each of the eight margins at tt and ff_hot, in both configurations, moved by at most 0.001 deg.

The run-time table counted queued runs
--------------------------------------

``scripts/run_times.tcl`` timed a deck's run from the deck's file to the log's last write. signoff writes every deck of a bench before the first run starts, so a mismatch sample that waited for a core counted its wait: the second of two supply samples run one after the other read 479 s against 209 s of its own. A run is now timed from its log's creation, which the file system keeps, and from the deck only where it keeps none.

Shorter supply blocks moved the edge readings
---------------------------------------------

The supply row's 24 mismatch runs are the largest part of CI, about 200 s a run at tt and 210 to 270 s at ff_hot. Two shorter schedules were run on mismatch samples 1 and 2 at tt (``signoff sim signoff/ardivo.toml supply --corner tt --samples 2``) against the bench as it stands, and both stay out. With 15-cycle code blocks and windows of four samples (53 cycles in all), the code 0 return read -899.5 and -909.6 uV against -408.5 and -425.9 uV, and the row's figure moved from -0.0255 and -0.0266 to -0.0562 and -0.0569 % FS, because every window after a code change still sits on millivolts of the integrator's tail, which four samples extrapolate less well than five. With the first step three cycles earlier and the blocks unchanged (61 cycles), the figure moved by under 0.0001 % FS, but the code 4 step read -112.5 against +17.1 uV on sample 1, more than a tenth of the row's margin (0.0052 % FS, 83 uV), because the output still drifts by about 10 uV a cycle after reset when the first step comes. They would have saved 5 and 17 % of the cycles.

Looser current and charge tolerances (``abstol=1e-10 chgtol=1e-13``) on the same samples at tt, ss_cold and ff_hot cut the run by 36 to 47 % and stay, in runs of one thread with other work on the machine. The table gives every edge's shift in microvolts with the default tolerances and with the looser ones.

.. list-table::
   :header-rows: 1

   * - edge
     - tt, sample 1
     - tt, sample 2
     - ff_hot, sample 1
     - ff_hot, sample 2
     - ss_cold, sample 1
     - ss_cold, sample 2
   * - code 4 step
     - +17.1 / +10.8
     - +10.6 / +13.5
     - -0.6 / +8.6
     - +13.6 / +15.1
     - +8.7 / +35.4
     - +14.3 / +38.0
   * - code 4 return
     - +173.8 / +172.0
     - +168.2 / +166.5
     - +178.4 / +179.5
     - +193.9 / +194.9
     - +146.8 / +167.8
     - +140.6 / +154.5
   * - code 0 step
     - +136.3 / +111.0
     - +118.2 / +102.3
     - -136.5 / -150.9
     - -134.7 / -158.1
     - +76.9 / +122.5
     - +70.1 / +65.4
   * - code 0 return
     - -408.5 / -430.3
     - -425.9 / -431.4
     - -734.0 / -748.1
     - -736.2 / -741.9
     - -374.3 / -343.1
     - -382.8 / -394.5
   * - code 8 step
     - -127.4 / -99.4
     - -124.2 / -143.8
     - +126.5 / +119.9
     - +168.4 / +153.5
     - -71.4 / -82.5
     - -85.6 / -80.0
   * - code 8 return
     - -112.3 / -92.3
     - -116.7 / -144.8
     - +140.1 / +135.7
     - +173.3 / +170.7
     - -61.9 / -46.1
     - -57.3 / -50.2
   * - supply_step (% FS)
     - -0.02553 / -0.02690
     - -0.02662 / -0.02696
     - -0.04588 / -0.04675
     - -0.04601 / -0.04637
     - -0.02340 / -0.02145
     - -0.02392 / -0.02466
   * - run time (s)
     - 199 / 121
     - 198 / 127
     - 270 / 144
     - 209 / 125
     - 234 / 136
     - 233 / 144

No edge moved by more than 46 uV and no figure by more than 0.0020 % FS, against a tenth of the row's margin of 83 uV (0.0052 % FS).

The same tolerances on the other whole-circuit benches
------------------------------------------------------

At ff_hot, where the function row has the least margin, the stream bench read a residual of 0.042380 % FS with the default tolerances in 452 s and 0.042386 % FS with the looser ones in 285 s (``signoff sim signoff/ardivo.toml stream --corner ff_hot``), against a tenth of the row's margin of 0.0058 % FS. The residual's rms moved from 0.020540 to 0.020539 % FS and the fitted offset from 0.0893 to 0.0885 mV, and the fitted gain stayed at 1.00854. At tt the residual read 0.021570 % FS in 493 s and 0.021485 % FS in 285 s, and at ss_cold the looser tolerances read 0.041613 % FS in 310 s against 0.0416 % FS in the CI run of commit ab932f3. The bench keeps the looser tolerances.

The power bench at tt read 0.829161 mW in 664 s with the default tolerances and 0.829369 mW in 424 s with the looser ones, against a tenth of the row's margin of 0.037 mW, and keeps them too.

The test_mode bench at tt took 372 s with the default tolerances and 211 s with the looser ones. The smallest element step read 201.5775 and 201.5750 mV, the largest 201.5952 and 201.5996 mV, and the residual 0.011562 and 0.011629 % FS, against tenths of the rows' margins of 0.58 mV, 0.27 mV and 0.0088 % FS, and the pattern errors (0) and the shaped cycles after the return (14) were the same. The bench keeps the looser tolerances.

The settle bench at ff_hot, where the settling row has the least margin, read 68.35 ns in 113 s with the default tolerances and 68.65 ns in 86 s with the looser ones, against a tenth of the row's margin of 7.2 ns, and keeps them.

The levels bench at tt took 324 s with the default tolerances and 232 s with the looser ones, and its rows moved little (smallest step 1.00747 and 1.00751 LSB, gain error 0.7873 and 0.7885 %), but the held transfer's HD3 moved from -98.06 to -104.4 dBc and the averaged transfer's from -89.81 to -88.92 dBc. Those figures rest on level errors of a few microvolts, so the levels bench keeps the default tolerances.

The startup bench was tried with the same tolerances and keeps the defaults. At tt and ff_hot the start-up time moved by 0.005 and 0.002 us and the run fell from 145 to 93 s, but the clean-clone CI run of commit 6c5f599 read 6.235 us at ss_cold, where the bias current entered its 2 % band at 16.2 us against 3.41 us with the defaults (``signoff sim signoff/ardivo.toml startup --corner ss_cold`` on both decks). The cause was not traced. The bias branches carry a few microamperes, where an absolute current tolerance of 0.1 nA is no longer small. Each tolerance change is therefore shown at every corner before it stays.

The model's noise and step decks walked the same start twice
------------------------------------------------------------

The model bench ran the noise bench's deck and its own step deck on the same fixture, and each spent a third of its CPU on the walk to its starting point and its clocked transient (62 and 64 s at tt). The model_averaged bench did the same with its own copy of the noise deck. The noise bench's level reads now come from the last code 4 cycle of the integrator deck's own transient (cycle 7 of the step, against cycle 12 of the noise bench's transient), and its frozen phases run after the feedback figures with the bench holds opened again. The noise figures agreed to six digits at tt and on ff_hot mismatch sample 2, and the model's figures were unchanged.

The averaged deck also walked every code from nothing. Each code after the first now starts from the last code's levels with four Newton steps, which leave it within 16 nV of its level. The settled held levels then moved by up to 2.5 uV at tt (level_error_uv 6.91 against 8.74 uV), which is the scatter of the transient at the bench's reltol of 1e-4, not a change in the start.

The integrator decks do not set ``klu``. ngspice refuses ``.noise`` under KLU with an error, and ``option sparse`` before each ``.noise`` brings the right figures back, but KLU made the deck no faster. In hand runs of the step deck at tt (wall time, with other runs on the machine) the walk took 16.4 s with KLU against 16.1 s without, the OTA gain steps 24 s against 19 s, and the 13-cycle transient 28.8 s with KLU, about what the sparse solver takes for it (2 s a cycle).

The model's step transient was held to a 0.5 ns step
----------------------------------------------------

The integrator deck's 12.5-cycle step transient took 12,377 accepted points at tt, 7,743 of them at the 0.5 ns maximum step rather than where the circuit moves, and 25.0 s of CPU in a hand run of the deck cut after its transient. The step deck now takes a 2 ns maximum step, which leaves 6,605 points and 14.7 s. Two other settings were tried in the same hand runs and dropped. An 80 ns limit, in effect none, took 12.1 s but moved the held levels after the step by up to 15.8 uV. KLU made the transient slower, 28.1 s at 2 ns and 35.3 s at 80 ns, so the deck keeps the sparse solver and its ``.noise`` runs are untouched.

The held levels of the 2 ns deck lie within 1.2 uV of the 0.5 ns deck at every cycle, and a 0.25 ns deck lies 2.9 uV from the 0.5 ns one, so the change is within the transient's own scatter at the bench's reltol of 1e-4. The table gives the figures with the 0.5 ns and the 2 ns step (``signoff sim signoff/ardivo.toml model --corner CORNER --samples 0`` on commit 548403d with the step changed in a copy, against the clean-clone CI run of commit 02b7cf7). The deck CPU at tt is a same-machine run of the unchanged bench, and at ss_cold and ff_hot it is the CI run's.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - step_error_pct
     - 0.0402 / 0.0399
     - 0.0464 / 0.0464
     - 0.0346 / 0.0343
   * - sndr_db
     - 87.576 / 87.576
     - 88.981 / 88.981
     - 86.388 / 86.388
   * - noisy_sndr_db
     - 87.921 / 87.921
     - 89.295 / 89.295
     - 86.754 / 86.754
   * - settling_ppm
     - 0.161 / 0.199
     - 0.0044 / 0.0105
     - 0.445 / 0.500
   * - largest held level shift (uV)
     - 1.2
     - 0.3
     - 0.6
   * - expected_noise_uv
     - 16.151 / 16.151
     - 13.488 / 13.488
     - 18.732 / 18.732
   * - integrator deck CPU (s)
     - 91.5 / 82.1
     - 99.7 / 81.3
     - 94.7 / 74.3

The step error moved by at most 0.0003 %, against a tenth of the row's margin of 0.045 %, and the SNDR and every noise part read the same to the last printed digit. The settling figure has no row of its own. It enters the model as the share of a transfer left unsettled, and the SNDR that carries it did not move.

A looser step moved the averaged-mode figures
---------------------------------------------

The averaged deck's nine code transients have the same 0.5 ns limit, and it stays. The averaged_sndr row has a margin of 0.24 dB at ss_cold and 0.25 dB at ff_hot, and its figure and level_error_uv rest on averaged less held differences of a few microvolts that scatter with any change of the time points. The table gives both figures against the 0.5 ns deck (``signoff sim signoff/ardivo.toml model_averaged --corner CORNER --samples 0`` on commit 548403d with the step changed in a copy, against the clean-clone CI run of commit 02b7cf7).

.. list-table::
   :header-rows: 1

   * - step
     - averaged_sndr_db, tt
     - level_error_uv, tt
     - averaged_sndr_db, ss_cold
     - level_error_uv, ss_cold
   * - 0.5 ns
     - 86.292
     - 8.73
     - 85.241
     - 3.14
   * - 0.25 ns
     - 86.213
     - 7.00
     - 85.270
     - 3.18
   * - 1 ns
     - 86.234
     - 8.10
     - 85.194
     - 3.03
   * - 2 ns
     - 86.099
     - 5.93
     - not run
     - not run

The 2 ns deck moved averaged_sndr by 0.19 dB at tt, against a tenth of the margin of 0.13 dB, and level_error_uv by 2.8 uV against 2.1 uV. The 1 ns deck cut the deck's CPU from 195 to 171 s at tt, both run on one machine, but moved averaged_sndr at ss_cold by 0.047 dB against 0.024 dB. A finer 0.25 ns step moved it by 0.029 dB, so the figure's own scatter at the bench's reltol already exceeds a tenth of its margin at ss_cold. A cut to this deck's step can only be judged once the margin grows or the scatter falls.

The supply bench takes a 5 ns step limit
----------------------------------------

With a 2 ns maximum step the supply bench took about 26,200 accepted points a run, and at the limit most of them fell in the quiet part of each phase. A 5 ns limit leaves about 20,900. Run side by side by hand, the deck of ss_cold sample 1 took 170.2 s of CPU with the 2 ns limit and 152.2 s with 5 ns. The cut was judged as the looser tolerances were, on mismatch samples 1 and 2 at tt, ss_cold and ff_hot (``signoff sim signoff/ardivo.toml supply --corner CORNER --samples 2``, the 5 ns runs on commit 548403d with the step changed in a copy). The table gives every edge's shift in microvolts with the 2 ns and the 5 ns limit, and each run's wall time in the same-machine runs with other work on the machine.

.. list-table::
   :header-rows: 1

   * - edge
     - tt, sample 1
     - tt, sample 2
     - ff_hot, sample 1
     - ff_hot, sample 2
     - ss_cold, sample 1
     - ss_cold, sample 2
   * - code 4 step
     - +10.8 / +27.4
     - +13.5 / +15.2
     - +8.6 / +1.9
     - +15.1 / +13.6
     - +35.4 / +11.1
     - +38.0 / +20.7
   * - code 4 return
     - +172.0 / +178.1
     - +166.5 / +169.3
     - +179.5 / +177.7
     - +194.9 / +195.1
     - +167.8 / +149.5
     - +154.5 / +143.9
   * - code 0 step
     - +111.0 / +115.1
     - +102.3 / +100.9
     - -150.9 / -146.4
     - -158.1 / -156.7
     - +122.5 / +82.5
     - +65.4 / +75.1
   * - code 0 return
     - -430.3 / -423.1
     - -431.4 / -436.0
     - -748.1 / -753.2
     - -741.9 / -748.0
     - -343.1 / -365.2
     - -394.5 / -371.6
   * - code 8 step
     - -99.4 / -61.4
     - -143.8 / -98.0
     - +119.9 / +135.6
     - +153.5 / +149.4
     - -82.5 / -62.1
     - -80.0 / -63.7
   * - code 8 return
     - -92.3 / -74.0
     - -144.8 / -105.2
     - +135.7 / +148.0
     - +170.7 / +164.8
     - -46.1 / -61.1
     - -50.2 / -70.3
   * - supply_step (% FS)
     - -0.02690 / -0.02644
     - -0.02696 / -0.02725
     - -0.04675 / -0.04707
     - -0.04637 / -0.04675
     - -0.02145 / -0.02282
     - -0.02466 / -0.02322
   * - run time (s)
     - 136 / 121
     - 130 / 125
     - 149 / 118
     - 143 / 121
     - 148 / 152
     - 145 / 150

No edge moved by more than 46 uV and no figure by more than 0.0014 % FS, against a tenth of the row's margin of 83 uV (0.0052 % FS). The ss_cold pair ran while the machine was busier, and the hand runs give the cut's CPU there. A 4 ns limit was not run.

The noise and loop benches take a 2 ns step limit
-------------------------------------------------

The noise and loop benches run the same 12.5-cycle transient at code 4 to set the levels of the frozen phases, and it now takes a 2 ns maximum step in both. The levels read at the end of each phase moved by at most 4.7 uV at tt, and noise_inband with its three parts, phase_margin and cm_phase_margin read the same to the last printed digit at tt, ss_cold and ff_hot (``signoff sim signoff/ardivo.toml noise loop --corner CORNER`` on commit 548403d with the step changed in a copy, against the unchanged benches). The loop bench already sets ``klu`` and has no ``.noise``, and the noise bench keeps the sparse solver for its ``.noise``. With other work on the machine, the wall time went from 52, 63 and 53 s to 44, 52 and 41 s for the noise bench at tt, ss_cold and ff_hot, and from 62, 71 and 52 s to 43, 47 and 40 s for the loop bench.
The first Newton walk stalled on a mismatch sample
--------------------------------------------------

The start and frozen-phase walks of the noise and loop benches and of the model's integrator and averaged decks bisected vcmfb and the summing level in 150 to 280 operating points a deck. The first change took safeguarded Newton steps on both levels together from the start, each level bisected in its bracket while its output was clipped or when its Newton step would leave the bracket. It kept the figures of the noise, loop and model benches at every corner, but on ss_cold mismatch sample 1 the walk stalled with the common mode 0.5 V off (``signoff sim signoff/ardivo.toml model --corner ss_cold --samples 2`` at commit 204a99e). The vcmfb bracket had been narrowed while the OTA offset held the differential output clipped, and once the summing level unclipped it, the root of vcmfb lay tens of millivolts away, outside the bracket. Opening both brackets again after every bisection made the two levels chase each other on a behavioural stage built like that sample. A Newton step on a singular Jacobian also printed a divide error, which fails the model bench.

A walk from far off now moves one level at a time, with the other held, so that its bracket holds (``decks::walk_steps`` in ``scripts/model_decks.tcl``, pasted into ``benches/noise.sp`` and ``benches/loop.sp``). The benches' start walks move vcmfb alone, as the bisection did, and the model's start then walks the summing level, vcmfb and both together. Only the walks that start near their levels move both, and there a Newton step that points past an end of the vcmfb bracket opens that end again. Every division is guarded. Both samples then walked in 3 to 11 steps a stage and gave the sndr of the CI run of commit 02b7cf7 (89.011 and 89.002 dB). ``tests/model_test.tcl`` walks a clipping stage whose vcmfb root moves 10 mV with the differential output's clipping.

The averaged figures scatter with the walk's last nanovolts
-----------------------------------------------------------

With the walks of commit 204a99e the model_averaged bench read level_error_uv 6.48 against 8.73 uV and averaged_sndr_db 86.150 against 86.292 dB at tt, and averaged_sndr_db 85.312 against 85.251 dB at ff_hot, each just over a tenth of its row's margin (2.13 uV, 0.129 dB and 0.025 dB). Every other figure of the noise, loop and model benches stayed within a tenth of its margin. The new walk leaves the first code's start within 10 nV of its level, as the old one did, but not at the same nanovolts, and every later code starts from it. The old walk was run again with the first code's summing level moved by 1 pV, about 20 nV at the output, and read 6.64 uV and 86.112 dB at tt (``signoff sim signoff/ardivo.toml model_averaged --corner tt --samples 0`` on commit 548403d with that change). Both figures therefore rest on held levels that scatter by a few microvolts with the transient's time steps at the bench's reltol of 1e-4, whatever sets the start.

With the walks of commit 35ca458 the bench read 7.55, 3.05 and 14.92 uV and 86.213, 85.245 and 85.268 dB at tt, ss_cold and ff_hot, within a tenth of each margin, but a later change of the start can move them by as much as the 1 pV trial did. A tighter transient would steady them, and its lines belong to the transient settings, not to the walks.

The Verilator build wrote its log before its folder existed
-----------------------------------------------------------

The first clean-clone CI run after the model's spectrum record moved to Verilator stopped in ``make`` within seconds, because the Verilator rule sent its log to ``build/model/`` before any rule had made that folder. The working copy had it from earlier builds, so no run there showed the slip. The rule now makes the folder first, and the next clean-clone run, of commit 673981a, passed.

The kit-cell encoder could not write the element-driver latches when cold
-------------------------------------------------------------------------

At ss_cold the whole circuit with the kit-cell encoder did not convert: no element-driver latch took a 1, so every element stayed at 0. The latch was ratioed. Its keeper (0.42/1, always on) held q low against the pass gate, and with the output resistance of a _1 flip-flop in the path q reached only 0.57 V while φ2 was high, under the latch inverter's threshold, and fell back when φ2 ended. The benches that hold codes drive d[7:0] from ideal PWL sources and the stream bench from the RTL view's output bridges, and the one bench that joins the kit-cell encoder to the core (power) runs at tt, where the latch writes, so no bench showed it.

The latch bench now feeds each element driver from the flip-flop that the encoder's cell netlist uses for it. Before the circuit was changed, ``signoff sim signoff/ardivo.toml latch`` read 40 wrong writes of 64 (every write of a 1) with the latch node at 34.81 % of VDD at ss_cold, and 40 and 38.26 % at tt with -40 C and 1.62 V, against none and 100 % at tt (commit b05f09f).

Each keeper leg now has a series device gated by φ2 or φ2b, so the keeper is off while the pass gate writes, and the keeper devices are drawn at the minimum size because no ratio is left to meet. ``signoff sim`` of the latch bench at commit 6d3d5f2 read no wrong write and the latch node at 100 % of VDD at tt, ss_cold and ff_hot, at the five corners of ``sweeps/crossings.toml``, at ss_cold with -20 C, at tt, sf and fs with -40 C and 1.62 V, and at ss_cold with a 1.98 V supply. A hand run of the ss_cold deck with 100 kOhm in series with every d read the same. Hand runs of the power bench's deck from the CI run of commit 6d3d5f2, with the outputs saved, converted the stream with the kit-cell encoder at tt and at ss_cold. The held outputs of cycles 10 to 19 after reset agreed within 0.52 mV (0.032 % FS), and the latches of d0 and d4 held their bits at every read. The planted fault ``tests/faults/always_on_keeper.patch`` puts the always-on long keeper back, and a patched copy read 40 wrong writes at ss_cold. A keeper clocked by the swapped phase lines was tried first as the planted case, but it wrote every latch at all three corners, so it was not kept.

The driver's two new devices come before the array in the core's netlist, and ngspice draws mismatch in netlist order, so the whole-circuit benches now read other draws of the array on the same seeds. The worst supply_step moved from -0.0278, -0.0247 and -0.0479 to -0.0271, -0.0248 and -0.0472 % FS at tt, ss_cold and ff_hot (clean-clone CI runs of commits 673981a and 6d3d5f2), and the tester run's drawn weights changed with it.

The levels, supply and settle benches still drive d[7:0] with no output resistance. The latch bench carries the kit-cell drive at every corner and at the crossings, and the power bench at tt.
