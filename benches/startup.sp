Ardivo start-up from 0 V on a slow supply ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/fixture/core.spice

.param period=325.5208n ramp=10u

* supply and references, ramping together from 0 V
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.2
vrefp_src vrefp_drive 0 pwl(0 0 {ramp} 1.3)
vrefn_src vrefn_drive 0 pwl(0 0 {ramp} 0.5)
vvcm_src vcm_drive 0 pwl(0 0 {ramp} 0.9)
rvrefp vrefp_drive vrefp 10
rvrefn vrefn_drive vrefn 10
rvcm vcm_drive vcm 10
cvrefp vrefp 0 10n
cvrefn vrefn 0 10n
cvcm vcm 0 10n

* clock through its source impedance, swinging with the supply
vclk_unit clk_unit 0 pulse(0 1 {period/2} 1n 1n {period/2-1n} {period})
bclk clk_drive 0 v=v(vdd) * v(clk_unit)
rclk clk_drive clk 50

* encoder bits from the RTL, reset released halfway up the ramp, then code 6
* The bits are written for a unit supply and scaled by the ramping one, as
* the encoder's own outputs would be.
.subckt unit_bits d0 d1 d2 d3 d4 d5 d6 d7
.param vdd=1
.include build/streams/startup_bits.spice
.ends unit_bits
xbits bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 unit_bits
bbit0 d0_drive 0 v=v(vdd) * v(bit0)
bbit1 d1_drive 0 v=v(vdd) * v(bit1)
bbit2 d2_drive 0 v=v(vdd) * v(bit2)
bbit3 d3_drive 0 v=v(vdd) * v(bit3)
bbit4 d4_drive 0 v=v(vdd) * v(bit4)
bbit5 d5_drive 0 v=v(vdd) * v(bit5)
bbit6 d6_drive 0 v=v(vdd) * v(bit6)
bbit7 d7_drive 0 v=v(vdd) * v(bit7)
rbit0 d0_drive d0 50
rbit1 d1_drive d1 50
rbit2 d2_drive d2 50
rbit3 d3_drive d3 50
rbit4 d4_drive d4 50
rbit5 d5_drive d5 50
rbit6 d6_drive d6 50
rbit7 d7_drive d7 50

* circuit and the next stage
xcore clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd 0 ardivo_core
cloadp outp 0 2p
cloadn outn 0 2p

* bias current probe
* A copy of the OTA current-source device on the integrator's bias line reads
* the current that the bias delivers without naming a device inside the bias
* cell. Its drain sits at ground, so it stays saturated.
xprobe probe_drain xcore.xintegrator.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the bias diode
vprobe probe_drain 0 0

.options klu

.control
set num_threads=1
save v(vdd) v(outp) v(outn) i(vprobe)
tran 0.5n 18u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(outp) v(outn) i(vprobe)
.endc
.end
