* Integrator loop gain in each phase

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/boot_switch.spice
.include cells/ota.spice
.include cells/bias.spice
.include cells/dac_array.spice
.include cells/damping.spice
.include cells/cmfb.spice

.param period=325.52n half=162.76n

* supply and references
vsupply vdd 0 {vdd}
vrefp_source vrefp_source 0 1.3
vrefn_source vrefn_source 0 0.5
vcm_source vcm_source 0 0.9
rrefp vrefp_source vrefp 2
rrefn vrefn_source vrefn 2
rcm vcm_source vcm 2

* phases, clock high is phi2, starting in phi1
* They are plain pulses so that each can be frozen to a DC level after the transient.
vphase_p2 p2_source 0 pulse(0 {vdd} {half+2n} 0.3n 0.3n {half-2.3n} {period})
vphase_p2b p2b_source 0 pulse({vdd} 0 {half+2n} 0.3n 0.3n {half-2.3n} {period})
vphase_p2d p2d_source 0 pulse(0 {vdd} {half+3.5n} 0.3n 0.3n {half-2.3n} {period})
vphase_p2db p2db_source 0 pulse({vdd} 0 {half+3.5n} 0.3n 0.3n {half-2.3n} {period})
vphase_p1 p1_source 0 pulse({vdd} 0 {half-1.5n} 0.3n 0.3n {half+4.7n} {period})
vphase_p1b p1b_source 0 pulse(0 {vdd} {half-1.5n} 0.3n 0.3n {half+4.7n} {period})
vphase_p1d p1d_source 0 pulse({vdd} 0 {half} 0.3n 0.3n {half+4.7n} {period})
vphase_p1db p1db_source 0 pulse(0 {vdd} {half} 0.3n 0.3n {half+4.7n} {period})
rphase_p1 p1_source p1 50
cphase_p1 p1 0 60f $ estimated wire load
rphase_p1b p1b_source p1b 50
cphase_p1b p1b 0 60f $ estimated wire load
rphase_p1d p1d_source p1d 50
cphase_p1d p1d 0 60f $ estimated wire load
rphase_p1db p1db_source p1db 50
cphase_p1db p1db 0 60f $ estimated wire load
rphase_p2 p2_source p2 50
cphase_p2 p2 0 60f $ estimated wire load
rphase_p2b p2b_source p2b 50
cphase_p2b p2b 0 60f $ estimated wire load
rphase_p2d p2d_source p2d 50
cphase_p2d p2d 0 60f $ estimated wire load
rphase_p2db p2db_source p2db 50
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

* integrator and its array, opened at the OTA outputs
* The integrator cell is repeated here with its OTA outputs brought out, and tests/deck_copy_test.tcl
* holds the two equal.
xarray gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d
+ gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d
+ p1 p2 vrefp vrefn sump sumn vdd 0 dac_array
xota sumn sump amp_outp amp_outn vcmfb vbp vbnc vdd 0 ota
xbias vbp vbnc vdd 0 bias
xcmfb outp outn vcm vcmfb vbp p1 p1d p1db p2 p2d p2db vdd 0 cmfb
xfeedp0 sump outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedp1 sump outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedp2 sump outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedp3 sump outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedn0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedn1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedn2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xfeedn3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdamping sump sumn outp outn vrefn vcm p1 p1d p1db p2 p2d p2db vdd 0 damping
csump sump 0 50f $ estimated wire load
csumn sumn 0 50f $ estimated wire load
coutp outp 0 100f $ estimated wire load
coutn outn 0 100f $ estimated wire load
cvcmfb vcmfb 0 20f $ estimated wire load
cloadp outp 0 2p
cloadn outn 0 2p

* injection at the cut, zero outside the AC runs
vinjectp outp amp_outp dc 0 ac 0
vinjectn outn amp_outn dc 0 ac 0
iinjectp 0 amp_outp dc 0 ac 0
iinjectn 0 amp_outn dc 0 ac 0

