* Integrator output noise in each phase

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/boot_switch.spice
.include cells/ota.spice
.include cells/bias.spice
.include cells/dac_array.spice
.include cells/damping.spice
.include cells/cmfb.spice
.include cells/integrator.spice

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

* integrator cell with its own array
xcheck_array gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d
+ gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d gate_p1db gate_p2d gate_high gate_or gate_high gate_or gate_p1db gate_p2d
+ p1 p2 vrefp vrefn check_sump check_sumn vdd 0 dac_array
xcheck check_sump check_sumn check_outp check_outn vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator
ccheck_loadp check_outp 0 2p
ccheck_loadn check_outn 0 2p

* noise reference, kept apart from the circuit
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

* DC paths for the nodes that float with the switches frozen
* Each is a 100 GH inductor to a level source, which holds the node at exactly its level in an
* operating point and is above 1 TOhm at every frequency of the noise runs, so it adds no noise in
* band. An ideal bench switch takes the inductors out during the transient, where they would stall
* the time step, and a 1 mS path that fades within 1 ns holds the same levels at its start.
.model path_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16
vpath_on path_on 0 1
vstart_strength start_strength 0 pwl(0 1m 1n 0)
vlevel_sump level_sump 0 0
spath_sump check_sump path_sump path_on 0 path_switch
lpath_sump path_sump level_sump 100G
bstart_sump check_sump level_sump i=(v(check_sump) - v(level_sump)) * v(start_strength)
vlevel_sumn level_sumn 0 0
spath_sumn check_sumn path_sumn path_on 0 path_switch
lpath_sumn path_sumn level_sumn 100G
bstart_sumn check_sumn level_sumn i=(v(check_sumn) - v(level_sumn)) * v(start_strength)
vlevel_vcmfb level_vcmfb 0 0
spath_vcmfb xcheck.vcmfb path_vcmfb path_on 0 path_switch
lpath_vcmfb path_vcmfb level_vcmfb 100G
bstart_vcmfb xcheck.vcmfb level_vcmfb i=(v(xcheck.vcmfb) - v(level_vcmfb)) * v(start_strength)
vlevel_xdamping_xcommon_p level_xdamping_xcommon_p 0 0
spath_xdamping_xcommon_p xcheck.xdamping.xcommon_p.gate path_xdamping_xcommon_p path_on 0 path_switch
lpath_xdamping_xcommon_p path_xdamping_xcommon_p level_xdamping_xcommon_p 100G
bstart_xdamping_xcommon_p xcheck.xdamping.xcommon_p.gate level_xdamping_xcommon_p i=(v(xcheck.xdamping.xcommon_p.gate) - v(level_xdamping_xcommon_p)) * v(start_strength)
vlevel_xdamping_xoutput_p level_xdamping_xoutput_p 0 0
spath_xdamping_xoutput_p xcheck.xdamping.xoutput_p.gate path_xdamping_xoutput_p path_on 0 path_switch
lpath_xdamping_xoutput_p path_xdamping_xoutput_p level_xdamping_xoutput_p 100G
bstart_xdamping_xoutput_p xcheck.xdamping.xoutput_p.gate level_xdamping_xoutput_p i=(v(xcheck.xdamping.xoutput_p.gate) - v(level_xdamping_xoutput_p)) * v(start_strength)
vlevel_xdamping_xcommon_n level_xdamping_xcommon_n 0 0
spath_xdamping_xcommon_n xcheck.xdamping.xcommon_n.gate path_xdamping_xcommon_n path_on 0 path_switch
lpath_xdamping_xcommon_n path_xdamping_xcommon_n level_xdamping_xcommon_n 100G
bstart_xdamping_xcommon_n xcheck.xdamping.xcommon_n.gate level_xdamping_xcommon_n i=(v(xcheck.xdamping.xcommon_n.gate) - v(level_xdamping_xcommon_n)) * v(start_strength)
vlevel_xdamping_xoutput_n level_xdamping_xoutput_n 0 0
spath_xdamping_xoutput_n xcheck.xdamping.xoutput_n.gate path_xdamping_xoutput_n path_on 0 path_switch
lpath_xdamping_xoutput_n path_xdamping_xoutput_n level_xdamping_xoutput_n 100G
bstart_xdamping_xoutput_n xcheck.xdamping.xoutput_n.gate level_xdamping_xoutput_n i=(v(xcheck.xdamping.xoutput_n.gate) - v(level_xdamping_xoutput_n)) * v(start_strength)
vlevel_xcmfb_xvcmp level_xcmfb_xvcmp 0 0
spath_xcmfb_xvcmp xcheck.xcmfb.xvcmp.gate path_xcmfb_xvcmp path_on 0 path_switch
lpath_xcmfb_xvcmp path_xcmfb_xvcmp level_xcmfb_xvcmp 100G
bstart_xcmfb_xvcmp xcheck.xcmfb.xvcmp.gate level_xcmfb_xvcmp i=(v(xcheck.xcmfb.xvcmp.gate) - v(level_xcmfb_xvcmp)) * v(start_strength)
vlevel_xcmfb_xvcmn level_xcmfb_xvcmn 0 0
spath_xcmfb_xvcmn xcheck.xcmfb.xvcmn.gate path_xcmfb_xvcmn path_on 0 path_switch
lpath_xcmfb_xvcmn path_xcmfb_xvcmn level_xcmfb_xvcmn 100G
bstart_xcmfb_xvcmn xcheck.xcmfb.xvcmn.gate level_xcmfb_xvcmn i=(v(xcheck.xcmfb.xvcmn.gate) - v(level_xcmfb_xvcmn)) * v(start_strength)
vlevel_xcmfb_xoutp level_xcmfb_xoutp 0 0
spath_xcmfb_xoutp xcheck.xcmfb.xoutp.gate path_xcmfb_xoutp path_on 0 path_switch
lpath_xcmfb_xoutp path_xcmfb_xoutp level_xcmfb_xoutp 100G
bstart_xcmfb_xoutp xcheck.xcmfb.xoutp.gate level_xcmfb_xoutp i=(v(xcheck.xcmfb.xoutp.gate) - v(level_xcmfb_xoutp)) * v(start_strength)
vlevel_xcmfb_xoutn level_xcmfb_xoutn 0 0
spath_xcmfb_xoutn xcheck.xcmfb.xoutn.gate path_xcmfb_xoutn path_on 0 path_switch
lpath_xcmfb_xoutn path_xcmfb_xoutn level_xcmfb_xoutn 100G
bstart_xcmfb_xoutn xcheck.xcmfb.xoutn.gate level_xcmfb_xoutn i=(v(xcheck.xcmfb.xoutn.gate) - v(level_xcmfb_xoutn)) * v(start_strength)

