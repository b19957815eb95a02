* Two-phase clock generator
.subckt phase_gen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* Buffer the clock
xclk_in_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum load on the clock pin
xclk_in_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on the clock pin
xclk_buf_n clk_t clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xclk_buf_p clk_t clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic

* Delay p2d before it releases phase 1
* The p2d to p1 gap is set here in the feedback path and the p1d to p2 gap after the phase 2
* NOR, so neither delay moves p2 relative to clk falling or shortens the p2d to p2 fall window.
xhold1_1_n p2d_late1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the p2d to p1 gap
xhold1_1_p p2d_late1 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets the p2d to p1 gap
xhold1_2_n p2d_late2 p2d_late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the p2d to p1 gap
xhold1_2_p p2d_late2 p2d_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets the p2d to p1 gap
xhold1_3_n p2d_late3 p2d_late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the p2d to p1 gap
xhold1_3_p p2d_late3 p2d_late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets the p2d to p1 gap
xhold1_4_n p2d_late4 p2d_late3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the p2d to p1 gap
xhold1_4_p p2d_late4 p2d_late3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets the p2d to p1 gap

* Start phase 1
xgate1_na start1 clk_t vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series PMOS at twice the inverter width
xgate1_nb start1 p2d_late4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series PMOS at twice the inverter width
xgate1_pa gate1_y clk_t vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS at twice the inverter width
xgate1_pb start1 p2d_late4 gate1_y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS at twice the inverter width
xpre1_a_n start1_b start1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tapered predriver
xpre1_a_p start1_b start1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tapered predriver
xpre1_b_n start1_t start1_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tapered predriver
xpre1_b_p start1_t start1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tapered predriver
xdrv_p1b_n p1b start1_t vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 40 fF line plus the p1 driver
xdrv_p1b_p p1b start1_t vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 40 fF line plus the p1 driver
xdrv_p1_n p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 150 fF line in 0.3 ns at ss_cold
xdrv_p1_p p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 150 fF line in 0.3 ns at ss_cold

* Delay phase 1 for the bottom plates
xlate1_a_n late1_a p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets p1 to p1d
xlate1_a_p late1_a p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets p1 to p1d
xlate1_b_n late1_b late1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets p1 to p1d
xlate1_b_p late1_b late1_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets p1 to p1d
xlate1_c_n late1_c late1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tapered predriver
xlate1_c_p late1_c late1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tapered predriver
xlate1_d_n late1_d late1_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tapered predriver
xlate1_d_p late1_d late1_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tapered predriver
xdrv_p1db_n p1db late1_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 125 fF line plus the p1d driver
xdrv_p1db_p p1db late1_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 125 fF line plus the p1d driver
xdrv_p1d_n p1d p1db vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 140 fF line in 0.3 ns at ss_cold
xdrv_p1d_p p1d p1db vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 140 fF line in 0.3 ns at ss_cold

* Start phase 2
xgate2_na start2 clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series PMOS at twice the inverter width
xgate2_nb start2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series PMOS at twice the inverter width
xgate2_pa gate2_y clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS at twice the inverter width
xgate2_pb start2 p1d gate2_y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS at twice the inverter width

* Delay phase 2 after its NOR
xhold2_1_n start2_late1 start2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the p1d to p2 gap
xhold2_1_p start2_late1 start2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets the p1d to p2 gap
xhold2_2_n start2_late2 start2_late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the p1d to p2 gap
xhold2_2_p start2_late2 start2_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets the p1d to p2 gap
xhold2_3_n start2_late3 start2_late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the p1d to p2 gap
xhold2_3_p start2_late3 start2_late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets the p1d to p2 gap
xhold2_4_n start2_late4 start2_late3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets the p1d to p2 gap
xhold2_4_p start2_late4 start2_late3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets the p1d to p2 gap

xpre2_a_n start2_b start2_late4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tapered predriver
xpre2_a_p start2_b start2_late4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tapered predriver
xpre2_b_n start2_t start2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tapered predriver
xpre2_b_p start2_t start2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tapered predriver
xdrv_p2b_n p2b start2_t vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 70 fF line plus the p2 driver
xdrv_p2b_p p2b start2_t vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 70 fF line plus the p2 driver
xdrv_p2_n p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 155 fF line in 0.3 ns at ss_cold
xdrv_p2_p p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 155 fF line in 0.3 ns at ss_cold

* Delay phase 2 for the bottom plates
xlate2_a_n late2_a p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets p2 to p2d
xlate2_a_p late2_a p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets p2 to p2d
xlate2_b_n late2_b late2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, sets p2 to p2d
xlate2_b_p late2_b late2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, sets p2 to p2d
xlate2_c_n late2_c late2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tapered predriver
xlate2_c_p late2_c late2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tapered predriver
xlate2_d_n late2_d late2_c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tapered predriver
xlate2_d_p late2_d late2_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tapered predriver
xdrv_p2db_n p2db late2_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 125 fF line plus the p2d driver
xdrv_p2db_p p2db late2_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 125 fF line plus the p2d driver
xdrv_p2d_n p2d p2db vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 150 fF line in 0.3 ns at ss_cold
xdrv_p2d_p p2d p2db vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 150 fF line in 0.3 ns at ss_cold
.ends phase_gen
