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
set failed = 0

* start from zero current with the supply up
save v(vdd_up) @m.xzero.xdiode.msky130_fd_pr__pfet_01v8[id] v(vdd_ramp) @m.xramp.xdiode.msky130_fd_pr__pfet_01v8[id]
tran 1n 20u 0 5n uic
let bias = abs(@m.xzero.xdiode.msky130_fd_pr__pfet_01v8[id])
let final = -1
meas tran final avg bias from=18u to=20u
if final <= 0
  echo "bias_zero: no final current from the zero state"
  set failed = 1
else
  let outside = abs(bias - final) - 0.02 * final
  let leaves = -1
  meas tran leaves when outside=0 cross=last
  if leaves <= 0 or outside[length(outside) - 1] > 0
    echo "bias_zero: the current from the zero state does not settle within 2%"
    set failed = 1
  else
    let zero_ua = final * 1e6
    let zero_us = leaves * 1e6
    set zero_ua = "$&zero_ua"
    set zero_us = "$&zero_us"
  end
end

* start on the supply ramp
tran 1u 11m 0 5u uic
let bias = abs(@m.xramp.xdiode.msky130_fd_pr__pfet_01v8[id])
let final = -1
meas tran final avg bias from=10.5m to=11m
if final <= 0
  echo "bias_zero: no final current on the ramp"
  set failed = 1
else
  let outside = abs(bias - final) - 0.02 * final
  let leaves = -1
  meas tran leaves when outside=0 cross=last
  if leaves <= 0 or outside[length(outside) - 1] > 0
    echo "bias_zero: the current on the ramp does not settle within 2%"
    set failed = 1
  else
    let supply_in_band = -1
    meas tran supply_in_band find v(vdd_ramp) at=$&leaves
    let ramp_ua = final * 1e6
    let ramp_ms = leaves * 1e3
    set ramp_ua = "$&ramp_ua"
    set ramp_ms = "$&ramp_ms"
    set ramp_vdd = "$&supply_in_band"
    if $ramp_vdd <= 0
      set failed = 1
    end
  end
end

if $failed
  echo "bias_zero: a measure failed, no figure printed"
else
  echo "bias_zero: $zero_ua uA from the zero state, $ramp_ua uA at the end of the ramp"
  echo "zero_state_us = $zero_us"
  echo "ramp_ms = $ramp_ms"
  echo "ramp_vdd_v = $ramp_vdd"
end
.endc

.end