.control
set num_threads=1
set failed = 0

* start in phi1 near the steady state
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"
let vbcm = v(xcheck.vbp)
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
  let {$walk_plot}.walk_dm = v(check_outp) - v(check_outn) - 0
  let {$walk_plot}.walk_cm = (v(check_outp) + v(check_outn))/2 - 0.9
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
    let {$walk_plot}.vcmfb_cm = (v(check_outp) + v(check_outn))/2 - 0.9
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
  echo "noise: the start walk left the output common mode $&walk_cm V off vcm"
  set failed = 1
end
alter vlevel_sump dc = {$walk_plot}.sump_middle
alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_middle

* clocked transient, code 4
alter vpath_on dc = 0
save v(check_sump) v(check_sumn) v(check_outp) v(check_outn) v(xcheck.vcmfb) v(xcheck.xdamping.xcommon_p.gate) v(xcheck.xdamping.xoutput_p.gate) v(xcheck.xdamping.xcommon_n.gate) v(xcheck.xdamping.xoutput_n.gate) v(xcheck.xcmfb.xvcmp.gate) v(xcheck.xcmfb.xvcmn.gate) v(xcheck.xcmfb.xoutp.gate) v(xcheck.xcmfb.xoutn.gate)
tran 0.1n 4069.00n 0 2n

* levels at the end of each phase, preset because a failed measure keeps its old value
let sump_2 = -1000
meas tran sump_2 find v(check_sump) at=3905.24n
if sump_2 < -999
  set failed = 1
end
set sump_2 = "$&sump_2"
let sumn_2 = -1000
meas tran sumn_2 find v(check_sumn) at=3905.24n
if sumn_2 < -999
  set failed = 1
end
set sumn_2 = "$&sumn_2"
let outp_2 = -1000
meas tran outp_2 find v(check_outp) at=3905.24n
if outp_2 < -999
  set failed = 1
