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

* final current, averaged over the last 50 us
let final = -1
meas tran final avg bias from=1.05m to=1.1m
if final <= 0
  echo "bias_ramp: no final bias current, no figure printed"
  quit
end

* last time the current leaves the 2% band, counted from the end of the ramp
let outside = abs(bias - final) - 0.02 * final
let leaves = -1
meas tran leaves when outside=0 cross=last
if leaves < 0
  echo "bias_ramp: no crossing of the 2% band found, no figure printed"
  quit
end
if outside[length(outside) - 1] > 0
  echo "bias_ramp: the bias current ends outside the 2% band, no figure printed"
  quit
end
let settled_after = leaves - 1m
if settled_after < 0
  let settled_after = 0
end

* supply at which the current first comes within 2% of its final value
let vdd_in_band = -1
meas tran vdd_in_band find v(vdd) when outside=0 cross=1
let final_ua = final * 1e6
echo "final_ua = $&final_ua"
echo "vdd_in_band = $&vdd_in_band"
let time_us = settled_after * 1e6
echo "time_us = $&time_us"
.endc

.end