* DC paths for the nodes that float with the switches frozen
* Each is a 100 GH inductor to a level source, which holds the node at exactly its level in an
* operating point and is above 1 TOhm at every frequency of the AC runs. A 1 TOhm resistor cannot hold
* these nodes, because their switches leak picoamperes and the solver resolves currents only to 1 pA.
* An ideal bench switch takes the inductors out during the transient, where they would stall the
* time step, and a 1 mS path that fades within 1 ns holds the same levels at its start.
* Each level source is set from the transient before each frozen operating point.
.model path_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16
vpath_on path_on 0 1
vstart_strength start_strength 0 pwl(0 1m 1n 0)
vlevel_sump level_sump 0 0
spath_sump sump path_sump path_on 0 path_switch
lpath_sump path_sump level_sump 100G
bstart_sump sump level_sump i=(v(sump) - v(level_sump)) * v(start_strength)
vlevel_sumn level_sumn 0 0
spath_sumn sumn path_sumn path_on 0 path_switch
lpath_sumn path_sumn level_sumn 100G
bstart_sumn sumn level_sumn i=(v(sumn) - v(level_sumn)) * v(start_strength)
vlevel_vcmfb level_vcmfb 0 0
spath_vcmfb vcmfb path_vcmfb path_on 0 path_switch
lpath_vcmfb path_vcmfb level_vcmfb 100G
bstart_vcmfb vcmfb level_vcmfb i=(v(vcmfb) - v(level_vcmfb)) * v(start_strength)
vlevel_xdamping_xcommon_p level_xdamping_xcommon_p 0 0
spath_xdamping_xcommon_p xdamping.xcommon_p.gate path_xdamping_xcommon_p path_on 0 path_switch
lpath_xdamping_xcommon_p path_xdamping_xcommon_p level_xdamping_xcommon_p 100G
bstart_xdamping_xcommon_p xdamping.xcommon_p.gate level_xdamping_xcommon_p i=(v(xdamping.xcommon_p.gate) - v(level_xdamping_xcommon_p)) * v(start_strength)
vlevel_xdamping_xoutput_p level_xdamping_xoutput_p 0 0
spath_xdamping_xoutput_p xdamping.xoutput_p.gate path_xdamping_xoutput_p path_on 0 path_switch
lpath_xdamping_xoutput_p path_xdamping_xoutput_p level_xdamping_xoutput_p 100G
bstart_xdamping_xoutput_p xdamping.xoutput_p.gate level_xdamping_xoutput_p i=(v(xdamping.xoutput_p.gate) - v(level_xdamping_xoutput_p)) * v(start_strength)
vlevel_xdamping_xcommon_n level_xdamping_xcommon_n 0 0
spath_xdamping_xcommon_n xdamping.xcommon_n.gate path_xdamping_xcommon_n path_on 0 path_switch
lpath_xdamping_xcommon_n path_xdamping_xcommon_n level_xdamping_xcommon_n 100G
bstart_xdamping_xcommon_n xdamping.xcommon_n.gate level_xdamping_xcommon_n i=(v(xdamping.xcommon_n.gate) - v(level_xdamping_xcommon_n)) * v(start_strength)
vlevel_xdamping_xoutput_n level_xdamping_xoutput_n 0 0
spath_xdamping_xoutput_n xdamping.xoutput_n.gate path_xdamping_xoutput_n path_on 0 path_switch
lpath_xdamping_xoutput_n path_xdamping_xoutput_n level_xdamping_xoutput_n 100G
bstart_xdamping_xoutput_n xdamping.xoutput_n.gate level_xdamping_xoutput_n i=(v(xdamping.xoutput_n.gate) - v(level_xdamping_xoutput_n)) * v(start_strength)
vlevel_xcmfb_xvcmp level_xcmfb_xvcmp 0 0
spath_xcmfb_xvcmp xcmfb.xvcmp.gate path_xcmfb_xvcmp path_on 0 path_switch
lpath_xcmfb_xvcmp path_xcmfb_xvcmp level_xcmfb_xvcmp 100G
bstart_xcmfb_xvcmp xcmfb.xvcmp.gate level_xcmfb_xvcmp i=(v(xcmfb.xvcmp.gate) - v(level_xcmfb_xvcmp)) * v(start_strength)
vlevel_xcmfb_xvcmn level_xcmfb_xvcmn 0 0
spath_xcmfb_xvcmn xcmfb.xvcmn.gate path_xcmfb_xvcmn path_on 0 path_switch
lpath_xcmfb_xvcmn path_xcmfb_xvcmn level_xcmfb_xvcmn 100G
bstart_xcmfb_xvcmn xcmfb.xvcmn.gate level_xcmfb_xvcmn i=(v(xcmfb.xvcmn.gate) - v(level_xcmfb_xvcmn)) * v(start_strength)
vlevel_xcmfb_xoutp level_xcmfb_xoutp 0 0
spath_xcmfb_xoutp xcmfb.xoutp.gate path_xcmfb_xoutp path_on 0 path_switch
lpath_xcmfb_xoutp path_xcmfb_xoutp level_xcmfb_xoutp 100G
bstart_xcmfb_xoutp xcmfb.xoutp.gate level_xcmfb_xoutp i=(v(xcmfb.xoutp.gate) - v(level_xcmfb_xoutp)) * v(start_strength)
vlevel_xcmfb_xoutn level_xcmfb_xoutn 0 0
spath_xcmfb_xoutn xcmfb.xoutn.gate path_xcmfb_xoutn path_on 0 path_switch
lpath_xcmfb_xoutn path_xcmfb_xoutn level_xcmfb_xoutn 100G
bstart_xcmfb_xoutn xcmfb.xoutn.gate level_xcmfb_xoutn i=(v(xcmfb.xoutn.gate) - v(level_xcmfb_xoutn)) * v(start_strength)

.options klu

.control
set num_threads=1
set failed = 0

* start in phi1 near the steady state
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"
let vbcm = v(vbp)
set vbcm = "$&vbcm"
alter vlevel_sump dc = 0.3
alter vlevel_sumn dc = 0.3
let boot_start = 0.9 + $vdd_level
alter vlevel_xdamping_xcommon_p dc = boot_start
alter vlevel_xdamping_xcommon_n dc = boot_start
alter vlevel_xcmfb_xoutp dc = boot_start
alter vlevel_xcmfb_xoutn dc = boot_start

