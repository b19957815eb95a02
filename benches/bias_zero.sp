* Bias start-up from zero current and on a 10 ms supply ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice

* supply already up, bias forced to zero current at the start
vsupply_up vdd_up_source 0 {vdd}
rsupply_up vdd_up_source vdd_up 0.2
xzero vbp_zero vbnc_zero vdd_up 0 bias
cvbp_zero vbp_zero 0 2p
cvbnc_zero vbnc_zero 0 1p
* Every PMOS gate starts at vdd and every NMOS gate at vss, the state with no current.
.ic v(vdd_up)={vdd} v(xzero.vgate)={vdd} v(xzero.ctat_mirror)={vdd} v(vbp_zero)={vdd} v(xzero.kick)={vdd}
+ v(xzero.core)=0 v(xzero.degen)=0 v(xzero.cascode_gate)=0 v(xzero.ctat_drive)=0 v(xzero.ctat_gate)=0 v(xzero.ctat_sink)=0 v(vbnc_zero)=0

* supply ramped from 0 V
vsupply_ramp vdd_ramp_source 0 pwl(0 0 10m {vdd})
rsupply_ramp vdd_ramp_source vdd_ramp 0.2
xramp vbp_ramp vbnc_ramp vdd_ramp 0 bias
cvbp_ramp vbp_ramp 0 2p
cvbnc_ramp vbnc_ramp 0 1p

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames

* start from zero current with the supply up
save v(vdd_up) @m.xzero.xdiode.msky130_fd_pr__pfet_01v8[id] v(vdd_ramp) @m.xramp.xdiode.msky130_fd_pr__pfet_01v8[id]
tran 1n 20u 0 5n uic
let bias = abs(@m.xzero.xdiode.msky130_fd_pr__pfet_01v8[id])
let supply = v(vdd_up)
wrdata bias_zero_state.dat bias supply

* start on the supply ramp
tran 1u 11m 0 5u uic
let bias = abs(@m.xramp.xdiode.msky130_fd_pr__pfet_01v8[id])
let supply = v(vdd_ramp)
wrdata bias_zero_ramp.dat bias supply
.endc

.end
