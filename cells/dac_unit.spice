* DAC unit element
.subckt dac_unit refp_p_b refn_p refp_n_b refn_n p1 p2 vrefp vrefn sump sumn vdd vss

* P side
xcap_p top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cu, 0.500 pF at nominal
xrefp_p bot_p refp_p_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kOhm at ss_cold, phi1 only
xrefn_p bot_p refn_p vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.66 kOhm at ss_cold, in the phi2 path
xreset_p top_p p1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 kOhm at ss_cold, phi1 only
xtransfer_p top_p p2 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.66 kOhm at 0.3 V, ss_cold

* N side
xcap_n top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cu, 0.500 pF at nominal
xrefp_n bot_n refp_n_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.9 kOhm at ss_cold, phi1 only
xrefn_n bot_n refn_n vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.66 kOhm at ss_cold, in the phi2 path
xreset_n top_n p1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.3 kOhm at ss_cold, phi1 only
xtransfer_n top_n p2 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.66 kOhm at 0.3 V, ss_cold

.ends dac_unit
