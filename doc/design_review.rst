Design review
=============

The plan was reviewed before design work started. Each finding below names its failing case, its severity, the fix that went into the plan and the test or run that covers it. Where the covering test belongs to a later part of the project, the row says so and the part stands on the pending list (``signoff/pending``).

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
     - ``benches/boot_switch.sp`` at ss_cold (``make boot-switch``, Ron at 0.5, 0.9 and 1.3 V against 1 kOhm), and the settling, gain_error and supply_step rows at ss_cold.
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
