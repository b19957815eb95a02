* Two-stage fully differential OTA

.subckt ota inp inn outp outn vcmfb vbp vbnc vdd vss

* tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32 $ 18x the bias diode, about 72 uA

* input pair
* The wells go to vdd, not to the tail, because the raised threshold leaves room for the first-stage cascodes.
xinp drivep_top inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 200 um2 for 1/f noise
xinn driven_top inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 200 um2 for 1/f noise

* first-stage loads, cascoded
xcascp drivep_top vbnc loadp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lifts the stage-one output resistance
xcascn driven_top vbnc loadn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lifts the stage-one output resistance
xloadp loadp cmsense vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ same density as the drivers, 0.3 of their width
xloadn loadn cmsense vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ same density as the drivers, 0.3 of their width

* stage-one common mode
* The load gates sit at the midpoint of two 2 MOhm resistors, so the loads act as a diode for the
* common mode and as current sources for the difference. The drivers then mirror the loads.
* The capacitors carry fast common-mode steps, which the resistors alone pass too slowly.
xsensep drivep_top cmsense vss sky130_fd_pr__res_high_po w=0.35 l=2000
xsensen driven_top cmsense vss sky130_fd_pr__res_high_po w=0.35 l=2000
xbypassp cmsense drivep_top sky130_fd_pr__cap_mim_m3_1 w=10.98 l=10.98
xbypassn cmsense driven_top sky130_fd_pr__cap_mim_m3_1 w=10.98 l=10.98

* second stage
xdrivep outp_low drivep_top vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 10/3 of the load, about 120 uA
xdriven outn_low driven_top vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 10/3 of the load, about 120 uA
xcasp outp vbnc outp_low vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ gain at 0.55 V output
xcasn outn vbnc outn_low vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ gain at 0.55 V output
xsourcep outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 $ 30x the bias diode, saturated to 1.3 V at ss_cold
xsourcen outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 $ 30x the bias diode, saturated to 1.3 V at ss_cold

* Miller compensation with nulling resistor
xnullp drivep_top millerp vss sky130_fd_pr__res_high_po w=1 l=6
xnulln driven_top millern vss sky130_fd_pr__res_high_po w=1 l=6
xmillerp millerp outp sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xmillern millern outn sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends ota