end
set outp_2 = "$&outp_2"
let outn_2 = -1000
meas tran outn_2 find v(check_outn) at=3905.24n
if outn_2 < -999
  set failed = 1
end
set outn_2 = "$&outn_2"
let vcmfb_2 = -1000
meas tran vcmfb_2 find v(xcheck.vcmfb) at=3905.24n
if vcmfb_2 < -999
  set failed = 1
end
set vcmfb_2 = "$&vcmfb_2"
let xdamping_xcommon_p_2 = -1000
meas tran xdamping_xcommon_p_2 find v(xcheck.xdamping.xcommon_p.gate) at=3905.24n
if xdamping_xcommon_p_2 < -999
  set failed = 1
end
set xdamping_xcommon_p_2 = "$&xdamping_xcommon_p_2"
let xdamping_xoutput_p_2 = -1000
meas tran xdamping_xoutput_p_2 find v(xcheck.xdamping.xoutput_p.gate) at=3905.24n
if xdamping_xoutput_p_2 < -999
  set failed = 1
end
set xdamping_xoutput_p_2 = "$&xdamping_xoutput_p_2"
let xdamping_xcommon_n_2 = -1000
meas tran xdamping_xcommon_n_2 find v(xcheck.xdamping.xcommon_n.gate) at=3905.24n
if xdamping_xcommon_n_2 < -999
  set failed = 1
end
set xdamping_xcommon_n_2 = "$&xdamping_xcommon_n_2"
let xdamping_xoutput_n_2 = -1000
meas tran xdamping_xoutput_n_2 find v(xcheck.xdamping.xoutput_n.gate) at=3905.24n
if xdamping_xoutput_n_2 < -999
  set failed = 1
end
set xdamping_xoutput_n_2 = "$&xdamping_xoutput_n_2"
let xcmfb_xvcmp_2 = -1000
meas tran xcmfb_xvcmp_2 find v(xcheck.xcmfb.xvcmp.gate) at=3905.24n
if xcmfb_xvcmp_2 < -999
  set failed = 1
end
set xcmfb_xvcmp_2 = "$&xcmfb_xvcmp_2"
let xcmfb_xvcmn_2 = -1000
meas tran xcmfb_xvcmn_2 find v(xcheck.xcmfb.xvcmn.gate) at=3905.24n
if xcmfb_xvcmn_2 < -999
  set failed = 1
end
set xcmfb_xvcmn_2 = "$&xcmfb_xvcmn_2"
let xcmfb_xoutp_2 = -1000
meas tran xcmfb_xoutp_2 find v(xcheck.xcmfb.xoutp.gate) at=3905.24n
if xcmfb_xoutp_2 < -999
  set failed = 1
end
set xcmfb_xoutp_2 = "$&xcmfb_xoutp_2"
let xcmfb_xoutn_2 = -1000
meas tran xcmfb_xoutn_2 find v(xcheck.xcmfb.xoutn.gate) at=3905.24n
if xcmfb_xoutn_2 < -999
  set failed = 1
end
set xcmfb_xoutn_2 = "$&xcmfb_xoutn_2"
let sump_1 = -1000
meas tran sump_1 find v(check_sump) at=4067.00n
if sump_1 < -999
  set failed = 1
end
set sump_1 = "$&sump_1"
let sumn_1 = -1000
meas tran sumn_1 find v(check_sumn) at=4067.00n
if sumn_1 < -999
  set failed = 1
end
set sumn_1 = "$&sumn_1"
let outp_1 = -1000
meas tran outp_1 find v(check_outp) at=4067.00n
if outp_1 < -999
  set failed = 1
end
set outp_1 = "$&outp_1"
let outn_1 = -1000
meas tran outn_1 find v(check_outn) at=4067.00n
if outn_1 < -999
  set failed = 1
end
set outn_1 = "$&outn_1"
let vcmfb_1 = -1000
meas tran vcmfb_1 find v(xcheck.vcmfb) at=4067.00n
if vcmfb_1 < -999
  set failed = 1
end
set vcmfb_1 = "$&vcmfb_1"
let xdamping_xcommon_p_1 = -1000
meas tran xdamping_xcommon_p_1 find v(xcheck.xdamping.xcommon_p.gate) at=4067.00n
if xdamping_xcommon_p_1 < -999
  set failed = 1
