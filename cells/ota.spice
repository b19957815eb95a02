* Two-stage fully differential OTA

.subckt ota inp inn outp outn vcmfb vbp vbnc vdd vss

* tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=1 nf=6 ad=20.88 as=27.84 pd=145.74 ps=194.32 $ 29x the bias diode, about 110 uA for slew into the larger Miller capacitors

* input pair
* The wells go to vdd, not to the tail, because the raised threshold leaves room for the tail.
xinp drivep_top inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 $ near weak inversion for gm per current, 400 um2 for 1/f noise
xinn driven_top inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 $ near weak inversion for gm per current, 400 um2 for 1/f noise

* first-stage loads, degenerated
* About 0.18 V across each source resistor cuts the load's share of the stage-one noise to its
* thermal noise, about 1/R, and suppresses the load transistor's 1/f noise by (1 + gm R) squared.
xloadp drivep_top cmsense loadp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ same density as the drivers
xloadn driven_top cmsense loadn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ same density as the drivers
xdegenp loadp vss vss sky130_fd_pr__res_high_po w=1 l=9 $ nine squares, about 0.18 V at the load current
xdegenn loadn vss vss sky130_fd_pr__res_high_po w=1 l=9 $ nine squares, about 0.18 V at the load current

* stage-one common mode
* The load gates sit at the midpoint of two 2.1 MOhm resistors, so the loads act as a diode for the
* common mode and as current sources for the difference. The shift source lifts the midpoint above the
* stage-one outputs by about the drop on the source resistors less the loads' body effect, so the
* drivers see the loads' gate-source voltage and mirror them. Only the common mode sees its noise.
xsensep drivep_top cmsense vss sky130_fd_pr__res_high_po w=0.35 l=2100 $ sets the shift with the shift current
xsensen driven_top cmsense vss sky130_fd_pr__res_high_po w=0.35 l=2100 $ sets the shift with the shift current
xbypassp cmsense drivep_top sky130_fd_pr__cap_mim_m3_1 w=10.98 l=10.98
xbypassn cmsense driven_top sky130_fd_pr__cap_mim_m3_1 w=10.98 l=10.98

* shift current source
* The output common mode moves by about 2.5 mV for each 1 % of shift current, so the source is nine
* units in three strings of three. It keeps the single unit's width, length and corner behaviour with
* nine times its area, which takes a third off its mismatch.
xshift1_1 shift_1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, about 0.05 uA a string
xshift1_2 shift_1_2 vbp shift_1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xshift1_3 cmsense vbp shift_1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xshift2_1 shift_2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xshift2_2 shift_2_2 vbp shift_2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xshift2_3 cmsense vbp shift_2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xshift3_1 shift_3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xshift3_2 shift_3_2 vbp shift_3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xshift3_3 cmsense vbp shift_3_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* second stage
xdrivep outp_low drivep_top vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ about 120 uA
xdriven outn_low driven_top vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ about 120 uA
xcasp outp vbnc outp_low vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ gain at 0.55 V output
xcasn outn vbnc outn_low vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ gain at 0.55 V output
xsourcep outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 $ 30x the bias diode, saturated to 1.3 V at ss_cold
xsourcen outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 $ 30x the bias diode, saturated to 1.3 V at ss_cold

* Miller compensation with nulling resistor
* The resistor is kept short, because its noise reaches the output almost unshaped above the
* loop's crossover.
xnullp drivep_top millerp vss sky130_fd_pr__res_high_po w=1 l=3
xnulln driven_top millern vss sky130_fd_pr__res_high_po w=1 l=3
xmillerp millerp outp sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xmillern millern outn sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* differential load
* Above the loop's crossover the second stage's own noise is limited only by the output capacitance,
* which in phi1 is light. This capacitor adds to it for the difference alone.
xdiffload outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF across the outputs

.ends ota
