* Element driver
.subckt element_driver d p1d p2 p2b p2d refp_p_b refn_p refp_n_b refn_n vdd vss

* Latch, transparent while p2 is high
* The keeper legs open while p2 is high, so the pass gate writes q against no
* fight and any kit-cell output writes it, whatever the corner.
xpass_n d p2 q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small load on the p2 line
xpass_p d p2b q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS for a symmetric pass
xlatch_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic
xlatch_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xkeep_n q qb keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, no ratio to meet
xkeep_clk_n keep_n p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on the p2b line
xkeep_p q qb keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, no ratio to meet
xkeep_clk_p keep_p p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum load on the p2 line

* VREFP gates, low in p1d for the side that takes VREFP
xsel1_na refp_p_b p1d sel1_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 31 fF of gate and route in 0.3 ns at ss_cold
xsel1_nb sel1_x q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 31 fF of gate and route in 0.3 ns at ss_cold
xsel1_pa refp_p_b p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 31 fF of gate and route in 0.3 ns at ss_cold
xsel1_pb refp_p_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 31 fF of gate and route in 0.3 ns at ss_cold
xsel0_na refp_n_b p1d sel0_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 31 fF of gate and route in 0.3 ns at ss_cold
xsel0_nb sel0_x qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 31 fF of gate and route in 0.3 ns at ss_cold
xsel0_pa refp_n_b p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 31 fF of gate and route in 0.3 ns at ss_cold
xsel0_pb refp_n_b qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 31 fF of gate and route in 0.3 ns at ss_cold

* p2d inverted for the VREFN gates
xdump_n p2d_b p2d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic, drives two gates
xdump_p p2d_b p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, drives two gates

* VREFN gates, high in p2d and in p1d for the side that does not take VREFP
xor1_na refn_n refp_p_b or1_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 29 fF of gate and route in 0.3 ns at ss_cold
xor1_nb or1_x p2d_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 29 fF of gate and route in 0.3 ns at ss_cold
xor1_pa refn_n refp_p_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 29 fF of gate and route in 0.3 ns at ss_cold
xor1_pb refn_n p2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 29 fF of gate and route in 0.3 ns at ss_cold
xor0_na refn_p refp_n_b or0_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 29 fF of gate and route in 0.3 ns at ss_cold
xor0_nb or0_x p2d_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 29 fF of gate and route in 0.3 ns at ss_cold
xor0_pa refn_p refp_n_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 29 fF of gate and route in 0.3 ns at ss_cold
xor0_pb refn_p p2d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 29 fF of gate and route in 0.3 ns at ss_cold

* Estimated wire loads, driver to array
cwire_pp refp_p_b vss 25f
cwire_np refn_p vss 25f
cwire_pn refp_n_b vss 25f
cwire_nn refn_n vss 25f
.ends element_driver
