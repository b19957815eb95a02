* Constant-gm bias

.subckt bias vbp vbnc vdd vss

* beta multiplier
* Both halves are lvt so that the loop reaches full current with vdd at 1.5 V at ss_cold.
xmirror core vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 mirror, long for output resistance
xmirror_diode vgate vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 mirror, long for output resistance
xunit core core vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion at about 4 uA
xwide vgate core degen vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 4x the unit device
xdegen degen vss vss sky130_fd_pr__res_high_po w=0.35 l=15

* current-source gate for the OTA
xcopy vbp core vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ twice the core current, about 8 uA
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as the OTA current sources

* cascode gate, one drop above the cascode gate-source voltage
xcopy_cascode vbnc vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core current
xcascode_diode vbnc vbnc drop vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same density and body bias as the OTA cascodes
xdrop drop vss vss sky130_fd_pr__res_high_po w=0.35 l=33

* start-up
* The weak pull-up holds kick high until the core conducts, and kick then pulls the mirror gate down.
xpullup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ well under 1 uA
xsense kick core vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ overpowers the pull-up once the core runs
xkick vgate kick vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized to start, not to bias

.ends bias
