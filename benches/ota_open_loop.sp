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

* common-mode feedback stand-in
* It puts the outputs at 0.9 V at DC through a 100 GH inductor, and vcmfb is held by 1 nF in the AC
* runs, so each output shows its own gain and the two sides are not forced to mirror each other.
ecmfb cmfb_drive vbp vol='100 * ((v(outp) + v(outn))/2 - 0.9)'
lcmfb cmfb_drive vcmfb 100G
ccmfb vcmfb 0 1n

* start the search at mid-scale, away from the state where the inputs sit high and the pair is off
.nodeset v(inp)=0.3 v(inn)=0.3 v(outp)=0.9 v(outn)=0.9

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
option klu
set failed = 0

* operating point at mid-scale
op
let current_ua = -i(vsupply_ota) * 1e6
let outcm = (v(outp) + v(outn))/2
echo "ota_open_loop: mid-scale outputs at $&outcm V, vcmfb at $&v(vcmfb) V, vbp at $&v(vbp) V"
if abs(outcm - 0.9) > 10m
  echo "ota_open_loop: the outputs are not at 0.9 V in the mid-scale operating point"
  set failed = 1
end
set numdgt=12
print current_ua > ota_open_loop.txt

* saturation margin of every device at mid-scale
let xtail = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let xinp = abs(@m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let xinn = abs(@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let xshift1_3 = abs(@m.xdut.xshift1_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xshift1_3.msky130_fd_pr__pfet_01v8[vdsat])
let xshift2_3 = abs(@m.xdut.xshift2_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xshift2_3.msky130_fd_pr__pfet_01v8[vdsat])
let xshift3_3 = abs(@m.xdut.xshift3_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xshift3_3.msky130_fd_pr__pfet_01v8[vdsat])
let xloadp = abs(@m.xdut.xloadp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xloadp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xloadn = abs(@m.xdut.xloadn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xloadn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xdrivep = abs(@m.xdut.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xdriven = abs(@m.xdut.xdriven.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xdriven.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xcasp = abs(@m.xdut.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xcasn = abs(@m.xdut.xcasn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xsourcep = abs(@m.xdut.xsourcep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsourcep.msky130_fd_pr__pfet_01v8[vdsat])
let xsourcen = abs(@m.xdut.xsourcen.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsourcen.msky130_fd_pr__pfet_01v8[vdsat])
print xtail xinp xinn xshift1_3 xshift2_3 xshift3_3 xloadp xloadn xdrivep xdriven xcasp xcasn xsourcep xsourcen > ota_saturation_mid.txt

* open-loop gain at mid-scale
ac dec 40 1 1g
let gain = v(outp, outn) / v(inp, inn)
let gain_db = db(gain)
let gain_phase = 180/pi * cph(gain)
let dc_gain = -1000
let unity = -1
let phase_at_unity = -1000
let second_pole = -1
meas ac dc_gain find gain_db at=10
meas ac unity when gain_db=0
meas ac phase_at_unity find gain_phase when gain_db=0
meas ac second_pole when gain_phase=-135
if dc_gain < -999 or unity < 0 or phase_at_unity < -999 or second_pole < 0
  set failed = 1
end

* phase margin at the transfer-phase feedback factor, (CF + CD)/(CF + CD + CS + parasitics)
let loop_db = gain_db + db(12/16.5)
let loop_unity = -1
let loop_phase = -1000
meas ac loop_unity when loop_db=0
meas ac loop_phase find gain_phase when loop_db=0
if loop_unity < 0 or loop_phase < -999
  set failed = 1
end
let gbw = unity / 1e6
let phase_margin = 180 + loop_phase
let unity_margin = 180 + phase_at_unity
let p2 = second_pole / 1e6
echo "ota_open_loop: phase margin $&unity_margin deg with unity feedback, 135 deg of lag at $&p2 MHz"
print dc_gain gbw phase_margin p2 >> ota_open_loop.txt

* gain of each output 0.35 V either side of 0.9 V, both signs of the offset
* Each side is read on its own, and the post script keeps the worse output at each level.
foreach offset 0.7 -0.7
  if $offset > 0
    set swing_file = ota_swing_plus.txt
  else
    set swing_file = ota_swing_minus.txt
  end
  alterparam vod = $offset
  reset
  op
  let level_p = v(outp)
  let level_n = v(outn)
  echo "ota_open_loop: outputs at $&level_p V and $&level_n V"
let xtail = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let xinp = abs(@m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let xinn = abs(@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let xshift1_3 = abs(@m.xdut.xshift1_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xshift1_3.msky130_fd_pr__pfet_01v8[vdsat])
let xshift2_3 = abs(@m.xdut.xshift2_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xshift2_3.msky130_fd_pr__pfet_01v8[vdsat])
let xshift3_3 = abs(@m.xdut.xshift3_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xshift3_3.msky130_fd_pr__pfet_01v8[vdsat])
let xloadp = abs(@m.xdut.xloadp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xloadp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xloadn = abs(@m.xdut.xloadn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xloadn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xdrivep = abs(@m.xdut.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xdriven = abs(@m.xdut.xdriven.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xdriven.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xcasp = abs(@m.xdut.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xcasn = abs(@m.xdut.xcasn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let xsourcep = abs(@m.xdut.xsourcep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsourcep.msky130_fd_pr__pfet_01v8[vdsat])
let xsourcen = abs(@m.xdut.xsourcen.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsourcen.msky130_fd_pr__pfet_01v8[vdsat])
  print level_p level_n xtail xinp xinn xshift1_3 xshift2_3 xshift3_3 xloadp xloadn xdrivep xdriven xcasp xcasn xsourcep xsourcen > $swing_file
  ac dec 10 1 100
  let side_p = db(2 * v(outp) / v(inp, inn))
  let side_n = db(2 * v(outn) / v(inp, inn))
  let gain_p = -1000
  let gain_n = -1000
  meas ac gain_p find side_p at=10
  meas ac gain_n find side_n at=10
  if gain_p < -999 or gain_n < -999
    set failed = 1
  end
  echo "ota_open_loop: offset $offset V, gain $&gain_p dB on outp and $&gain_n dB on outn"
  print gain_p gain_n >> $swing_file
end

* slew of each side, from the 30% to the 70% point of a step that moves each output by 0.4 V
* The input edge kicks the outputs the wrong way through CF first, so the peak derivative is not used.
* The 1 F coupling capacitors of the AC runs stall the trapezoidal time step, so they are made small
* after the reset, which would restore them.
alterparam vod = 0
reset
alter cdrivep 1p
alter cdriven 1p
tran 0.05n 120n
let rate_slew_outp = -1
let rate_slew_outn = -1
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
    let rate_$side = abs(high - low) / (t_high - t_low) / 1e6
    echo "ota_open_loop: $side moves to $&finish V from $&start V"
  end
end
print rate_slew_outp rate_slew_outn > ota_slew.txt

* Tell the post script whether every measure succeeded
if $failed
  echo "ota_open_loop: a measure failed"
  echo "measures_passed = 0" > ota_checks.txt
else
  echo "measures_passed = 1" > ota_checks.txt
end
.endc

.end
