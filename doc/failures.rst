Design failures
===============

Each failure met while the first cut was built, with its cause and its fix.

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

The OTA current follows temperature
-----------------------------------

The weak-inversion constant-gm bias gives a current proportional to T/R, so the OTA draws 0.68 times its typical current at ss_cold and 1.38 times at ff_hot. Typical was set to 296 uA so that ff_hot stays at 409 uA, under the 420 uA budget, which leaves a GBW of only 25.8 MHz at ss_cold against the 25 MHz target (the same ota_open_loop runs). A temperature-compensating term in the bias is the fix planned for the corner work.

The boot switch overshoots VDD at ff_hot (open)
-----------------------------------------------

At ff_hot the bottom plate of the boot capacitor undershoots ground at the off edge, so the gate-drain voltage of the device that grounds it (``xground``) reaches 2.08 V against VDD = 1.98 V for under 1 ns, in a hand transient of the switch made while it was designed. Every other device stayed within VDD + 0.02 V there, and no committed bench prints this figure yet. This misses the "no oxide above VDD" budget by 0.1 V and is open for the corner work.

Magic's full rules caught two met1 spacing errors in the first drawn tile
-------------------------------------------------------------------------

A source jog began 0.135 um from the opposite source-drain strip, and the via1 pad on each gate pad rose 0.025 um above the generator's pad to the same spacing (met1.2). Each jog now starts at its own strip's edge and each gate via is centred 0.19 um below the pad's top. ``signoff run signoff/dac_array.toml`` then passed Magic's and KLayout's DRC.

The extraction counted each MIM top-plate contact as wiring
------------------------------------------------------------

Magic counts met4 over met3 as wiring capacitance even where capm lies between them, so a top-plate contact over the whole plate put 22.5 fF (4.5 % of Cu) from each top plate to its own bottom plate in the extracted netlist, and the gain error at tt moved from -0.03 % to +1.24 %. The contact now covers a tenth of the plate (the generator's ``ccov`` of 10), which leaves 4.2 fF (0.85 %) and a gain error of +0.80 % at tt (``signoff sim signoff/ardivo.toml levels --corner tt`` on the extracted array at commit 761828a). The remainder is left in the netlist as extracted.

The summing buses coupled to their neighbours
---------------------------------------------

In the first drawn array the met1 tracks ran in port order, which put 53 fF between sump and sumn and 56 fF between p2 and sump. The tracks were reordered so that only the supplies and references lie beside the summing tracks, and p2 to sump fell to 5 fF.

A directory hid the layout target
---------------------------------

``make layout`` did nothing at first, because the folder ``layout/`` exists and make took the target as up to date. The target is declared phony in ``layout/layout.mk``.
