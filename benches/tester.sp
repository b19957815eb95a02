Ardivo tester procedure at tight tolerances

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/fixture/core.spice
.include cells/encoder_rtl.spice
.include benches/fixture/testbed.spice
.include build/streams/tester_pwl.spice

* supply
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.2

* clock, low in the sample phase for the first half period
vclk clk_drive 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* test pin from the code plan; the testbed's own test_therm is left unused
rtest test_drive test_pin 1k

* circuit
xencoder clk rst_n test_pin code0 code1 code2 code3 d0 d1 d2 d3 d4 d5 d6 d7 overrange vdd 0 encoder_rtl
xcore clk d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vcm outp outn vdd 0 ardivo_core

.options klu

.control
set num_threads=1
save v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* Tighten the tolerance to resolve 4 uV on each level
option reltol=1e-5
tran 0.5n 44u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata tester.dat v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* Print the unit capacitances drawn in this run, because another run draws others
show c : capacitance
* Print the damping capacitors by name, because show cuts names after 21 characters
print @c.xcore.xintegrator.xdamping.xcap_p0.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_p1.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_p2.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_p3.c1[capacitance]
print @c.xcore.xintegrator.xdamping.xcap_p4.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_p5.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_p6.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_p7.c1[capacitance]
print @c.xcore.xintegrator.xdamping.xcap_n0.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_n1.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_n2.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_n3.c1[capacitance]
print @c.xcore.xintegrator.xdamping.xcap_n4.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_n5.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_n6.c1[capacitance] @c.xcore.xintegrator.xdamping.xcap_n7.c1[capacitance]
.endc
.end
