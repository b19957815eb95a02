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

Every row below comes from one CI run, ``bash .ci/run`` on a clean clone of commit 6d3d5f2, whose ``signoff run signoff/ardivo.toml`` ended SIGNOFF OPEN with the two boot oxide rows and the noise_inband row unmet (see Known limitations). The table is generated from that run's values.csv by ``scripts/results_table.tcl`` (``make datasheet RUN=...``), and each line says whether its figure comes from the model, the schematic or the schematic with the extracted array. Rows on mismatch samples give the worst of the eight samples with their mean and sigma.

.. include:: datasheet_results.rst
   :start-line: 5

The model's SNDR is the expected figure: the in-band error of the noise-free run on the sample's drawn weights plus the expected power of every noise source over the whole 20 Hz to 20 kHz band. Its worst of the eight mismatch samples is 87.54 dB at tt, 88.92 dB at ss_cold and 86.37 dB at ff_hot. The SNDR of the noisy spectrum, one noise draw a sample, is printed beside it, and its worst is 87.36, 88.81 and 86.15 dB. The shaping gain is at least 37.42 dB over all 24 samples. The stretch row of 95 dB is not reached at any corner.

.. image:: datasheet_spectrum.png

The spectrum is the model's held output on mismatch sample 1 at tt from the same run, with shaping and with thermometer coding forced on the same stream. Thermometer coding puts the second harmonic of the elements' mismatch at -88 dBFS, and shaping takes it into the floor.

.. image:: datasheet_levels.png

.. image:: datasheet_settle.png

.. image:: datasheet_loop.png

.. image:: datasheet_noise.png

The levels, settling, loop gain and noise plots are transistor runs at tt from the same CI run (schematic blocks with the extracted array), drawn by ``scripts/datasheet_plots.tcl``.

Held and averaged output
------------------------

The held output is the level at the end of φ1, and every rated figure is for it. A continuous-time next stage sees the period average instead, which differs from the held level by a function of the code. The table gives that difference, averaged less held, from the levels bench (transistors, extracted array) and from the model's averaged mode (a few held cycles of the integrator and array at each code, with the step part fitted out), both at tt in the CI run named under Results.

.. list-table::
   :header-rows: 1

   * - code
     - 0
     - 2
     - 4
     - 6
     - 8
   * - levels bench, uV
     - +541
     - +300
     - -53
     - -395
     - -414
   * - model's averaged mode, uV
     - +183
     - +195
     - +3
     - -190
     - -178

Most of the difference is linear in the code, a gain error of the averaged output that costs no SNDR. The levels bench reads it two to three times larger than the model's averaged mode. The cause is not known yet, and the levels bench's window ends on a sample taken while the elements sample the next code, which lifts its held levels by 74 to 109 uV (listed as held_level_window). The levels bench puts the averaged transfer's HD3 at -3 dBFS at -89.9, -75.9 and -133.5 dBc at tt, ss_cold and ff_hot, against -98.5, -99.2 and -96.8 dBc for the held transfer.

The model gives the averaged output an expected in-band SNDR of 86.21 dB at tt, 85.25 dB at ss_cold and 85.27 dB at ff_hot (nominal units, OTA noise from .noise). If your next stage is continuous-time, you should expect 1.1 to 3.7 dB less SNDR than the rated figure, and a worse HD3 at the cold corner.

The same bench compares the nine settled held levels of the transistors with the model's own, with gain and offset fitted out. They agree within 7.55, 3.05 and 14.92 uV at tt, ss_cold and ff_hot (static_levels row, at most 30 uV). With that difference added at each code, the held output's expected SNDR is 87.496, 88.957 and 86.169 dB.

Noise and error budget
----------------------

The model prints each error term beside its SNDR, where each acts: kT/C as charge in every transfer, the φ1 OTA noise at readout, the φ2 OTA noise on CF, carried by the lossy integrator, and the 1/f noise through the loop. The table gives them for the nominal runs of the CI run named under Results, in uV rms in band at the differential output, against the budget of the design plan. The OTA noise is a .noise estimate with the switches frozen in each phase, and the noise bench's noise_inband row counts it by the same formula.

