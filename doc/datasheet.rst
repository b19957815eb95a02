Ardivo datasheet
================

Ardivo is the output stage of an audio delta-sigma DAC, a 9-level switched-capacitor DAC on SKY130 for a codec whose 1.8 V supply is shared with digital logic. You drive it with the 4-bit code of a second-order 9-level modulator at 3.072 MHz, and it gives a differential output of 1.6 V full scale around 0.9 V, low-pass filtered at about 200 kHz. A tree of first-order switching blocks spreads each code over eight unit capacitors per side, so the capacitors' mismatch is pushed out of the 20 kHz band. The references and the clock come from outside the block.

Block diagram
-------------

::

    code[3:0] ─► encoder ─► d[7:0] ─► 8 x element_driver ─► dac_array ─► integrator ─► outp/outn
    test_therm ─┘  LFSR dither          latch on φ2, gate φ1d    8+8 x Cu      ota, cmfb, bias
    clk ─► phase_gen ─► φ1 φ1d φ2 φ2d ──────────────────────────────┘          CF, damping (CD)
    vrefp 1.3 V, vrefn 0.5 V, vcm 0.9 V

The encoder registers the code on the rising clock edge. While the clock is low (φ1) each element samples VREFP or VREFN onto its 0.5 pF unit capacitors. While it is high (φ2) the elements dump their charge into a fully differential lossy integrator, a two-stage Miller OTA with CF = 8 pF and a switched damping capacitor CD of eight units per side. The settled output after a code is held is Q/CD, and each new code moves the output by the transfer v[n] = p·v[n-1] + Q[n]/(CF+CD), with p = CF/(CF+CD) = 2/3.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - minimum
     - typical
     - maximum
     - unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - clock frequency, 50 % duty
     -
     - 3.072
     -
     - MHz
   * - signal band
     -
     - 20
     -
     - kHz
   * - vrefp, vrefn, vcm
     -
     - 1.3, 0.5, 0.9
     -
     - V
   * - load on outp and outn, each
     -
     - 2
     -
     - pF
   * - full scale, differential
     -
     - ±0.8
     -
     - V

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, may be shared with logic
   * - clk
     - input
     - 3.072 MHz, high in the transfer phase φ2
   * - rst_n
     - input
     - asserted low asynchronously, released through two flip-flops
   * - code[3:0]
     - input
     - 0 to 8, sampled on the rising clock edge, changed on the falling edge
   * - test_therm
     - input
     - forces thermometer coding for production test, through two flip-flops
   * - overrange
     - output
     - a code above 8 was clamped to 8 in that cycle
   * - vrefp, vrefn, vcm
     - input
     - 1.3, 0.5 and 0.9 V
   * - outp, outn
     - output
     - differential output, held while the clock is low

The output is exact while the clock is low. Every rated figure holds for a next stage that samples the output in the second half of φ1, as a switched-capacitor filter on the same clock does. In φ2 the array's charge and the reset CD pull the output away for 40 to 60 ns, so a continuous-time next stage sees a period-averaged level that differs from the held level by a small function of the code. Both outputs are given under Held and averaged output.

A code reaches the output two clock cycles after it is sampled. While reset is held the encoder drives code 4 as a thermometer pattern, so the output rests at zero differential. A code above 8 is clamped to 8 and flagged on overrange for that cycle.

Results
-------

@RESULTS@

Held and averaged output
------------------------

@AVERAGED@

Noise and error budget
----------------------

@BUDGET@

Tester procedure
----------------

The tester procedure measures each element's weight on a finished part. Each step of the output in thermometer mode is one element's charge, so the elements can be read one at a time without access to the array.

1. Run the part at 1.8 V and room temperature with the references at 1.3, 0.5 and 0.9 V and the clock at 3.072 MHz, reset released.
2. Assert test_therm. It passes two flip-flops, so thermometer coding starts on the third rising clock edge after it is asserted.
3. Drive code 0 and hold it for at least 12 clock cycles, then step the code up by one, to 8, holding each code as long.
4. Sample the differential output in the second half of φ1 in every held cycle. Leave out the last sample of each hold, because it is taken while the elements sample the next code and moves by about 27 uV for each element that switches.
5. Fit the held samples of each code to v[n] = p·v[n-1] + c, with the pole p common to all codes, and take the settled level c/(1-p). Element k's step is the level of code k+1 less that of code k.
6. Divide each step by the mean of the eight steps. The result is the element's weight. Its nominal step is 200 mV, 201.6 mV on the drawn array, and one sigma of a weight is 0.020 %.
7. Deassert test_therm. Shaped coding returns on the third rising edge, and no cycle is lost.

``make tester`` runs this procedure on transistors at tt, on two mismatch samples with ngspice at reltol 1e-5 and each code held 12 cycles (``benches/tester.sp``). In the same ngspice session it prints the capacitance of every unit of the array and of CD, as drawn in that sample, so the recovered weights can be held against the drawn ones, Cp/ΣCDp + Cn/ΣCDn relative to the mean. The run below was made at commit 813dc5f and took 1263 s of CPU for both samples. Every element's weight is recovered within 0.24 sigma of the drawn one, and the difference between the two samples within 0.11 sigma. Part of the remaining error repeats in both samples (element 3 reads +0.24 sigma in each), which fits a bow of about 8 uV in a step from the OTA's gain against output level.

.. include:: tester_run.rst

The CI run repeats the procedure's path on transistors at normal tolerances in the test_mode bench: the whole circuit enters thermometer mode mid-stream, steps the code from 0 to 8 with four cycles a code and returns to shaping. Each level is extrapolated by the same fit, which differs from a 12-cycle fit of the tight run by at most 2.8 uV.

Layout
------

The unit array is drawn in Magic from the kit's device generators. Its 16 units fill a 4 x 4 common-centroid core inside a ring of 20 dummy units tied to VREFN, each element's P and N units point-symmetric about the centre, and each unit's switches sit below it in the same orientation. The block measures 133.1 x 204.0 um. Every bench that uses the array simulates it as extracted (capacitance only), while the OTA, bias, CMFB, damping, phase generator and drivers are schematics with estimated wire loads.

.. image:: dac_array_layout.png

Known limitations
-----------------

The bootstrapped switches that pass VCM and the output stress their own oxide slightly above VDD at the switching edges. The worst oxide voltage over a cycle is 1.717 V at ss_cold, 1.838 V at tt and 2.011 V at ff_hot, 31 to 97 mV above the supply. Three redesigns of the cell did not close it, because the boot capacitor holds exactly VDD while off and edge coupling lifts the weakly held nodes past it. A boot supply a little below VDD, shared by the switches, is the change that remains. You should take this stress into account in your reliability assessment.

At the crossings of the specification's ranges that the sign-off corners do not reach, the bias current follows the poly resistors. With the passives at the other extreme of the process (ss with resistors and capacitors low, ff with them high), the OTA current leaves its band (248 to 530 uA), its GBW falls to 16.3 MHz at ff with high passives, and the output common mode moves by 11 to 20 mV. Settling, the phase generator, the boot switch resistance and the bias start-up hold there. With typical passives at ss the OTA current is 399 uA. These cases are recorded in ``doc/crossings.rst``.

The noise figures come from .noise runs of the integrator with its switches frozen in each phase, because ngspice has no periodic noise analysis. They are estimates.
