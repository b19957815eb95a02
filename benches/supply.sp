Ardivo settled output after a supply step

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/fixture/core.spice
.include benches/fixture/testbed.spice
.include build/streams/supply_pwl.spice
.include build/streams/supply_bits.spice

* supply, stepped toward mid-range at cycle 8 of each 18-cycle code block and back at cycle 14
.param step={vdd > 1.8 ? -0.1 : 0.1}
.param block1={8*period} block2={26*period} block3={44*period}
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd}
+ {block1+8*period} {vdd} {block1+8*period+10n} {vdd+step}
+ {block1+14*period} {vdd+step} {block1+14*period+10n} {vdd}
+ {block2+8*period} {vdd} {block2+8*period+10n} {vdd+step}
+ {block2+14*period} {vdd+step} {block2+14*period+10n} {vdd}
+ {block3+8*period} {vdd} {block3+8*period+10n} {vdd+step}
+ {block3+14*period} {vdd+step} {block3+14*period+10n} {vdd})
rsupply vdd_src vdd 0.2

* clock, low in the sample phase for the first half period
vclk clk_drive 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* circuit, encoder bits from the RTL
xcore clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd 0 ardivo_core

.options klu
* The current and charge tolerances are loosened, which cuts the run by about 40 %. On two
* mismatch samples at each corner every edge's shift moved by at most 46 uV with them.
.options abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
save v(outp) v(outn) v(vdd)
tran 0.5n 20.84u 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(outp) v(outn) v(vdd)
.endc
.end
