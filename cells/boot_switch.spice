* Bootstrapped NMOS switch

.subckt boot_switch in out on onb vdd vss

* main switch
xmain in gate out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron near 300 Ohm at 1.3 V, ss_cold

* boot capacitor, precharged to vdd while off
xboot top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 10x the gate it drives
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the boot capacitor in one off phase
xground bottom onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to vss while off

* lift the bottom plate to the input while on
xlift in gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the boot charge in under 1 ns

* connect the boot capacitor across gate and input
xpass top control gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate pull-up
xhold top gate control top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to xkick at the on edge
xkick control on bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the pull-up
xtrack control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the pull-up gate at the input

* discharge the gate while off
* The cascode gate sits at vdd so that neither device sees the lifted gate voltage across its oxide.
xcascode gate vdd drop vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limits its source to vdd less a threshold
xdischarge drop onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the switch off in about 1 ns

.ends boot_switch
