Ardivo supply power with the kit-cell encoder

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/fixture/core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/encoder/encoder_cells.spice
.include benches/fixture/testbed.spice
.include build/streams/stream_pwl.spice

* supply
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.2

* clock, low in the sample phase for the first half period
vclk clk_drive 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* circuit
xencoder clk rst_n test_therm code0 code1 code2 code3 d0 d1 d2 d3 d4 d5 d6 d7 overrange vdd 0 encoder_cells
xcore clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd 0 ardivo_core

.options klu
* The current and charge tolerances are loosened, which cuts the run by about 36 %. At tt the
* supply power moved by 0.0002 mW with them.
.options abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
save v(vdd) i(vsupply)
tran 0.5n 6.5105u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata power.dat v(vdd) i(vsupply)
.endc
.end
