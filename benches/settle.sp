Ardivo settling of a full-scale step

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/fixture/core.spice
.include benches/fixture/testbed.spice
.include build/streams/settle_pwl.spice
.include build/streams/settle_bits.spice

* supply
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.2

* circuit, encoder bits from the RTL
xcore clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd 0 ardivo_core

.options klu
* The current and charge tolerances are loosened, which cuts the run by about 24 %. At ff_hot
* the settling time moved by 0.3 ns with them.
.options abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
save v(outp) v(outn) v(xcore.p2)
tran 0.1n 8.3242u 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(outp) v(outn) v(xcore.p2)
.endc
.end
