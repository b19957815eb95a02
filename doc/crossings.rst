Crossings
=========

The specification's ranges allow corners that the three sign-off corners do not reach: a slow process at the lowest supply and temperature with passives at either extreme, and a fast process at the highest temperature at the lowest supply or with passives at the other extreme. ``sweeps/crossings.toml`` runs each block's shortest bench there, with the block budgets of ``signoff/blocks.rows.toml`` and the integrator's settling and loop rows on the extracted array. You run it with ``make crossings``. It lies outside ``signoff/``, so CI never runs it, and its open rows still stand in ``signoff/pending`` under the ``crossings`` keys, which ``signoff run sweeps/crossings.toml`` reads.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - supply
     - resistors and capacitors
   * - tt
     - tt
     - 27 C
     - 1.8 V
     - typical
   * - ss_cold_typical_passives
     - ss
     - -40 C
     - 1.62 V
     - typical
   * - ff_hot_low_supply
     - ff
     - 85 C
     - 1.62 V
     - low
   * - ss_cold_low_passives
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_hot_high_passives
     - ff
     - 85 C
     - 1.98 V
     - high

Results
-------

The figures below come from ``signoff run signoff/crossings.toml`` in the CI run of commit ab932f3, schematic blocks with the extracted array. Since then the element driver's keeper has been switched off in φ2 (commit 6d3d5f2), which reaches the latch, phase_gen and settle benches among those run here, and no other circuit has changed. The configuration then lived in ``signoff/``, the loop bench still kept a second, closed copy of the integrator beside the opened one, and the settle bench ran at the default current and charge tolerances. That run ended SIGNOFF OPEN with 12 of 20 items met and the other eight on the pending list, so these rows were met at every crossing: settling, ota_gain_minus_swing, ota_phase_margin, ota_slew, ota_saturation, bias_zero_state, boot_ron_low, boot_ron_mid, boot_ron_high, phase_gap and phase_window. The table gives the rest, and ota_gain, which now meets its floor.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figures of the CI run of commit ab932f3
   * - ota_current (uA)
     - 298 to 397
     - 406 at ss with typical passives, 539 at ss with low passives, 237 at ff with high passives
   * - ota_gbw (MHz)
     - at least 25
     - 15.8 at ff with high passives
   * - ota_gain (dB)
     - at least 80
     - 80.1 at ff with a 1.62 V supply, met
   * - ota_gain_plus_swing (dB)
     - at least 74
     - 73.76 at ff with a 1.62 V supply
   * - phase_margin (deg)
     - at least 60
     - 63.8 to 77.5 at tt, ss with typical passives and ff at 1.62 V, no figure with the passives at the other extreme
   * - cm_phase_margin (deg)
     - at least 45
     - 108.8 to 111.8 at the same three corners, no figure with the passives at the other extreme
   * - noise_inband (uV)
     - at most 11
     - at most 10.84 at the same three corners, no figure with the passives at the other extreme
   * - boot_oxide (V)
     - at most 1.98
     - 2.022 at ff with high passives
   * - boot_oxide_headroom (V)
     - at least 0
     - 33 to 108 mV below zero at every crossing

The noise_inband figures use the older formula of the noise bench, which keeps the noisier frozen phase alone and passes 1/f noise through 1/β. They are not comparable with figures of the formula that the model shares, which adds both phases with their weights (see the noise paragraph under Budgets in the Ardivo architecture).

With the passives at the other extreme the output common mode of the frozen loop bench sits 22 mV low at ss and 17 to 18 mV high at ff, outside its 10 mV check, so the loop and noise benches print no figure there. The OTA bench at ss with low passives took 1065 s of CPU in that run against 1 s before the OTA's shift source became nine units, which is not yet understood.

What the crossings show
-----------------------

The phase generator, the boot switch's on-resistance, the bias start-up and the integrator's settling hold everywhere. Every other miss comes from the bias, whose current follows 1/R of its res_high_po resistors, and from the OTA's second stage, which spreads the bias current further. With the passives low at ss the OTA draws 539 uA, and with them high at ff it draws 237 uA and its GBW falls to 15.8 MHz, since the Miller capacitors are high there too. With typical passives at ss the current is 406 uA, just over the band, because vbp leans on the threshold-referenced branch, which falls with temperature once the resistors no longer rise to cancel it. At both passive crossings the second stage's current then differs so far from what the common-mode feedback can supply that the output common mode leaves the 10 mV check of the frozen loop and noise benches. At ff with a 1.62 V supply the OTA's rising-side gain falls just under its floor. The boot switch oxide misses as it does at the sign-off corners.

