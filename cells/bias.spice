* Constant-gm bias with drift cancellation

.subckt bias vbp vbnc vdd vss

* beta multiplier
* Both halves are lvt so that the loop reaches full current with vdd at 1.5 V at ss_cold.
xmirror core vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 mirror, long for output resistance
xmirror_diode vgate vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 mirror, long for output resistance
xunit core core vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion at about 4 uA
xwide wide_drain core degen vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 4x the unit device
xwide_cascode vgate vbnc wide_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ holds xwide's drain near 0.3 V, so the loop ignores vdd
xdegen degen vss vss sky130_fd_pr__res_high_po w=0.35 l=13.2 $ sets the core current, about 2.8 uA at ss_cold

* threshold-referenced current
* The core current rises with temperature, and a gate-source voltage over a resistor falls with it.
* The sense device runs in weak inversion, where its gate-source voltage falls fastest, and the
* follower puts that voltage across xctat_res.
xctat_feed ctat_drive vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the core current
xctat_sense ctat_drive ctat_gate vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ weak inversion, for the steepest fall with temperature
xctat_follow ctat_mirror ctat_drive ctat_gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, keeps ctat_drive under vdd at 1.5 V
xctat_res ctat_gate vss vss sky130_fd_pr__res_high_po w=0.35 l=300
xctat_mirror ctat_mirror ctat_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long, for output resistance against vdd
xctat_copy ctat_sink ctat_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long, for output resistance against vdd
xctat_sink ctat_sink ctat_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long, for output resistance against vdd
xctat_add add_drain ctat_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=42.5 l=8 nf=4 ad=6.16 as=9.24 pd=43.66 ps=65.49 $ 2.1x, about seven tenths of the OTA reference

* current-source gate for the OTA
* A copy of the core current is added to the threshold-referenced current. The sum rises by about 5 %
* from ss_cold to tt and 8 % from tt to ff_hot, and the OTA's second stage spreads it further, because
* its shift current and the drop on its source resistors track vbp differently.
* A larger threshold-referenced share narrows the spread at the sign-off corners, where the resistors
* are high at ss_cold and low at ff_hot, but with typical resistors it lifts the OTA current at ss_cold
* to more than 15 % over typical.
xcopy copy_drain core vss vss sky130_fd_pr__nfet_01v8_lvt w=7.6 l=2 ad=2.2 as=2.2 pd=15.78 ps=15.78 $ about a third of the core current
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same density as the OTA current sources, about 4.6 uA

* sink cascodes
* vbp is only 0.25 V at vdd = 1.5 V at ss_cold, so the cascodes hold both sinks near 0.15 V.
* Left on vbp, the sinks' drains followed vdd and the current rose 3.4 % from 1.5 to 1.62 V.
xadd_cascode vbp cascode_gate add_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion, saturated with 0.1 V across it at vdd = 1.5 V
xcopy_shield vbp cascode_gate copy_drain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, saturated with 0.1 V across it at vdd = 1.5 V
xcascode_feed cascode_gate vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the core current
xcascode_reference cascode_gate cascode_gate cascode_low vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as the sink cascodes
xcascode_res cascode_low vss vss sky130_fd_pr__res_high_po w=0.35 l=78 $ about 0.13 V at half the core current

* cascode gate, one drop above the cascode gate-source voltage
xcopy_cascode vbnc vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core current
xcascode_diode vbnc vbnc drop vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same density and body bias as the OTA cascodes
xdrop drop vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* start-up
* The weak pull-up holds kick high until the core conducts, and kick then pulls the mirror gate down.
* The threshold-referenced branch has no zero-current state of its own once the core runs.
xpullup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ well under 1 uA
xsense kick core vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ overpowers the pull-up once the core runs
xkick vgate kick vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized to start, not to bias

.ends bias