* walk vcmfb until the outputs sit at vcm
* Each step is a Newton step, with the slope from a 1 uV nudge. The outputs clip within millivolts of
* the level, where a Newton step can throw vcmfb far off, so vcmfb is bisected in its bracket while the
* common mode is clipped or when the step would leave the bracket. The levels are vectors of a plot of
* their own, because a variable keeps only six digits. tests/model_test.tcl holds this walk and the
* frozen phases' equal to decks::walk_steps in scripts/model_decks.tcl.
setplot new
set walk_plot = "$curplot"
let sump_middle = 0.3
let vcmfb_middle = $vbcm
setplot $walk_plot
let walk_steps = 0
let walk_done = 0
let walk_dm = 0
let walk_cm = 0
let sump_dm = 0
let sump_cm = 0
let vcmfb_dm = 0
let vcmfb_cm = 0
let sump_low = sump_middle - 0.02
let sump_high = sump_middle + 0.02
let vcmfb_low = vcmfb_middle - 0.3
let vcmfb_high = vcmfb_middle + 0.3
repeat 48
  alter vlevel_sump dc = {$walk_plot}.sump_middle
  alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
  op
  let {$walk_plot}.walk_dm = v(outp) - v(outn) - 0
  let {$walk_plot}.walk_cm = (v(outp) + v(outn))/2 - 0.9
  destroy $curplot
  setplot $walk_plot
  let walk_steps = walk_steps + 1
  echo "walk step $&walk_steps dm $&walk_dm cm $&walk_cm"
  if abs(walk_cm) < 100n
    let walk_done = 1
    break
  end
  if walk_cm > 0
    let vcmfb_low = vcmfb_middle
  else
    let vcmfb_high = vcmfb_middle
  end
  if abs(walk_cm) > 0.5
    let vcmfb_middle = (vcmfb_low + vcmfb_high)/2
  else
    let vcmfb_nudge = vcmfb_middle + 1u
    alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_nudge
    op
    let {$walk_plot}.vcmfb_cm = (v(outp) + v(outn))/2 - 0.9
    destroy $curplot
    setplot $walk_plot
    let slope_cm_cm = (vcmfb_cm - walk_cm) / 1u
    let newton_vcmfb = vcmfb_middle
    if abs(slope_cm_cm) > 0
      let newton_vcmfb = vcmfb_middle - walk_cm / slope_cm_cm
    end
    let vcmfb_middle = (vcmfb_low + vcmfb_high)/2
    if newton_vcmfb > vcmfb_low and newton_vcmfb < vcmfb_high
      let vcmfb_middle = newton_vcmfb
    end
  end
end
if walk_done = 0
  echo "loop: the start walk left the output common mode $&walk_cm V off vcm"
  set failed = 1
end
alter vlevel_sump dc = {$walk_plot}.sump_middle
alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle

* clocked transient, code 4
alter vpath_on dc = 0
save v(sump) v(sumn) v(outp) v(outn) v(vcm) v(vcmfb) v(xdamping.xcommon_p.gate) v(xdamping.xoutput_p.gate) v(xdamping.xcommon_n.gate) v(xdamping.xoutput_n.gate) v(xcmfb.xvcmp.gate) v(xcmfb.xvcmn.gate) v(xcmfb.xoutp.gate) v(xcmfb.xoutn.gate)
tran 0.1n 4069.00n 0 2n

* levels at the end of each phase, preset because a failed measure keeps its old value
let sump_2 = -1000
meas tran sump_2 find v(sump) at=3905.24n
if sump_2 < -999
  set failed = 1
end
set sump_2 = "$&sump_2"
let sumn_2 = -1000
meas tran sumn_2 find v(sumn) at=3905.24n
if sumn_2 < -999
  set failed = 1
end
set sumn_2 = "$&sumn_2"
let outp_2 = -1000
meas tran outp_2 find v(outp) at=3905.24n
if outp_2 < -999
  set failed = 1
end
set outp_2 = "$&outp_2"
let outn_2 = -1000
meas tran outn_2 find v(outn) at=3905.24n
if outn_2 < -999
  set failed = 1
end
set outn_2 = "$&outn_2"
let vcmfb_2 = -1000
meas tran vcmfb_2 find v(vcmfb) at=3905.24n
if vcmfb_2 < -999
  set failed = 1
end
set vcmfb_2 = "$&vcmfb_2"
let xdamping_xcommon_p_2 = -1000
meas tran xdamping_xcommon_p_2 find v(xdamping.xcommon_p.gate) at=3905.24n
if xdamping_xcommon_p_2 < -999
  set failed = 1
end
set xdamping_xcommon_p_2 = "$&xdamping_xcommon_p_2"
let xdamping_xoutput_p_2 = -1000
meas tran xdamping_xoutput_p_2 find v(xdamping.xoutput_p.gate) at=3905.24n
if xdamping_xoutput_p_2 < -999
  set failed = 1
end
set xdamping_xoutput_p_2 = "$&xdamping_xoutput_p_2"
let xdamping_xcommon_n_2 = -1000
meas tran xdamping_xcommon_n_2 find v(xdamping.xcommon_n.gate) at=3905.24n
if xdamping_xcommon_n_2 < -999
  set failed = 1
end
set xdamping_xcommon_n_2 = "$&xdamping_xcommon_n_2"
let xdamping_xoutput_n_2 = -1000
meas tran xdamping_xoutput_n_2 find v(xdamping.xoutput_n.gate) at=3905.24n
if xdamping_xoutput_n_2 < -999
  set failed = 1
end
set xdamping_xoutput_n_2 = "$&xdamping_xoutput_n_2"
let xcmfb_xvcmp_2 = -1000
meas tran xcmfb_xvcmp_2 find v(xcmfb.xvcmp.gate) at=3905.24n
if xcmfb_xvcmp_2 < -999
  set failed = 1
end
set xcmfb_xvcmp_2 = "$&xcmfb_xvcmp_2"
let xcmfb_xvcmn_2 = -1000
meas tran xcmfb_xvcmn_2 find v(xcmfb.xvcmn.gate) at=3905.24n
if xcmfb_xvcmn_2 < -999
  set failed = 1
end
set xcmfb_xvcmn_2 = "$&xcmfb_xvcmn_2"
let xcmfb_xoutp_2 = -1000
meas tran xcmfb_xoutp_2 find v(xcmfb.xoutp.gate) at=3905.24n
if xcmfb_xoutp_2 < -999
  set failed = 1
end
set xcmfb_xoutp_2 = "$&xcmfb_xoutp_2"
let xcmfb_xoutn_2 = -1000
meas tran xcmfb_xoutn_2 find v(xcmfb.xoutn.gate) at=3905.24n
if xcmfb_xoutn_2 < -999
  set failed = 1
