Ardivo code levels, shaping on

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/fixture/core.spice
.include benches/fixture/testbed.spice
.include build/streams/levels_pwl.spice
.include build/streams/levels_bits.spice

* supply
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.2

* clock, low in the sample phase for the first half period
vclk clk_drive 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* circuit, encoder bits from the RTL
xcore clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd 0 ardivo_core

.options klu

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 31.2u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata levels.dat v(outp) v(outn)
.endc
.end
