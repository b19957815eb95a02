* DAC array of eight elements

* Include the unit here, because signoff reads a listed cell's schematic on its own
.include dac_unit.spice

.subckt dac_array refp_p_b0 refn_p0 refp_n_b0 refn_n0 refp_p_b1 refn_p1 refp_n_b1 refn_n1 refp_p_b2
+ refn_p2 refp_n_b2 refn_n2 refp_p_b3 refn_p3 refp_n_b3 refn_n3 refp_p_b4 refn_p4 refp_n_b4 refn_n4
+ refp_p_b5 refn_p5 refp_n_b5 refn_n5 refp_p_b6 refn_p6 refp_n_b6 refn_n6 refp_p_b7 refn_p7
+ refp_n_b7 refn_n7 p1 p2 vrefp vrefn sump sumn vdd vss

xunit0 refp_p_b0 refn_p0 refp_n_b0 refn_n0 p1 p2 vrefp vrefn sump sumn vdd vss dac_unit
xunit1 refp_p_b1 refn_p1 refp_n_b1 refn_n1 p1 p2 vrefp vrefn sump sumn vdd vss dac_unit
xunit2 refp_p_b2 refn_p2 refp_n_b2 refn_n2 p1 p2 vrefp vrefn sump sumn vdd vss dac_unit
xunit3 refp_p_b3 refn_p3 refp_n_b3 refn_n3 p1 p2 vrefp vrefn sump sumn vdd vss dac_unit
xunit4 refp_p_b4 refn_p4 refp_n_b4 refn_n4 p1 p2 vrefp vrefn sump sumn vdd vss dac_unit
xunit5 refp_p_b5 refn_p5 refp_n_b5 refn_n5 p1 p2 vrefp vrefn sump sumn vdd vss dac_unit
xunit6 refp_p_b6 refn_p6 refp_n_b6 refn_n6 p1 p2 vrefp vrefn sump sumn vdd vss dac_unit
xunit7 refp_p_b7 refn_p7 refp_n_b7 refn_n7 p1 p2 vrefp vrefn sump sumn vdd vss dac_unit
.ends dac_array