end
set xcmfb_xoutn_2 = "$&xcmfb_xoutn_2"
let sump_1 = -1000
meas tran sump_1 find v(sump) at=4067.00n
if sump_1 < -999
  set failed = 1
end
set sump_1 = "$&sump_1"
let sumn_1 = -1000
meas tran sumn_1 find v(sumn) at=4067.00n
if sumn_1 < -999
  set failed = 1
end
set sumn_1 = "$&sumn_1"
let outp_1 = -1000
meas tran outp_1 find v(outp) at=4067.00n
if outp_1 < -999
  set failed = 1
end
set outp_1 = "$&outp_1"
let outn_1 = -1000
meas tran outn_1 find v(outn) at=4067.00n
if outn_1 < -999
  set failed = 1
end
set outn_1 = "$&outn_1"
let vcmfb_1 = -1000
meas tran vcmfb_1 find v(vcmfb) at=4067.00n
if vcmfb_1 < -999
  set failed = 1
end
set vcmfb_1 = "$&vcmfb_1"
let xdamping_xcommon_p_1 = -1000
meas tran xdamping_xcommon_p_1 find v(xdamping.xcommon_p.gate) at=4067.00n
if xdamping_xcommon_p_1 < -999
  set failed = 1
end
set xdamping_xcommon_p_1 = "$&xdamping_xcommon_p_1"
let xdamping_xoutput_p_1 = -1000
meas tran xdamping_xoutput_p_1 find v(xdamping.xoutput_p.gate) at=4067.00n
if xdamping_xoutput_p_1 < -999
  set failed = 1
end
set xdamping_xoutput_p_1 = "$&xdamping_xoutput_p_1"
let xdamping_xcommon_n_1 = -1000
meas tran xdamping_xcommon_n_1 find v(xdamping.xcommon_n.gate) at=4067.00n
if xdamping_xcommon_n_1 < -999
  set failed = 1
end
set xdamping_xcommon_n_1 = "$&xdamping_xcommon_n_1"
let xdamping_xoutput_n_1 = -1000
meas tran xdamping_xoutput_n_1 find v(xdamping.xoutput_n.gate) at=4067.00n
if xdamping_xoutput_n_1 < -999
  set failed = 1
end
set xdamping_xoutput_n_1 = "$&xdamping_xoutput_n_1"
let xcmfb_xvcmp_1 = -1000
meas tran xcmfb_xvcmp_1 find v(xcmfb.xvcmp.gate) at=4067.00n
if xcmfb_xvcmp_1 < -999
  set failed = 1
end
set xcmfb_xvcmp_1 = "$&xcmfb_xvcmp_1"
let xcmfb_xvcmn_1 = -1000
meas tran xcmfb_xvcmn_1 find v(xcmfb.xvcmn.gate) at=4067.00n
if xcmfb_xvcmn_1 < -999
  set failed = 1
end
set xcmfb_xvcmn_1 = "$&xcmfb_xvcmn_1"
let xcmfb_xoutp_1 = -1000
meas tran xcmfb_xoutp_1 find v(xcmfb.xoutp.gate) at=4067.00n
if xcmfb_xoutp_1 < -999
  set failed = 1
end
set xcmfb_xoutp_1 = "$&xcmfb_xoutp_1"
let xcmfb_xoutn_1 = -1000
meas tran xcmfb_xoutn_1 find v(xcmfb.xoutn.gate) at=4067.00n
if xcmfb_xoutn_1 < -999
  set failed = 1
end
set xcmfb_xoutn_1 = "$&xcmfb_xoutn_1"
let vcm_2 = -1000
meas tran vcm_2 find v(vcm) at=3905.24n
if vcm_2 < -999
  set failed = 1
end
set vcm_2 = "$&vcm_2"
let vcm_1 = -1000
meas tran vcm_1 find v(vcm) at=4067.00n
if vcm_1 < -999
  set failed = 1
end
set vcm_1 = "$&vcm_1"

* every switch that is on must be bootstrapped, which also catches a renamed instance
if $xdamping_xoutput_p_2 < $vdd_level + 0.3
  echo "loop: xdamping.xoutput_p is not bootstrapped at the end of phi2"
  set failed = 1
end
if $xdamping_xoutput_n_2 < $vdd_level + 0.3
  echo "loop: xdamping.xoutput_n is not bootstrapped at the end of phi2"
  set failed = 1
end
if $xcmfb_xvcmp_2 < $vdd_level + 0.3
  echo "loop: xcmfb.xvcmp is not bootstrapped at the end of phi2"
  set failed = 1
end
if $xcmfb_xvcmn_2 < $vdd_level + 0.3
  echo "loop: xcmfb.xvcmn is not bootstrapped at the end of phi2"
  set failed = 1
end
if $xdamping_xcommon_p_1 < $vdd_level + 0.3
  echo "loop: xdamping.xcommon_p is not bootstrapped at the end of phi1"
  set failed = 1
end
if $xdamping_xcommon_n_1 < $vdd_level + 0.3
  echo "loop: xdamping.xcommon_n is not bootstrapped at the end of phi1"
  set failed = 1
end
if $xcmfb_xoutp_1 < $vdd_level + 0.3
  echo "loop: xcmfb.xoutp is not bootstrapped at the end of phi1"
  set failed = 1
end
if $xcmfb_xoutn_1 < $vdd_level + 0.3
  echo "loop: xcmfb.xoutn is not bootstrapped at the end of phi1"
  set failed = 1
end

alter vpath_on dc = 1
alter @vstart_strength[pwl] = [ 0 0 1n 0 ]
delete all
save all
set saturation_worst = 1000
set boot_worst = 0
set wr_singlescale
set wr_vecnames

