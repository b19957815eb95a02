* Damping capacitor CD
.subckt damping sump sumn outp outn vrefn vcm p1 p1d p1db p2 p2d p2db vdd vss

* P side capacitors, eight units
xcap_p0 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_p1 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_p2 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_p3 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_p4 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_p5 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_p6 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_p7 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array

* P side summing switches
xreset_p top_p p1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight unit reset switches, 165 Ohm at ss_cold
xtransfer_p top_p p2 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight unit transfer switches, 82 Ohm at ss_cold

* P side output switches
* Each switch is eight units wide, so the output-side resistance of CD stays near 40 Ohm
* at ss_cold and its RC pole far above the integrator loop crossover.
xcommon_p vcm bot_p p1d p1db vdd vss boot_switch size=8 $ eight unit switches wide, about 40 Ohm at ss_cold
xoutput_p outp bot_p p2d p2db vdd vss boot_switch size=8 $ eight unit switches wide, about 40 Ohm at ss_cold

* N side capacitors, eight units
xcap_n0 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_n1 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_n2 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_n3 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_n4 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_n5 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_n6 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array
xcap_n7 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ same unit as the array

* N side summing switches
xreset_n top_n p1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight unit reset switches, 165 Ohm at ss_cold
xtransfer_n top_n p2 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight unit transfer switches, 82 Ohm at ss_cold

* N side output switches
xcommon_n vcm bot_n p1d p1db vdd vss boot_switch size=8 $ eight unit switches wide, about 40 Ohm at ss_cold
xoutput_n outn bot_n p2d p2db vdd vss boot_switch size=8 $ eight unit switches wide, about 40 Ohm at ss_cold

* Estimated wire loads
* Eight metal3 bottom plates over field plus routing, on the output side.
cbot_p bot_p vss 120f
cbot_n bot_n vss 120f
* Eight top plates and the strap to the summing bus.
ctop_p top_p vss 40f
ctop_n top_n vss 40f
.ends damping
