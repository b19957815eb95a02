* Bias start-up on a 1 ms supply ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice

.param ramp=1m

* supply through its source impedance
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.2

* bias with the gate load of the OTA and CMFB
xbias vbp vbnc vdd 0 bias
cvbp vbp 0 2p
cvbnc vbnc 0 1p

.control
set num_threads=1
option klu
save v(vdd) @m.xbias.xmirror_diode.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100n 1.1m 0 1u uic
let bias = abs(@m.xbias.xmirror_diode.msky130_fd_pr__pfet_01v8_lvt[id])
let supply = v(vdd)

* write the current and supply for the post script
set wr_singlescale
set wr_vecnames
wrdata bias_ramp.dat bias supply
.endc

.end