* freeze the switches in phi2
alter @vphase_p1[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p1b[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p1d[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p1db[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p2[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p2b[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p2d[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p2db[pulse] = [ 0 0 0 1n 1n 1n 2n ]
* Hold every floating node at its transient value, except that vcmfb and the summing difference
* are walked until the outputs match the transient. The gain from vcmfb to the output common mode
* is several thousand, so a millivolt left on the stage-one bypass capacitors at the end of the phase
* would otherwise move the frozen outputs by volts.
alter vlevel_sump dc = $sump_2
alter vlevel_sumn dc = $sumn_2
alter vlevel_vcmfb dc = $vcmfb_2
alter vlevel_xdamping_xcommon_p dc = $xdamping_xcommon_p_2
alter vlevel_xdamping_xoutput_p dc = $xdamping_xoutput_p_2
alter vlevel_xdamping_xcommon_n dc = $xdamping_xcommon_n_2
alter vlevel_xdamping_xoutput_n dc = $xdamping_xoutput_n_2
alter vlevel_xcmfb_xvcmp dc = $xcmfb_xvcmp_2
alter vlevel_xcmfb_xvcmn dc = $xcmfb_xvcmn_2
alter vlevel_xcmfb_xoutp dc = $xcmfb_xoutp_2
alter vlevel_xcmfb_xoutn dc = $xcmfb_xoutn_2
let target_cm = ($outp_2 + $outn_2)/2
set target_cm = "$&target_cm"
let target_dm = $outp_2 - $outn_2
set target_dm = "$&target_dm"
* walk vcmfb and the summing level together from the transient's levels, vcmfb within 50 mV
setplot new
set walk_plot = "$curplot"
let sump_middle = $sump_2
let vcmfb_middle = $vcmfb_2
setplot $walk_plot
let walk_steps = 0
let walk_done = 0
let walk_dm = 0
let walk_cm = 0
let sump_dm = 0
let sump_cm = 0
let vcmfb_dm = 0
let vcmfb_cm = 0
let sump_low = sump_middle - 0.02
let sump_high = sump_middle + 0.02
let vcmfb_low = vcmfb_middle - 0.05
let vcmfb_high = vcmfb_middle + 0.05
repeat 48
  alter vlevel_sump dc = {$walk_plot}.sump_middle
  alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
  op
  let {$walk_plot}.walk_dm = v(outp) - v(outn) - $target_dm
  let {$walk_plot}.walk_cm = (v(outp) + v(outn))/2 - $target_cm
  destroy $curplot
  setplot $walk_plot
  let walk_steps = walk_steps + 1
  echo "walk step $&walk_steps dm $&walk_dm cm $&walk_cm"
  if abs(walk_dm) < 10n and abs(walk_cm) < 100n
    let walk_done = 1
    break
  end
  if walk_cm > 0
    let vcmfb_low = vcmfb_middle
  else
    let vcmfb_high = vcmfb_middle
  end
  if abs(walk_cm) > 0.5
    let vcmfb_middle = (vcmfb_low + vcmfb_high)/2
  else
    if walk_dm > 0
      let sump_low = sump_middle
    else
      let sump_high = sump_middle
    end
    if abs(walk_dm + ($target_dm)) > 1.2
      let sump_middle = (sump_low + sump_high)/2
    else
      let sump_nudge = sump_middle + 1u
      let vcmfb_nudge = vcmfb_middle + 1u
      alter vlevel_sump dc = {$walk_plot}.sump_nudge
      op
      let {$walk_plot}.sump_dm = v(outp) - v(outn) - $target_dm
      let {$walk_plot}.sump_cm = (v(outp) + v(outn))/2 - $target_cm
      destroy $curplot
      alter vlevel_sump dc = {$walk_plot}.sump_middle
      alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_nudge
      op
      let {$walk_plot}.vcmfb_dm = v(outp) - v(outn) - $target_dm
      let {$walk_plot}.vcmfb_cm = (v(outp) + v(outn))/2 - $target_cm
      destroy $curplot
      setplot $walk_plot
      let slope_dm_sum = (sump_dm - walk_dm) / 1u
      let slope_cm_sum = (sump_cm - walk_cm) / 1u
      let slope_dm_cm = (vcmfb_dm - walk_dm) / 1u
      let slope_cm_cm = (vcmfb_cm - walk_cm) / 1u
      let determinant = slope_dm_sum * slope_cm_cm - slope_dm_cm * slope_cm_sum
      let newton_vcmfb = vcmfb_middle
      if abs(determinant) > 0
        let newton_vcmfb = vcmfb_middle - (slope_dm_sum * walk_cm - slope_cm_sum * walk_dm) / determinant
      end
      if newton_vcmfb > vcmfb_high
        let vcmfb_high = vcmfb_middle + 0.05
      end
      if newton_vcmfb < vcmfb_low
        let vcmfb_low = vcmfb_middle - 0.05
      end
      let vcmfb_next = (vcmfb_low + vcmfb_high)/2
      if newton_vcmfb > vcmfb_low and newton_vcmfb < vcmfb_high
        let vcmfb_next = newton_vcmfb
      end
      if abs(slope_dm_sum) > 0
        let sump_middle = sump_middle - (walk_dm + slope_dm_cm * (vcmfb_next - vcmfb_middle)) / slope_dm_sum
      end
      let vcmfb_middle = vcmfb_next
    end
  end
end
alter vlevel_sump dc = {$walk_plot}.sump_middle
alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
let vcmfb_shift_2 = ({$walk_plot}.vcmfb_middle - $vcmfb_2) * 1000
set vcmfb_shift_2 = "$&vcmfb_shift_2"
op

* operating point checks
let walk_dm = v(outp) - v(outn) - $target_dm
set walk_dm = "$&walk_dm"
let walk_cm = (v(outp) + v(outn))/2 - $target_cm
set walk_cm = "$&walk_cm"
if abs($walk_dm) > 1u or abs($walk_cm) > 1u
  echo "loop: the walk in phi2 left the outputs $walk_dm V and $walk_cm V off the transient"
  set failed = 1
end
let outcm_2 = (v(outp) + v(outn))/2
set outcm_2 = "$&outcm_2"
let sumcm_2 = (v(sump) + v(sumn))/2
set sumcm_2 = "$&sumcm_2"
let sumcm_tran_2 = ($sump_2 + $sumn_2)/2
set sumcm_tran_2 = "$&sumcm_tran_2"
let outcm_tran_2 = ($outp_2 + $outn_2)/2
set outcm_tran_2 = "$&outcm_tran_2"
if abs($outcm_tran_2 - 0.9) > 10m
  echo "loop: output common mode at the end of phi2 in the transient is $outcm_tran_2 V, not 0.9 V +/- 10 mV"
  set failed = 1
end
if abs($outcm_2 - 0.9) > 10m
  echo "loop: output common mode in phi2 is $outcm_2 V, not 0.9 V +/- 10 mV"
  set failed = 1
end
if abs($sumcm_2 - $sumcm_tran_2) > 10m
  echo "loop: summing common mode in phi2 is $sumcm_2 V against $sumcm_tran_2 V in the transient"
  set failed = 1
end
let margin = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xtail in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xinp in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xinn in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xshift1_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xshift1_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xshift1_3 in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xshift2_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xshift2_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xshift2_3 in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xshift3_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xshift3_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xshift3_3 in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xloadp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xloadp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xloadp in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xloadn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xloadn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xloadn in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xdrivep in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xdriven.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xdriven.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xdriven in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xcasp in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xcasn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xcasn in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xsourcep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsourcep.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xsourcep in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xsourcen.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsourcen.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xsourcen in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end

* Each conducting boot switch must see the gate drive of the transient, within 10 mV.
* The drive is the gate less the switch's input, the node that sets its channel level.
let drive_change = abs((v(xdamping.xoutput_p.gate) - v(outp)) - ($xdamping_xoutput_p_2 - $outp_2)) * 1000
set drive_change = "$&drive_change"
if $drive_change > $boot_worst
  set boot_worst = $drive_change
end
if $drive_change > 10
  echo "loop: xdamping.xoutput_p gate drive in phi2 is $drive_change mV away from the transient"
  set failed = 1
end
let drive_change = abs((v(xdamping.xoutput_n.gate) - v(outn)) - ($xdamping_xoutput_n_2 - $outn_2)) * 1000
set drive_change = "$&drive_change"
if $drive_change > $boot_worst
  set boot_worst = $drive_change
end
if $drive_change > 10
  echo "loop: xdamping.xoutput_n gate drive in phi2 is $drive_change mV away from the transient"
  set failed = 1
end
let drive_change = abs((v(xcmfb.xvcmp.gate) - v(vcm)) - ($xcmfb_xvcmp_2 - $vcm_2)) * 1000
set drive_change = "$&drive_change"
if $drive_change > $boot_worst
  set boot_worst = $drive_change
end
if $drive_change > 10
  echo "loop: xcmfb.xvcmp gate drive in phi2 is $drive_change mV away from the transient"
  set failed = 1
end
let drive_change = abs((v(xcmfb.xvcmn.gate) - v(vcm)) - ($xcmfb_xvcmn_2 - $vcm_2)) * 1000
set drive_change = "$&drive_change"
if $drive_change > $boot_worst
  set boot_worst = $drive_change
end
if $drive_change > 10
  echo "loop: xcmfb.xvcmn gate drive in phi2 is $drive_change mV away from the transient"
  set failed = 1
end

* DM loop gain, voltage then current injection
alter vinjectp acmag = 0.5
alter vinjectn acmag = -0.5
ac dec 40 10 1g
let tv = -(v(amp_outp) - v(amp_outn)) / (v(outp) - v(outn))
set voltage_plot = "$curplot"
alter vinjectp acmag = 0
alter vinjectn acmag = 0
alter iinjectp acmag = 0.5
alter iinjectn acmag = -0.5
ac dec 40 10 1g
let through = i(vinjectp) - i(vinjectn)
let ti = -(1 + through) / through
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_dm_2.dat loop_re loop_im
alter iinjectp acmag = 0
alter iinjectn acmag = 0

* CM loop gain, voltage then current injection
alter vinjectp acmag = 0.5
alter vinjectn acmag = 0.5
ac dec 40 10 1g
let tv = -(v(amp_outp) + v(amp_outn)) / (v(outp) + v(outn))
set voltage_plot = "$curplot"
alter vinjectp acmag = 0
alter vinjectn acmag = 0
alter iinjectp acmag = 0.5
alter iinjectn acmag = 0.5
ac dec 40 10 1g
let through = i(vinjectp) + i(vinjectn)
let ti = -(1 + through) / through
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_cm_2.dat loop_re loop_im
alter iinjectp acmag = 0
alter iinjectn acmag = 0

* freeze the switches in phi1
alter @vphase_p1[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p1b[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p1d[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p1db[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p2[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p2b[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
alter @vphase_p2d[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vphase_p2db[pulse] = [ $vdd_level $vdd_level 0 1n 1n 1n 2n ]
* Hold every floating node at its transient value, except that vcmfb and the summing difference
* are walked until the outputs match the transient. The gain from vcmfb to the output common mode
* is several thousand, so a millivolt left on the stage-one bypass capacitors at the end of the phase
* would otherwise move the frozen outputs by volts.
alter vlevel_sump dc = $sump_1
alter vlevel_sumn dc = $sumn_1
alter vlevel_vcmfb dc = $vcmfb_1
alter vlevel_xdamping_xcommon_p dc = $xdamping_xcommon_p_1
alter vlevel_xdamping_xoutput_p dc = $xdamping_xoutput_p_1
alter vlevel_xdamping_xcommon_n dc = $xdamping_xcommon_n_1
alter vlevel_xdamping_xoutput_n dc = $xdamping_xoutput_n_1
alter vlevel_xcmfb_xvcmp dc = $xcmfb_xvcmp_1
alter vlevel_xcmfb_xvcmn dc = $xcmfb_xvcmn_1
alter vlevel_xcmfb_xoutp dc = $xcmfb_xoutp_1
alter vlevel_xcmfb_xoutn dc = $xcmfb_xoutn_1
let target_cm = ($outp_1 + $outn_1)/2
set target_cm = "$&target_cm"
let target_dm = $outp_1 - $outn_1
set target_dm = "$&target_dm"
* walk vcmfb and the summing level together from the transient's levels, vcmfb within 50 mV
setplot new
set walk_plot = "$curplot"
let sump_middle = $sump_1
let vcmfb_middle = $vcmfb_1
setplot $walk_plot
let walk_steps = 0
let walk_done = 0
let walk_dm = 0
let walk_cm = 0
let sump_dm = 0
let sump_cm = 0
let vcmfb_dm = 0
let vcmfb_cm = 0
let sump_low = sump_middle - 0.02
let sump_high = sump_middle + 0.02
let vcmfb_low = vcmfb_middle - 0.05
let vcmfb_high = vcmfb_middle + 0.05
repeat 48
  alter vlevel_sump dc = {$walk_plot}.sump_middle
  alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
  op
  let {$walk_plot}.walk_dm = v(outp) - v(outn) - $target_dm
  let {$walk_plot}.walk_cm = (v(outp) + v(outn))/2 - $target_cm
  destroy $curplot
  setplot $walk_plot
  let walk_steps = walk_steps + 1
  echo "walk step $&walk_steps dm $&walk_dm cm $&walk_cm"
  if abs(walk_dm) < 10n and abs(walk_cm) < 100n
    let walk_done = 1
    break
  end
  if walk_cm > 0
    let vcmfb_low = vcmfb_middle
  else
    let vcmfb_high = vcmfb_middle
  end
  if abs(walk_cm) > 0.5
    let vcmfb_middle = (vcmfb_low + vcmfb_high)/2
  else
    if walk_dm > 0
      let sump_low = sump_middle
    else
      let sump_high = sump_middle
    end
    if abs(walk_dm + ($target_dm)) > 1.2
      let sump_middle = (sump_low + sump_high)/2
    else
      let sump_nudge = sump_middle + 1u
      let vcmfb_nudge = vcmfb_middle + 1u
      alter vlevel_sump dc = {$walk_plot}.sump_nudge
      op
      let {$walk_plot}.sump_dm = v(outp) - v(outn) - $target_dm
      let {$walk_plot}.sump_cm = (v(outp) + v(outn))/2 - $target_cm
      destroy $curplot
      alter vlevel_sump dc = {$walk_plot}.sump_middle
      alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_nudge
      op
      let {$walk_plot}.vcmfb_dm = v(outp) - v(outn) - $target_dm
      let {$walk_plot}.vcmfb_cm = (v(outp) + v(outn))/2 - $target_cm
      destroy $curplot
      setplot $walk_plot
      let slope_dm_sum = (sump_dm - walk_dm) / 1u
      let slope_cm_sum = (sump_cm - walk_cm) / 1u
      let slope_dm_cm = (vcmfb_dm - walk_dm) / 1u
      let slope_cm_cm = (vcmfb_cm - walk_cm) / 1u
      let determinant = slope_dm_sum * slope_cm_cm - slope_dm_cm * slope_cm_sum
      let newton_vcmfb = vcmfb_middle
      if abs(determinant) > 0
        let newton_vcmfb = vcmfb_middle - (slope_dm_sum * walk_cm - slope_cm_sum * walk_dm) / determinant
      end
      if newton_vcmfb > vcmfb_high
        let vcmfb_high = vcmfb_middle + 0.05
      end
      if newton_vcmfb < vcmfb_low
        let vcmfb_low = vcmfb_middle - 0.05
      end
      let vcmfb_next = (vcmfb_low + vcmfb_high)/2
      if newton_vcmfb > vcmfb_low and newton_vcmfb < vcmfb_high
        let vcmfb_next = newton_vcmfb
      end
      if abs(slope_dm_sum) > 0
        let sump_middle = sump_middle - (walk_dm + slope_dm_cm * (vcmfb_next - vcmfb_middle)) / slope_dm_sum
      end
      let vcmfb_middle = vcmfb_next
    end
  end
end
alter vlevel_sump dc = {$walk_plot}.sump_middle
alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle
let vcmfb_shift_1 = ({$walk_plot}.vcmfb_middle - $vcmfb_1) * 1000
set vcmfb_shift_1 = "$&vcmfb_shift_1"
op

* operating point checks
let walk_dm = v(outp) - v(outn) - $target_dm
set walk_dm = "$&walk_dm"
let walk_cm = (v(outp) + v(outn))/2 - $target_cm
set walk_cm = "$&walk_cm"
if abs($walk_dm) > 1u or abs($walk_cm) > 1u
  echo "loop: the walk in phi1 left the outputs $walk_dm V and $walk_cm V off the transient"
  set failed = 1
end
let outcm_1 = (v(outp) + v(outn))/2
set outcm_1 = "$&outcm_1"
let sumcm_1 = (v(sump) + v(sumn))/2
set sumcm_1 = "$&sumcm_1"
let sumcm_tran_1 = ($sump_1 + $sumn_1)/2
set sumcm_tran_1 = "$&sumcm_tran_1"
let outcm_tran_1 = ($outp_1 + $outn_1)/2
set outcm_tran_1 = "$&outcm_tran_1"
if abs($outcm_tran_1 - 0.9) > 10m
  echo "loop: output common mode at the end of phi1 in the transient is $outcm_tran_1 V, not 0.9 V +/- 10 mV"
  set failed = 1
end
if abs($outcm_1 - 0.9) > 10m
  echo "loop: output common mode in phi1 is $outcm_1 V, not 0.9 V +/- 10 mV"
  set failed = 1
end
if abs($sumcm_1 - $sumcm_tran_1) > 10m
  echo "loop: summing common mode in phi1 is $sumcm_1 V against $sumcm_tran_1 V in the transient"
  set failed = 1
end
let margin = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xtail in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xinp in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xinn in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xshift1_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xshift1_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xshift1_3 in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xshift2_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xshift2_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xshift2_3 in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xshift3_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xshift3_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xshift3_3 in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xloadp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xloadp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xloadp in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xloadn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xloadn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xloadn in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xdrivep in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xdriven.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xdriven.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xdriven in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xcasp in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xcasn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xcasn in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xsourcep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsourcep.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xsourcep in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xota.xsourcen.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xsourcen.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < $saturation_worst
  set saturation_worst = $margin
end
if $margin < 50m
  echo "loop: xsourcen in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end

* Each conducting boot switch must see the gate drive of the transient, within 10 mV.
* The drive is the gate less the switch's input, the node that sets its channel level.
let drive_change = abs((v(xdamping.xcommon_p.gate) - v(vcm)) - ($xdamping_xcommon_p_1 - $vcm_1)) * 1000
set drive_change = "$&drive_change"
if $drive_change > $boot_worst
  set boot_worst = $drive_change
end
if $drive_change > 10
  echo "loop: xdamping.xcommon_p gate drive in phi1 is $drive_change mV away from the transient"
  set failed = 1
end
let drive_change = abs((v(xdamping.xcommon_n.gate) - v(vcm)) - ($xdamping_xcommon_n_1 - $vcm_1)) * 1000
set drive_change = "$&drive_change"
if $drive_change > $boot_worst
  set boot_worst = $drive_change
end
if $drive_change > 10
  echo "loop: xdamping.xcommon_n gate drive in phi1 is $drive_change mV away from the transient"
  set failed = 1
end
let drive_change = abs((v(xcmfb.xoutp.gate) - v(outp)) - ($xcmfb_xoutp_1 - $outp_1)) * 1000
set drive_change = "$&drive_change"
if $drive_change > $boot_worst
  set boot_worst = $drive_change
end
if $drive_change > 10
  echo "loop: xcmfb.xoutp gate drive in phi1 is $drive_change mV away from the transient"
  set failed = 1
end
let drive_change = abs((v(xcmfb.xoutn.gate) - v(outn)) - ($xcmfb_xoutn_1 - $outn_1)) * 1000
set drive_change = "$&drive_change"
if $drive_change > $boot_worst
  set boot_worst = $drive_change
end
if $drive_change > 10
  echo "loop: xcmfb.xoutn gate drive in phi1 is $drive_change mV away from the transient"
  set failed = 1
end

* DM loop gain, voltage then current injection
alter vinjectp acmag = 0.5
alter vinjectn acmag = -0.5
ac dec 40 10 1g
let tv = -(v(amp_outp) - v(amp_outn)) / (v(outp) - v(outn))
set voltage_plot = "$curplot"
alter vinjectp acmag = 0
alter vinjectn acmag = 0
alter iinjectp acmag = 0.5
alter iinjectn acmag = -0.5
ac dec 40 10 1g
let through = i(vinjectp) - i(vinjectn)
let ti = -(1 + through) / through
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_dm_1.dat loop_re loop_im
alter iinjectp acmag = 0
alter iinjectn acmag = 0

* CM loop gain, voltage then current injection
alter vinjectp acmag = 0.5
alter vinjectn acmag = 0.5
ac dec 40 10 1g
let tv = -(v(amp_outp) + v(amp_outn)) / (v(outp) + v(outn))
set voltage_plot = "$curplot"
alter vinjectp acmag = 0
alter vinjectn acmag = 0
alter iinjectp acmag = 0.5
alter iinjectn acmag = 0.5
ac dec 40 10 1g
let through = i(vinjectp) + i(vinjectn)
let ti = -(1 + through) / through
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_cm_1.dat loop_re loop_im
alter iinjectp acmag = 0
alter iinjectn acmag = 0

* report
let saturation_mv = $saturation_worst * 1000
echo "loop: phi2 output cm $outcm_2 V, summing cm $sumcm_2 V, vcmfb $vcmfb_2 V, frozen vcmfb moved $vcmfb_shift_2 mV"
echo "loop: phi1 output cm $outcm_1 V, summing cm $sumcm_1 V, vcmfb $vcmfb_1 V, frozen vcmfb moved $vcmfb_shift_1 mV"
echo "loop: worst OTA saturation margin $&saturation_mv mV"
echo "loop: largest boot switch gate drive change when frozen $boot_worst mV"
if $failed
  echo "loop: a check failed, the loop gain data are not used"
else
  echo "loop: every operating point check passed" > loop_checks.txt
end
.endc

.end