.. list-table::
   :header-rows: 1

   * - term
     - budget
     - tt
     - ss_cold
     - ff_hot
   * - sampled kT/C of CS and CD
     - 11.3
     - 10.41
     - 8.64
     - 12.13
   * - OTA noise, φ1 thermal read out
     -
     - 8.97
     - 7.49
     - 10.45
   * - OTA noise, φ2 thermal carried by the integrator
     -
     - 6.47
     - 5.33
     - 7.61
   * - OTA noise, 1/f through the loop
     -
     - 5.50
     - 4.78
     - 6.05
   * - OTA noise line (noise_inband on the noise bench)
     - 11
     - 12.32
     - 10.34
     - 14.23
   * - OTA distortion
     - 7.1
     - 0.136
     - 0.155
     - 0.165
   * - shaped element mismatch (nominal units)
     - 3
     - 0.0042
     - 0.0034
     - 0.0053
   * - quantisation of the modulator
     - 4.9
     - 4.89
     - 4.89
     - 4.90
   * - total in band
     - 18.6
     - 16.88
     - 14.35
     - 19.36
   * - SNDR, expected, dB
     - 86.7
     - 87.58
     - 88.98
     - 86.39

The OTA noise line is over its 11 uV at tt and ff_hot, mostly through the φ1 term, which a next stage sampling in φ1 reads across the OTA's whole output bandwidth in that phase. Distortion and mismatch are far under their lines, so the total stays within the budget at tt and ss_cold and 0.8 uV over it at ff_hot, where the expected SNDR is still 1.4 dB above the 85 dB row. The φ2 figure still holds the switches' own kT/C beside the kT/C line, so it errs on the high side.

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

``make tester`` runs this procedure on transistors at tt, on two mismatch samples with ngspice at reltol 1e-5 and each code held 12 cycles (``benches/tester.sp``). In the same ngspice session it prints the capacitance of every unit of the array and of CD, as drawn in that sample, so the recovered weights can be held against the drawn ones, Cp/ΣCDp + Cn/ΣCDn relative to the mean. The run below was made at commit 6d3d5f2, the circuit of the CI run named under Results, and took 1858 and 1896 s of wall time for the two samples with other simulations on the machine. Every element's weight is recovered within 0.25 sigma of the drawn one, and the difference between the two samples within 0.05 sigma. Part of the remaining error repeats in both samples (element 4 reads +0.24 and +0.23 sigma, element 2 -0.22 and -0.15 sigma).

.. include:: tester_run.rst

The CI run repeats the procedure's path on transistors at normal tolerances in the test_mode bench: the whole circuit enters thermometer mode mid-stream, steps the code from 0 to 8 with four cycles a code and returns to shaping. Each level is extrapolated by the same fit, which differs from a 12-cycle fit of the tight run by at most 2.8 uV.

Layout
------

The unit array is drawn in Magic from the kit's device generators. Its 16 units fill a 4 x 4 common-centroid core inside a ring of 20 dummy units tied to VREFN, each element's P and N units point-symmetric about the centre, and each unit's switches sit below it in the same orientation. The block measures 133.1 x 204.0 um. Every bench that uses the array simulates it as extracted (capacitance only), while the OTA, bias, CMFB, damping, phase generator and drivers are schematics with estimated wire loads.

.. image:: dac_array_layout.png

Known limitations
-----------------

The bootstrapped switches that pass VCM and the output stress their own oxide slightly above VDD at the switching edges. The worst oxide voltage over a cycle is 1.717 V at ss_cold, 1.838 V at tt and 2.011 V at ff_hot, 31 to 97 mV above the supply. Three redesigns of the cell did not close it, because the boot capacitor holds exactly VDD while off and edge coupling lifts the weakly held nodes past it. A boot supply a little below VDD, shared by the switches, is the change that remains. You should take this stress into account in your reliability assessment.

At the crossings of the specification's ranges that the sign-off corners do not reach, the bias current follows the poly resistors. With the passives at the other extreme of the process (ss with resistors and capacitors low, ff with them high), the OTA current leaves its band (237 to 539 uA), its GBW falls to 15.8 MHz at ff with high passives, and the output common mode moves by 17 to 22 mV. Settling, the phase generator, the boot switch resistance and the bias start-up hold there. With typical passives at ss the OTA current is 406 uA. These figures are from the CI run of commit ab932f3, whose circuit is unchanged. These cases are recorded in ``doc/crossings.rst``.

The noise figures come from .noise runs of the integrator with its switches frozen in each phase, because ngspice has no periodic noise analysis. They are estimates. Counted as the budget counts it, the OTA noise is 12.32 uV at tt and 14.23 uV at ff_hot against its 11 uV line, which the SNDR row still absorbs.
