* OTA open-loop gain and slew under the transfer-phase load

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ota.spice
.include cells/bias.spice

.param vod=0

* supplies, the OTA on its own source so that its current can be read
vsupply vdd 0 {vdd}
vsupply_ota vdd_ota 0 {vdd}
vsupply_slew vdd_slew 0 {vdd}
xbias vbp vbnc vdd 0 bias

* amplifier under test
* The inputs sit 0.6 V below the opposite outputs through 1 GOhm, which closes the loop at DC only,
* and vod offsets the outputs by that much differentially.
xdut inp inn outp outn vcmfb vbp vbnc vdd_ota 0 ota
rfeedp outn shiftp 1G
rfeedn outp shiftn 1G
vshiftp shiftp inp {0.6 - vod/2}
vshiftn shiftn inn {0.6 + vod/2}
cdrivep drivep inp 1
cdriven driven inn 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5

* common-mode feedback stand-in, stiff at DC so that the outputs sit at 0.9 V, and slowed to 1 ms
* so that it stays still in the AC and transient runs
ecmfb cmfb_drive vbp vol='100 * ((v(outp) + v(outn))/2 - 0.9)'
rcmfb cmfb_drive vcmfb 1meg
ccmfb vcmfb 0 1n

* transfer-phase load per side: CF and CD into CS and the summing-node parasitics, next stage, CMFB
cfeedp outp sump 12p
cfeedn outn sumn 12p
csump sump 0 4.5p
csumn sumn 0 4.5p
rsump sump 0 1T
rsumn sumn 0 1T
cloadp outp 0 3.1p
cloadn outn 0 3.1p

* slew: same amplifier in the transfer-phase feedback, driven through CS by a step large enough
* to unbalance the input pair
xslew slew_sumn slew_sump slew_outp slew_outn slew_vcmfb vbp vbnc vdd_slew 0 ota
* Its common-mode feedback senses through 1 pF per side as the switched one does, and is trimmed
* at DC through 1 GOhm.
eslew_cmfb slew_cmfb_drive vbp vol='100 * ((v(slew_outp) + v(slew_outn))/2 - 0.9)'
rslew_cmfb slew_cmfb_drive slew_vcmfb 1G
cslew_sensep slew_outp slew_vcmfb 1p
cslew_sensen slew_outn slew_vcmfb 1p
vstepp stepp 0 pwl(0 1.5 20n 1.5 20.2n 0.3)
vstepn stepn 0 pwl(0 0.3 20n 0.3 20.2n 1.5)
rstepp stepp stepp_in 50
rstepn stepn stepn_in 50
csamplep stepp_in slew_sumn 4p
csamplen stepn_in slew_sump 4p
cslew_feedp slew_outp slew_sump 12p
cslew_feedn slew_outn slew_sumn 12p
rslew_biasp slew_outp slew_sump 10G
rslew_biasn slew_outn slew_sumn 10G
cslew_sump slew_sump 0 0.5p
cslew_sumn slew_sumn 0 0.5p
cslew_loadp slew_outp 0 2.1p
cslew_loadn slew_outn 0 2.1p
vslew_shiftp slew_sump_ref 0 0.3
rslew_refp slew_sump slew_sump_ref 1G
rslew_refn slew_sumn slew_sump_ref 1G

.control
set num_threads=1
set failed = 0

* operating point at mid-scale
op
let current = -i(vsupply_ota) * 1e6
set current = "$&current"

* open-loop gain at mid-scale
ac dec 40 1 1g
let gain = v(outp, outn) / v(inp, inn)
let gain_db = db(gain)
let gain_phase = 180/pi * cph(gain)
let dc_gain = -1000
let unity = -1
let phase_at_unity = -1000
meas ac dc_gain find gain_db at=10
meas ac unity when gain_db=0
meas ac phase_at_unity find gain_phase when gain_db=0

* phase margin at the transfer-phase feedback factor, (CF + CD)/(CF + CD + CS + parasitics)
let loop_db = gain_db + db(12/16.5)
let loop_unity = -1
let loop_phase = -1000
meas ac loop_unity when loop_db=0
meas ac loop_phase find gain_phase when loop_db=0
if dc_gain < -999 or unity < 0 or phase_at_unity < -999 or loop_unity < 0 or loop_phase < -999
  set failed = 1
end
let gbw = unity / 1e6
let margin = 180 + loop_phase
let unity_margin = 180 + phase_at_unity
echo "ota_open_loop: phase margin $&unity_margin deg with unity feedback"
set dc_gain = "$&dc_gain"
set gbw = "$&gbw"
set margin = "$&margin"

* gain of each side with the outputs 0.35 V either side of 0.9 V
alterparam vod = 0.7
reset
ac dec 10 1 100
let plus_side = db(2 * v(outp) / v(inp, inn))
let minus_side = db(2 * v(outn) / v(inp, inn))
let plus_gain = -1000
let minus_gain = -1000
meas ac plus_gain find plus_side at=10
meas ac minus_gain find minus_side at=10
if plus_gain < -999 or minus_gain < -999
  set failed = 1
end
set plus_gain = "$&plus_gain"
set minus_gain = "$&minus_gain"
op
let outp_level = v(outp)
let outn_level = v(outn)
echo "ota_open_loop: outputs at $&outp_level V and $&outn_level V for the swing gain"

* slew of each side, from the 30% to the 70% point of a step that moves each output by 0.4 V
* The input edge kicks the outputs the wrong way through CF first, so the peak derivative is not used.
tran 0.05n 120n
set slew = 1e9
foreach side slew_outp slew_outn
  let start = -1000
  let finish = -1000
  meas tran start find v($side) at=19n
  meas tran finish find v($side) at=119n
  let low = start + 0.3 * (finish - start)
  let high = start + 0.7 * (finish - start)
  let t_low = -1
  let t_high = -1
  meas tran t_low when v($side)=$&low cross=last
  meas tran t_high when v($side)=$&high cross=last
  if start < -999 or finish < -999 or t_low < 0 or t_high <= t_low
    set failed = 1
  else
    let rate = abs(high - low) / (t_high - t_low) / 1e6
    echo "ota_open_loop: $side moves $&finish V from $&start V at $&rate V/us"
    if rate < $slew
      set slew = "$&rate"
    end
  end
end

if $failed
  echo "ota_open_loop: a measure failed, no figure printed"
else
  echo "dc_gain_db = $dc_gain"
  echo "gbw_mhz = $gbw"
  echo "pm_deg = $margin"
  echo "gain_db_at_plus_0v35 = $plus_gain"
  echo "gain_db_at_minus_0v35 = $minus_gain"
  echo "current_ua = $current"
  echo "slew_v_per_us = $slew"
end
.endc

.end