end
set xdamping_xcommon_p_1 = "$&xdamping_xcommon_p_1"
let xdamping_xoutput_p_1 = -1000
meas tran xdamping_xoutput_p_1 find v(xcheck.xdamping.xoutput_p.gate) at=4067.00n
if xdamping_xoutput_p_1 < -999
  set failed = 1
end
set xdamping_xoutput_p_1 = "$&xdamping_xoutput_p_1"
let xdamping_xcommon_n_1 = -1000
meas tran xdamping_xcommon_n_1 find v(xcheck.xdamping.xcommon_n.gate) at=4067.00n
if xdamping_xcommon_n_1 < -999
  set failed = 1
end
set xdamping_xcommon_n_1 = "$&xdamping_xcommon_n_1"
let xdamping_xoutput_n_1 = -1000
meas tran xdamping_xoutput_n_1 find v(xcheck.xdamping.xoutput_n.gate) at=4067.00n
if xdamping_xoutput_n_1 < -999
  set failed = 1
end
set xdamping_xoutput_n_1 = "$&xdamping_xoutput_n_1"
let xcmfb_xvcmp_1 = -1000
meas tran xcmfb_xvcmp_1 find v(xcheck.xcmfb.xvcmp.gate) at=4067.00n
if xcmfb_xvcmp_1 < -999
  set failed = 1
end
set xcmfb_xvcmp_1 = "$&xcmfb_xvcmp_1"
let xcmfb_xvcmn_1 = -1000
meas tran xcmfb_xvcmn_1 find v(xcheck.xcmfb.xvcmn.gate) at=4067.00n
if xcmfb_xvcmn_1 < -999
  set failed = 1
end
set xcmfb_xvcmn_1 = "$&xcmfb_xvcmn_1"
let xcmfb_xoutp_1 = -1000
meas tran xcmfb_xoutp_1 find v(xcheck.xcmfb.xoutp.gate) at=4067.00n
if xcmfb_xoutp_1 < -999
  set failed = 1
end
set xcmfb_xoutp_1 = "$&xcmfb_xoutp_1"
let xcmfb_xoutn_1 = -1000
meas tran xcmfb_xoutn_1 find v(xcheck.xcmfb.xoutn.gate) at=4067.00n
if xcmfb_xoutn_1 < -999
  set failed = 1
end
set xcmfb_xoutn_1 = "$&xcmfb_xoutn_1"

* every switch that is on must be bootstrapped, which also catches a renamed instance
if $xdamping_xoutput_p_2 < $vdd_level + 0.3
  echo "noise: xdamping.xoutput_p is not bootstrapped at the end of phi2"
  set failed = 1
end
if $xdamping_xoutput_n_2 < $vdd_level + 0.3
  echo "noise: xdamping.xoutput_n is not bootstrapped at the end of phi2"
  set failed = 1
end
if $xcmfb_xvcmp_2 < $vdd_level + 0.3
  echo "noise: xcmfb.xvcmp is not bootstrapped at the end of phi2"
  set failed = 1
end
if $xcmfb_xvcmn_2 < $vdd_level + 0.3
  echo "noise: xcmfb.xvcmn is not bootstrapped at the end of phi2"
  set failed = 1
end
if $xdamping_xcommon_p_1 < $vdd_level + 0.3
  echo "noise: xdamping.xcommon_p is not bootstrapped at the end of phi1"
  set failed = 1
end
if $xdamping_xcommon_n_1 < $vdd_level + 0.3
  echo "noise: xdamping.xcommon_n is not bootstrapped at the end of phi1"
  set failed = 1
end
if $xcmfb_xoutp_1 < $vdd_level + 0.3
  echo "noise: xcmfb.xoutp is not bootstrapped at the end of phi1"
  set failed = 1
end
if $xcmfb_xoutn_1 < $vdd_level + 0.3
  echo "noise: xcmfb.xoutn is not bootstrapped at the end of phi1"
  set failed = 1
end

