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

.control
save v(vdd) i(vsupply)
tran 0.5n 10.417u 0 2n uic
let supply_power = -v(vdd) * i(vsupply)
meas tran power_w avg supply_power from=5.2083u to=10.417u
if power_w > 0
  let supply_mw = power_w * 1000
  print supply_mw
else
  echo "power: no supply power measured"
end
.endc
.end