None of these is mended yet, and each stands in ``signoff/pending`` under its ``crossings`` key. A second stage whose current tracks the tail linearly (the shift device at the tail's length and density, or source resistors on the drivers matched to the loads'), or a switched-capacitor resistor in the bias core so that gm follows the clock and the capacitors, is the next step.

Earlier runs
------------

The table below comes from the CI run of commit fa2aed8, before the OTA's shift source of nine units, and the CI run of commit fab50e4 gave the same figures. A dash is a run that printed no figure because its own checks failed.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss, typical passives
     - ff, 1.62 V
     - ss, low passives
     - ff, high passives
   * - settling (ns)
     - at most 140
     - 61.8
     - 48.7
     - 72.9
     - 34.2
     - 113.3
   * - phase_margin (deg)
     - at least 60
     - 70.3
     - 76.9
     - 64.6
     - \-
     - \-
   * - cm_phase_margin (deg)
     - at least 45
     - 111.4
     - 111.7
     - 108.7
     - \-
     - \-
   * - noise_inband (uV)
     - at most 11
     - 9.40
     - 8.41
     - 10.86
     - \-
     - \-
   * - ota_gbw (MHz)
     - at least 25
     - 26.8
     - 39.3
     - 25.5
     - 52.2
     - 16.3
   * - ota_gain (dB)
     - at least 80
     - 85.9
     - 86.2
     - 79.9
     - 85.5
     - 85.3
   * - ota_gain_plus_swing (dB)
     - at least 74
     - 82.3
     - 80.5
     - 73.5
     - 79.3
     - 82.8
   * - ota_gain_minus_swing (dB)
     - at least 74
     - 87.4
     - 88.5
     - 82.0
     - 87.8
     - 86.3
   * - ota_phase_margin (deg)
     - at least 60
     - 70.4
     - 76.3
     - 63.3
     - 75.1
     - 65.5
   * - ota_slew (V/us)
     - at least 10
     - 14.2
     - 15.3
     - 20.1
     - 21.9
     - 10.3
   * - ota_saturation (mV)
     - at least 50
     - 176
     - 142
     - 125
     - 131
     - 138
   * - ota_current (uA)
     - 298 to 397
     - 350
     - 399
     - 372
     - 530
     - 248
   * - bias_zero_state (us)
     - at most 10
     - 1.15
     - 1.15
     - 1.04
     - 1.00
     - 1.29
   * - boot_ron_low / mid / high (Ohm)
     - at most 1000
     - 237 / 252 / 265
     - 257 / 283 / 309
     - 292 / 313 / 332
     - 266 / 295 / 325
     - 221 / 229 / 236
   * - boot_oxide (V)
     - at most 1.98
     - 1.838
     - 1.719
     - 1.653
     - 1.728
     - 2.022
   * - boot_oxide_headroom (V)
     - at least 0
     - -0.038
     - -0.099
     - -0.033
     - -0.108
     - -0.042
   * - phase_gap (ns)
     - at least 1.5
     - 2.78
     - 3.85
     - 3.22
     - 3.85
     - 2.27
   * - phase_window (ns)
     - at least 145
     - 160.9
     - 160.2
     - 160.7
     - 160.2
     - 161.2

In that run the OTA drew 530 uA at ss with low passives, 399 uA at ss with typical passives and 248 uA at ff with high passives, where its GBW was 16.3 MHz, the output common mode sat 20 mV low or 11 to 12 mV high at the passive crossings, and at ff with a 1.62 V supply the OTA's gain was 79.9 dB at mid-scale and 73.5 dB on the rising side.

The second crossing run, at commit 0a89363 before the bias was weighted toward its threshold-referenced branch, drew 374, 379, 497 and 253 uA at the four crossings and gave 16.6 MHz of GBW with high passives at ff.

The first crossing run, at commit ffff947 with the first cut's first stage, passed settling, both loop margins and the OTA gains at every crossing and missed ota_gbw (22.96 MHz) and ota_current (375 and 251 uA against the first stage's own band) at the passive crossings, and noise_inband (21.0 to 27.5 uV) everywhere. The quieter first stage met the noise row at the sign-off corners and widened the current spread.

The latch, phase_gen and settle benches were run again at every crossing with ``signoff sim sweeps/crossings.toml latch`` and ``signoff sim sweeps/crossings.toml phase_gen settle`` at commit 6d3d5f2. Every latch write held, with the latch node at 100 % of VDD by the end of φ2 (latch_write_errors and latch_write_level). The smallest phase gap was 2.28 ns, at ff with high passives, and the shortest φ2d window 160.25 ns, at ss. Settling took 31.3 to 119.8 ns against 140 ns, the longest at ff with high passives.
