* Ardivo core

.subckt ardivo_core clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd vss

* phases
xphase clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss phase_gen

* element drivers
xdriver0 d0 p1d p2 p2b p2d refp_p_b0 refn_p0 refp_n_b0 refn_n0 vdd vss element_driver
xdriver1 d1 p1d p2 p2b p2d refp_p_b1 refn_p1 refp_n_b1 refn_n1 vdd vss element_driver
xdriver2 d2 p1d p2 p2b p2d refp_p_b2 refn_p2 refp_n_b2 refn_n2 vdd vss element_driver
xdriver3 d3 p1d p2 p2b p2d refp_p_b3 refn_p3 refp_n_b3 refn_n3 vdd vss element_driver
xdriver4 d4 p1d p2 p2b p2d refp_p_b4 refn_p4 refp_n_b4 refn_n4 vdd vss element_driver
xdriver5 d5 p1d p2 p2b p2d refp_p_b5 refn_p5 refp_n_b5 refn_n5 vdd vss element_driver
xdriver6 d6 p1d p2 p2b p2d refp_p_b6 refn_p6 refp_n_b6 refn_n6 vdd vss element_driver
xdriver7 d7 p1d p2 p2b p2d refp_p_b7 refn_p7 refp_n_b7 refn_n7 vdd vss element_driver

* unit elements
xarray refp_p_b0 refn_p0 refp_n_b0 refn_n0 refp_p_b1 refn_p1 refp_n_b1 refn_n1
+ refp_p_b2 refn_p2 refp_n_b2 refn_n2 refp_p_b3 refn_p3 refp_n_b3 refn_n3
+ refp_p_b4 refn_p4 refp_n_b4 refn_n4 refp_p_b5 refn_p5 refp_n_b5 refn_n5
+ refp_p_b6 refn_p6 refp_n_b6 refn_n6 refp_p_b7 refn_p7 refp_n_b7 refn_n7
+ p1 p2 vrefp vrefn sump sumn vdd vss dac_array

* integrator
xintegrator sump sumn outp outn vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss integrator

* estimated wire loads, phase lines across the array, damping and CMFB
cwire_p1 p1 vss 60f
cwire_p1b p1b vss 60f
cwire_p1d p1d vss 60f
cwire_p1db p1db vss 60f
cwire_p2 p2 vss 60f
cwire_p2b p2b vss 60f
cwire_p2d p2d vss 60f
cwire_p2db p2db vss 60f

.ends ardivo_core
