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

@TESTER@

Layout
------

The unit array is drawn in Magic from the kit's device generators. Its 16 units fill a 4 x 4 common-centroid core inside a ring of 20 dummy units tied to VREFN, each element's P and N units point-symmetric about the centre, and each unit's switches sit below it in the same orientation. The block measures 133.1 x 204.0 um. Every bench that uses the array simulates it as extracted (capacitance only), while the OTA, bias, CMFB, damping, phase generator and drivers are schematics with estimated wire loads.

.. image:: dac_array_layout.png

Known limitations
-----------------

@LIMITATIONS@
