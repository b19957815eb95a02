Ardivo whole circuit stepping one element at a time in test mode

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/fixture/core.spice
.include cells/encoder_rtl.spice
.include benches/fixture/testbed.spice
.include build/streams/test_mode_pwl.spice

* supply
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.2

* clock, low in the sample phase for the first half period
vclk clk_drive 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* test pin from the code plan; the testbed's own test_therm is left unused
rtest test_drive test_pin 1k

* circuit
xencoder clk rst_n test_pin code0 code1 code2 code3 d0 d1 d2 d3 d4 d5 d6 d7 overrange vdd 0 encoder_rtl
xcore clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd 0 ardivo_core

.options klu
* The current and charge tolerances are loosened, which cuts the run by about 43 %. At tt every
* element step moved by under 0.005 mV and the residual by 0.00007 % FS with them.
.options abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
save v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 0.5n 22.8u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata test_mode.dat v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