alter vpath_on dc = 1
alter @vstart_strength[pwl] = [ 0 0 1n 0 ]
delete all
save all
set worst_inband = 0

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
* are walked until the outputs match the transient, because the outputs move by thousands of times
* any error left on vcmfb.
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
  let {$walk_plot}.walk_dm = v(check_outp) - v(check_outn) - $target_dm
  let {$walk_plot}.walk_cm = (v(check_outp) + v(check_outn))/2 - $target_cm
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
      let {$walk_plot}.sump_dm = v(check_outp) - v(check_outn) - $target_dm
      let {$walk_plot}.sump_cm = (v(check_outp) + v(check_outn))/2 - $target_cm
      destroy $curplot
      alter vlevel_sump dc = {$walk_plot}.sump_middle
      alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_nudge
      op
      let {$walk_plot}.vcmfb_dm = v(check_outp) - v(check_outn) - $target_dm
      let {$walk_plot}.vcmfb_cm = (v(check_outp) + v(check_outn))/2 - $target_cm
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
op

* operating point checks
let walk_dm = v(check_outp) - v(check_outn) - $target_dm
set walk_dm = "$&walk_dm"
let walk_cm = (v(check_outp) + v(check_outn))/2 - $target_cm
set walk_cm = "$&walk_cm"
if abs($walk_dm) > 1u or abs($walk_cm) > 1u
  echo "noise: the walk in phi2 left the outputs $walk_dm V and $walk_cm V off the transient"
  set failed = 1
end
let outcm = (v(check_outp) + v(check_outn))/2
set outcm = "$&outcm"
let sumcm = (v(check_sump) + v(check_sumn))/2
set sumcm = "$&sumcm"
let sumcm_tran = ($sump_2 + $sumn_2)/2
set sumcm_tran = "$&sumcm_tran"
if abs($outcm - 0.9) > 10m
  echo "noise: output common mode in phi2 is $outcm V, not 0.9 V +/- 10 mV"
  set failed = 1
end
if abs($sumcm - $sumcm_tran) > 10m
  echo "noise: summing common mode in phi2 is $sumcm V against $sumcm_tran V in the transient"
  set failed = 1
