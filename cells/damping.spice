* Damping capacitor CD
.subckt damping sump sumn outp outn vrefn vcm p1 p1d p1db p2 p2d p2db vdd vss

* P side capacitors, eight units
xcap_p0 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_p1 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_p2 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_p3 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_p4 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_p5 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_p6 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_p7 top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* P side summing switches
xreset_p top_p p1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight unit reset switches
xtransfer_p top_p p2 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight unit transfer switches, 82 Ohm at ss_cold

* P side output switches, one pair per unit
xcommon_p0 vcm bot_p p1d p1db vdd vss boot_switch
xcommon_p1 vcm bot_p p1d p1db vdd vss boot_switch
xcommon_p2 vcm bot_p p1d p1db vdd vss boot_switch
xcommon_p3 vcm bot_p p1d p1db vdd vss boot_switch
xcommon_p4 vcm bot_p p1d p1db vdd vss boot_switch
xcommon_p5 vcm bot_p p1d p1db vdd vss boot_switch
xcommon_p6 vcm bot_p p1d p1db vdd vss boot_switch
xcommon_p7 vcm bot_p p1d p1db vdd vss boot_switch
xoutput_p0 outp bot_p p2d p2db vdd vss boot_switch
xoutput_p1 outp bot_p p2d p2db vdd vss boot_switch
xoutput_p2 outp bot_p p2d p2db vdd vss boot_switch
xoutput_p3 outp bot_p p2d p2db vdd vss boot_switch
xoutput_p4 outp bot_p p2d p2db vdd vss boot_switch
xoutput_p5 outp bot_p p2d p2db vdd vss boot_switch
xoutput_p6 outp bot_p p2d p2db vdd vss boot_switch
xoutput_p7 outp bot_p p2d p2db vdd vss boot_switch

* N side capacitors, eight units
xcap_n0 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_n1 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_n2 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_n3 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_n4 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_n5 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_n6 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcap_n7 top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* N side summing switches
xreset_n top_n p1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight unit reset switches
xtransfer_n top_n p2 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight unit transfer switches, 82 Ohm at ss_cold

* N side output switches, one pair per unit
xcommon_n0 vcm bot_n p1d p1db vdd vss boot_switch
xcommon_n1 vcm bot_n p1d p1db vdd vss boot_switch
xcommon_n2 vcm bot_n p1d p1db vdd vss boot_switch
xcommon_n3 vcm bot_n p1d p1db vdd vss boot_switch
xcommon_n4 vcm bot_n p1d p1db vdd vss boot_switch
xcommon_n5 vcm bot_n p1d p1db vdd vss boot_switch
xcommon_n6 vcm bot_n p1d p1db vdd vss boot_switch
xcommon_n7 vcm bot_n p1d p1db vdd vss boot_switch
xoutput_n0 outn bot_n p2d p2db vdd vss boot_switch
xoutput_n1 outn bot_n p2d p2db vdd vss boot_switch
xoutput_n2 outn bot_n p2d p2db vdd vss boot_switch
xoutput_n3 outn bot_n p2d p2db vdd vss boot_switch
xoutput_n4 outn bot_n p2d p2db vdd vss boot_switch
xoutput_n5 outn bot_n p2d p2db vdd vss boot_switch
xoutput_n6 outn bot_n p2d p2db vdd vss boot_switch
xoutput_n7 outn bot_n p2d p2db vdd vss boot_switch

* Estimated wire loads
* Eight metal3 bottom plates over field plus routing, on the output side.
cbot_p bot_p vss 120f
cbot_n bot_n vss 120f
* Eight top plates and the strap to the summing bus.
ctop_p top_p vss 40f
ctop_n top_n vss 40f
.ends damping
