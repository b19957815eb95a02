* Bias and integrator start-up on a slow supply ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/boot_switch.spice
.include cells/ota.spice
.include cells/bias.spice
.include cells/dac_array.spice
.include cells/damping.spice
.include cells/cmfb.spice
.include cells/integrator.spice

.param period=325.52n half=162.76n ramp=10u

* supply and references, ramping together from 0 V
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrefp_source vrefp_source 0 pwl(0 0 {ramp} 1.3)
vrefn_source vrefn_source 0 pwl(0 0 {ramp} 0.5)
vcm_source vcm_source 0 pwl(0 0 {ramp} 0.9)
rrefp vrefp_source vrefp 2
rrefn vrefn_source vrefn 2
rcm vcm_source vcm 2

* phases, clock high is phi2, scaled with the supply as a phase generator on it would be
vunit_p2 p2_unit 0 pulse(0 1 {half+2n} 0.3n 0.3n {half-2.3n} {period})
vunit_p2d p2d_unit 0 pulse(0 1 {half+3.5n} 0.3n 0.3n {half-2.3n} {period})
vunit_p1 p1_unit 0 pulse(1 0 {half-1.5n} 0.3n 0.3n {half+4.7n} {period})
vunit_p1d p1d_unit 0 pulse(1 0 {half} 0.3n 0.3n {half+4.7n} {period})
bphase_p1 p1_source 0 v=v(vdd) * v(p1_unit)
bphase_p1b p1b_source 0 v=v(vdd) * (1 - v(p1_unit))
bphase_p1d p1d_source 0 v=v(vdd) * v(p1d_unit)
bphase_p1db p1db_source 0 v=v(vdd) * (1 - v(p1d_unit))
bphase_p2 p2_source 0 v=v(vdd) * v(p2_unit)
bphase_p2b p2b_source 0 v=v(vdd) * (1 - v(p2_unit))
bphase_p2d p2d_source 0 v=v(vdd) * v(p2d_unit)
bphase_p2db p2db_source 0 v=v(vdd) * (1 - v(p2d_unit))
rphase_p1 p1_source p1 50
rphase_p1b p1b_source p1b 50
rphase_p1d p1d_source p1d 50
rphase_p1db p1db_source p1db 50
rphase_p2 p2_source p2 50
rphase_p2b p2b_source p2b 50
rphase_p2d p2d_source p2d 50
rphase_p2db p2db_source p2db 50
cphase_p1 p1 0 60f $ estimated wire load
cphase_p1b p1b 0 60f $ estimated wire load
cphase_p1d p1d 0 60f $ estimated wire load
cphase_p1db p1db 0 60f $ estimated wire load
cphase_p2 p2 0 60f $ estimated wire load
cphase_p2b p2b 0 60f $ estimated wire load
cphase_p2d p2d 0 60f $ estimated wire load
cphase_p2db p2db 0 60f $ estimated wire load

* element gates for code 4, alternate elements at 1
bgate_or gate_or_source 0 v=max(v(p1d_source), v(p2d_source))
rgate_or gate_or_source gate_or 50
rgate_p1db p1db_source gate_p1db 50
rgate_p2d p2d_source gate_p2d 50
rgate_high vdd gate_high 50
cgate_or gate_or 0 60f $ estimated wire load
cgate_p1db gate_p1db 0 60f $ estimated wire load
cgate_p2d gate_p2d 0 60f $ estimated wire load
cgate_high gate_high 0 60f $ estimated wire load

* integrator with its array and the next stage
xarray gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d
+ gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d
+ gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d
+ gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d
+ p1 p2 vrefp vrefn sump sumn vdd 0 dac_array
xintegrator sump sumn outp outn vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(vdd) v(outp) v(outn) @m.xintegrator.xbias.xmirror_diode.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 20u 0 5n uic
let bias = abs(@m.xintegrator.xbias.xmirror_diode.msky130_fd_pr__pfet_01v8_lvt[id])

* final current, averaged over the last microsecond
let final = -1
meas tran final avg bias from=19u to=20u
if final <= 0
  echo "startup: no final bias current, no figure printed"
  quit
end

* last time the current leaves the 2% band, counted from the end of the ramp
let outside = abs(bias - final) - 0.02 * final
let leaves = -1
meas tran leaves when outside=0 cross=last
let settled_after = leaves - 10u
if leaves < 0
  echo "startup: no crossing of the 2% band found, no figure printed"
  quit
end
if settled_after < 0
  let settled_after = 0
end
if outside[length(outside) - 1] > 0
  echo "startup: the bias current ends outside the 2% band, no figure printed"
  quit
end

* current when the supply passes 1.5 V, against the final current
let at_1v5 = -1
let t_1v5 = -1
meas tran t_1v5 when v(vdd)=1.5 cross=1
meas tran at_1v5 find bias when v(vdd)=1.5 cross=1
let final_ua = final * 1e6
let out_cm = (v(outp)[length(v(outp)) - 1] + v(outn)[length(v(outn)) - 1]) / 2
echo "startup: final bias core current $&final_ua uA, output common mode $&out_cm V at the end"
if at_1v5 > 0
  let pct_1v5 = 100 * at_1v5 / final
  echo "startup: bias core current at vdd = 1.5 V is $&pct_1v5 % of final"
  echo "bias_pct_at_1v5 = $&pct_1v5"
end
let time_us = settled_after * 1e6
echo "time_us = $&time_us"
.endc

.end