end
echo "noise: phi2 output cm $outcm V, summing cm $sumcm V"
let margin = abs(@m.xcheck.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xtail in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xinp in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xinn in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xshift1_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xshift1_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xshift1_3 in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xshift2_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xshift2_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xshift2_3 in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xshift3_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xshift3_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xshift3_3 in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xloadp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xloadp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xloadp in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xloadn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xloadn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xloadn in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xdrivep in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xdriven.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xdriven.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xdriven in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xcasp in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xcasn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xcasn in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xsourcep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xsourcep.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xsourcep in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xsourcen.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xsourcen.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xsourcen in phi2 has $margin V above saturation, less than 50 mV"
  set failed = 1
end

* in-band output noise, then the whole band above it for the sampled thermal part
noise v(check_outp, check_outn) vnoise_in dec 20 20 20k
let flicker = -1
let flicker = onoise_total
set flicker_2 = "$&flicker"
set totals = "$curplot"
setplot previous
set spectrum_2 = "$curplot"
setplot $totals
noise v(check_outp, check_outn) vnoise_in dec 20 20k 10g 100000
let wide = -1
let wide = onoise_total
set wide_2 = "$&wide"
* The poly resistors must make noise, which a broken resistor model would hide.
let resistor = -1
let resistor = onoise_total_r.xcheck.xota.xnullp.rbody
set resistor_2 = "$&resistor"
if $resistor_2 <= 0 or $flicker_2 <= 0 or $wide_2 <= 0
  echo "noise: a noise integral in phi2 is missing or zero"
  set failed = 1
end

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
* are walked until the outputs match the transient, because the outputs move by thousands of times
* any error left on vcmfb.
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
  let {$walk_plot}.walk_dm = v(check_outp) - v(check_outn) - $target_dm
  let {$walk_plot}.walk_cm = (v(check_outp) + v(check_outn))/2 - $target_cm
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
      let {$walk_plot}.sump_dm = v(check_outp) - v(check_outn) - $target_dm
      let {$walk_plot}.sump_cm = (v(check_outp) + v(check_outn))/2 - $target_cm
      destroy $curplot
      alter vlevel_sump dc = {$walk_plot}.sump_middle
      alter vlevel_vcmfb dc = {$walk_plot}.vcmfb_nudge
      op
      let {$walk_plot}.vcmfb_dm = v(check_outp) - v(check_outn) - $target_dm
      let {$walk_plot}.vcmfb_cm = (v(check_outp) + v(check_outn))/2 - $target_cm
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
op

* operating point checks
let walk_dm = v(check_outp) - v(check_outn) - $target_dm
set walk_dm = "$&walk_dm"
let walk_cm = (v(check_outp) + v(check_outn))/2 - $target_cm
set walk_cm = "$&walk_cm"
if abs($walk_dm) > 1u or abs($walk_cm) > 1u
  echo "noise: the walk in phi1 left the outputs $walk_dm V and $walk_cm V off the transient"
  set failed = 1
end
let outcm = (v(check_outp) + v(check_outn))/2
set outcm = "$&outcm"
let sumcm = (v(check_sump) + v(check_sumn))/2
set sumcm = "$&sumcm"
let sumcm_tran = ($sump_1 + $sumn_1)/2
set sumcm_tran = "$&sumcm_tran"
if abs($outcm - 0.9) > 10m
  echo "noise: output common mode in phi1 is $outcm V, not 0.9 V +/- 10 mV"
  set failed = 1
end
if abs($sumcm - $sumcm_tran) > 10m
  echo "noise: summing common mode in phi1 is $sumcm V against $sumcm_tran V in the transient"
  set failed = 1
end
echo "noise: phi1 output cm $outcm V, summing cm $sumcm V"
let margin = abs(@m.xcheck.xota.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xtail in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xinp in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xinn in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xshift1_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xshift1_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xshift1_3 in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xshift2_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xshift2_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xshift2_3 in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xshift3_3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xshift3_3.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xshift3_3 in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xloadp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xloadp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xloadp in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xloadn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xloadn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xloadn in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xdrivep.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xdrivep in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xdriven.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xdriven.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xdriven in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xcasp in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xcasn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcheck.xota.xcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xcasn in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xsourcep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xsourcep.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xsourcep in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end
let margin = abs(@m.xcheck.xota.xsourcen.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xota.xsourcen.msky130_fd_pr__pfet_01v8[vdsat])
set margin = "$&margin"
if $margin < 50m
  echo "noise: xsourcen in phi1 has $margin V above saturation, less than 50 mV"
  set failed = 1
end

* in-band output noise, then the whole band above it for the sampled thermal part
noise v(check_outp, check_outn) vnoise_in dec 20 20 20k
let flicker = -1
let flicker = onoise_total
set flicker_1 = "$&flicker"
set totals = "$curplot"
setplot previous
set spectrum_1 = "$curplot"
setplot $totals
noise v(check_outp, check_outn) vnoise_in dec 20 20k 10g 100000
let wide = -1
let wide = onoise_total
set wide_1 = "$&wide"
* The poly resistors must make noise, which a broken resistor model would hide.
let resistor = -1
let resistor = onoise_total_r.xcheck.xota.xnullp.rbody
set resistor_1 = "$&resistor"
if $resistor_1 <= 0 or $flicker_1 <= 0 or $wide_1 <= 0
  echo "noise: a noise integral in phi1 is missing or zero"
  set failed = 1
end

* report
* Each phase's whole-band output variance is spread over the Nyquist band when it is sampled, so
* 1/OSR of it falls in band. The 20 Hz to 20 kHz integral carries the 1/f part.
if $failed
  echo "noise: a check failed, no figure printed"
else
  let thermal_uv_2 = sqrt($wide_2^2 / 76.8) * 1e6
  let flicker_uv_2 = $flicker_2 * 1e6
  let thermal_uv_1 = sqrt($wide_1^2 / 76.8) * 1e6
  let flicker_uv_1 = $flicker_1 * 1e6
  echo "noise: resistor xnullp gives $resistor_2 V rms over the whole band in phi2"
  echo "thermal_uv_phi2 = $&thermal_uv_2"
  echo "flicker_uv_phi2 = $&flicker_uv_2"
  echo "thermal_uv_phi1 = $&thermal_uv_1"
  echo "flicker_uv_phi1 = $&flicker_uv_1"
end

* write the in-band output noise spectra for the datasheet
* Each noise run leaves its totals plot current, and its spectrum is the plot before. The
* whole-band runs keep one point of spectrum, because they print summaries.
set wr_singlescale
set wr_vecnames
wrdata noise_phi2.dat {$spectrum_2}.onoise_spectrum
wrdata noise_phi1.dat {$spectrum_1}.onoise_spectrum
.endc

.end
