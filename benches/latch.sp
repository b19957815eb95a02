Ardivo element-driver latches written by kit flip-flops

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/phase_gen.spice
.include cells/element_driver.spice
.include cells/dac_array.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ramp=1u period=325.5208n

* supply and references
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.2
vrefp_src vrefp_drive 0 pwl(0 0 {ramp} 1.3)
vrefn_src vrefn_drive 0 pwl(0 0 {ramp} 0.5)
rvrefp vrefp_drive vrefp 10
rvrefn vrefn_drive vrefn 10
cvrefp vrefp 0 10n
cvrefn vrefn 0 10n

* clock, low in the sample phase for the first half period, through two kit inverters
vclk clk_drive 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_drive clk_source 50
xclk_a clk_source 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
xclk_b clk_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* pattern 0 1 1 0 1 0 1 1, taken by the fifth to twelfth rising edges
vpattern pattern_drive 0 pwl(0 0 {ramp} {vdd}
+ {4*period} {vdd} {4*period+1n} 0
+ {5*period} 0 {5*period+1n} {vdd}
+ {7*period} {vdd} {7*period+1n} 0
+ {8*period} 0 {8*period+1n} {vdd}
+ {9*period} {vdd} {9*period+1n} 0
+ {10*period} 0 {10*period+1n} {vdd})
rpattern pattern_drive pattern 1k

* output flip-flops of the kit-cell encoder, with no buffer to the drivers
xflop0 clk pattern vdd 0 0 vdd vdd d0 sky130_fd_sc_hd__dfstp_1
xflop1 clk pattern vdd 0 0 vdd vdd d1 sky130_fd_sc_hd__dfstp_1
xflop2 clk pattern vdd 0 0 vdd vdd d2 sky130_fd_sc_hd__dfstp_1
xflop3 clk pattern vdd 0 0 vdd vdd d3 sky130_fd_sc_hd__dfstp_1
xflop4 clk pattern vdd 0 0 vdd vdd d4 sky130_fd_sc_hd__dfrtp_1
xflop5 clk pattern vdd 0 0 vdd vdd d5 sky130_fd_sc_hd__dfrtp_1
xflop6 clk pattern vdd 0 0 vdd vdd d6 sky130_fd_sc_hd__dfrtp_1
xflop7 clk pattern vdd 0 0 vdd vdd d7 sky130_fd_sc_hd__dfrtp_1

* phases, drivers and the array they switch
xphase clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 phase_gen
xdriver0 d0 p1d p2 p2b p2d refp_p_b0 refn_p0 refp_n_b0 refn_n0 vdd 0 element_driver
xdriver1 d1 p1d p2 p2b p2d refp_p_b1 refn_p1 refp_n_b1 refn_n1 vdd 0 element_driver
xdriver2 d2 p1d p2 p2b p2d refp_p_b2 refn_p2 refp_n_b2 refn_n2 vdd 0 element_driver
xdriver3 d3 p1d p2 p2b p2d refp_p_b3 refn_p3 refp_n_b3 refn_n3 vdd 0 element_driver
xdriver4 d4 p1d p2 p2b p2d refp_p_b4 refn_p4 refp_n_b4 refn_n4 vdd 0 element_driver
xdriver5 d5 p1d p2 p2b p2d refp_p_b5 refn_p5 refp_n_b5 refn_n5 vdd 0 element_driver
xdriver6 d6 p1d p2 p2b p2d refp_p_b6 refn_p6 refp_n_b6 refn_n6 vdd 0 element_driver
xdriver7 d7 p1d p2 p2b p2d refp_p_b7 refn_p7 refp_n_b7 refn_n7 vdd 0 element_driver

* The summing nodes are held at VREFN, within 0.2 V of where the integrator holds them.
xarray refp_p_b0 refn_p0 refp_n_b0 refn_n0 refp_p_b1 refn_p1 refp_n_b1 refn_n1
+ refp_p_b2 refn_p2 refp_n_b2 refn_n2 refp_p_b3 refn_p3 refp_n_b3 refn_n3
+ refp_p_b4 refn_p4 refp_n_b4 refn_n4 refp_p_b5 refn_p5 refp_n_b5 refn_n5
+ refp_p_b6 refn_p6 refp_n_b6 refn_n6 refp_p_b7 refn_p7 refp_n_b7 refn_n7
+ p1 p2 vrefp vrefn vrefn vrefn vdd 0 dac_array

* Phase lines carry the phase generator bench's whole estimated loads, which
* already count the drivers and the array, so their edges are a little slow.
.include benches/fixture/phase_loads.spice

.options klu

.control
set num_threads=1
save v(vdd) v(pattern) v(xdriver0.q) v(xdriver1.q) v(xdriver2.q) v(xdriver3.q) v(xdriver4.q) v(xdriver5.q) v(xdriver6.q) v(xdriver7.q)
tran 0.5n 4069n 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata latch.dat v(vdd) v(pattern) v(xdriver0.q) v(xdriver1.q) v(xdriver2.q) v(xdriver3.q) v(xdriver4.q) v(xdriver5.q) v(xdriver6.q) v(xdriver7.q)
.endc
.end
