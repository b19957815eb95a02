Ardivo settled output after a supply step

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/fixture/core.spice
.include cells/encoder_rtl.spice
.include benches/fixture/testbed.spice
.include build/streams/supply_pwl.spice

* supply, stepped toward mid-range at cycle 8 of each 16-cycle code block
.param step={vdd > 1.8 ? -0.1 : 0.1}
.param block1={4*period} block2={20*period} block3={36*period}
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd}
+ {block1+8*period} {vdd} {block1+8*period+10n} {vdd+step}
+ {block2} {vdd+step} {block2+10n} {vdd}
+ {block2+8*period} {vdd} {block2+8*period+10n} {vdd+step}
+ {block3} {vdd+step} {block3+10n} {vdd}
+ {block3+8*period} {vdd} {block3+8*period+10n} {vdd+step})
rsupply vdd_src vdd 0.2

* clock, low in the sample phase for the first half period
vclk clk_drive 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* circuit
xencoder clk rst_n test_therm code0 code1 code2 code3 d0 d1 d2 d3 d4 d5 d6 d7 overrange vdd 0 encoder_rtl
xcore clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd 0 ardivo_core

.control
save v(outp) v(outn)
tran 0.5n 17.8u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(outp) v(outn)
.endc
.end
