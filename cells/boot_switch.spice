* Bootstrapped NMOS switch

.subckt boot_switch in out on onb vdd vss size=1
* Every width and the boot capacitor's area scale with size, so one wide switch
* stands for several unit switches in parallel.

* main switch
xmain in gate out vss sky130_fd_pr__nfet_01v8 w={4*size} l=0.15 ad={1.16*size} as={1.16*size} pd={8.58*size} ps={8.58*size} $ Ron near 300 Ohm at 1.3 V, ss_cold

* boot capacitor, precharged to vdd while off
xboot top bottom sky130_fd_pr__cap_mim_m3_1 w={8*sqrt(size)} l={8*sqrt(size)} $ about 10x the gate it drives
xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w={1*size} l=0.15 ad={0.29*size} as={0.29*size} pd={2.58*size} ps={2.58*size} $ refills the boot capacitor in one off phase

* ground the bottom plate while off
* The ground device has its own gate, from an inverter of on that rises fast and falls slowly, so
* the bottom plate stays at vss until the lift device takes it over at the on edge. Left floating
* there, the plate was pulled 0.3 V below vss at ss_cold by the charge of the pull-up gate and of
* the boot capacitor, which put 1.92 V across the kick device's oxide at vdd = 1.62 V.
xground bottom ground_gate vss vss sky130_fd_pr__nfet_01v8 w={3*size} l=0.15 ad={0.87*size} as={0.87*size} pd={6.58*size} ps={6.58*size} $ wide, holds the plate against the gate discharge
xground_up ground_gate on vdd vdd sky130_fd_pr__pfet_01v8 w={2*size} l=0.15 ad={0.58*size} as={0.58*size} pd={4.58*size} ps={4.58*size} $ fast rise at the off edge
xground_down ground_gate on vss vss sky130_fd_pr__nfet_01v8 w={0.42*size} l=0.6 ad={0.12*size} as={0.12*size} pd={1.42*size} ps={1.42*size} $ slow fall at the on edge

* lift the bottom plate to the input while on
xlift in gate bottom vss sky130_fd_pr__nfet_01v8 w={2*size} l=0.15 ad={0.58*size} as={0.58*size} pd={4.58*size} ps={4.58*size} $ carries the boot charge in under 1 ns

* connect the boot capacitor across gate and input
xpass top control gate top sky130_fd_pr__pfet_01v8 w={2*size} l=0.15 ad={0.58*size} as={0.58*size} pd={4.58*size} ps={4.58*size} $ gate pull-up
xhold top gate control top sky130_fd_pr__pfet_01v8 w={0.42*size} l=0.15 ad={0.12*size} as={0.12*size} pd={1.42*size} ps={1.42*size} $ weak, loses to xkick at the on edge
xkick control on bottom vss sky130_fd_pr__nfet_01v8 w={1*size} l=0.15 ad={0.29*size} as={0.29*size} pd={2.58*size} ps={2.58*size} $ starts the pull-up
xtrack control gate bottom vss sky130_fd_pr__nfet_01v8 w={0.42*size} l=0.15 ad={0.12*size} as={0.12*size} pd={1.42*size} ps={1.42*size} $ keeps the pull-up gate at the input

* discharge the gate while off
* The cascode gate sits at vdd so that neither device sees the lifted gate voltage across its oxide.
xcascode gate vdd drop vss sky130_fd_pr__nfet_01v8 w={2*size} l=0.15 ad={0.58*size} as={0.58*size} pd={4.58*size} ps={4.58*size} $ limits its source to vdd less a threshold, wide to load drop
xdischarge drop onb vss vss sky130_fd_pr__nfet_01v8 w={1*size} l=0.15 ad={0.29*size} as={0.29*size} pd={2.58*size} ps={2.58*size} $ turns the switch off in about 1 ns

.ends boot_switch
