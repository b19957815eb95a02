* Bootstrapped switch on-resistance and oxide stress

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/boot_switch.spice

* supply
vsupply vdd 0 {vdd}

* phase lines through a driver resistance, on edge at 40 ns
von on_source 0 pulse(0 {vdd} 40n 0.3n 0.3n 100n 300n)
vonb onb_source 0 pulse({vdd} 0 40n 0.3n 0.3n 100n 300n)
ron_driver on_source on 200
ronb_driver onb_source onb 200
con on 0 20f $ estimated wire load
conb onb 0 20f $ estimated wire load

* inputs through a source resistance
vlow low_source 0 0.5
vmid mid_source 0 0.9
vhigh high_source 0 1.3
rlow low_source in_low 100
rmid mid_source in_mid 100
rhigh high_source in_high 100

* switches under test, each loaded by the next stage and a sense resistor
xlow in_low out_low on onb vdd 0 boot_switch
xmid in_mid out_mid on onb vdd 0 boot_switch
xhigh in_high out_high on onb vdd 0 boot_switch
clow out_low 0 2p
cmid out_mid 0 2p
chigh out_high 0 2p
rlow_sense out_low 0 100k
rmid_sense out_mid 0 100k
rhigh_sense out_high 0 100k

* the same switches for the oxide stress, each closing onto a 0.4 V step
* The far side rests 0.4 V from the input, as CD's bottom plate at vcm does against an output at
* 0.5 or 1.3 V, the largest step that a switch of the integrator closes on.
vstress_low stress_low_rest 0 0.9
vstress_mid stress_mid_rest 0 0.5
vstress_high stress_high_rest 0 0.9
xstress_low in_low stress_low on onb vdd 0 boot_switch
xstress_mid in_mid stress_mid on onb vdd 0 boot_switch
xstress_high in_high stress_high on onb vdd 0 boot_switch
cstress_low stress_low 0 2p
cstress_mid stress_mid 0 2p
cstress_high stress_high 0 2p
rstress_low stress_low stress_low_rest 100k
rstress_mid stress_mid stress_mid_rest 100k
rstress_high stress_high stress_high_rest 100k

.control
set num_threads=1
option klu
tran 20p 345n

* preset every result, because a failed measure keeps its old value
let vin_low = -1
let vout_low = -1
let vin_mid = -1
let vout_mid = -1
let vin_high = -1
let vout_high = -1
let settle = -1

* read the held levels late in the on phase
meas tran vin_low find v(in_low) at=130n
meas tran vout_low find v(out_low) at=130n
meas tran vin_mid find v(in_mid) at=130n
meas tran vout_mid find v(out_mid) at=130n
meas tran vin_high find v(in_high) at=130n
meas tran vout_high find v(out_high) at=130n

* time from the on edge until the 1.3 V output is within 1 mV of its held level
let target = vout_high - 1m
meas tran settle when v(out_high)=$&target rise=1 from=40n

* highest voltage across each gate oxide over the cycle, gate to drain, source and body
* Gate to body counts only while the device has no channel, because an inverted channel takes the
* oxide to the source and drain level and the depletion layer holds the rest.
* The cycle holds the on edge at 40 ns, the off edge at 140 ns and the next on edge at 340 ns.
let low_xmain_drain = maximum(abs(v(xstress_low.gate) - v(in_low)))
let low_xmain_source = maximum(abs(v(xstress_low.gate) - v(stress_low)))
let low_xmain_body = maximum(abs(v(xstress_low.gate)) * ((v(xstress_low.gate) - ((v(stress_low) + v(in_low) - abs(v(stress_low) - v(in_low)))/2)) lt 0.3))
let low_xcharge_drain = maximum(abs(v(xstress_low.gate) - v(vdd)))
let low_xcharge_source = maximum(abs(v(xstress_low.gate) - v(xstress_low.top)))
let low_xground_drain = maximum(abs(v(xstress_low.ground_gate) - v(xstress_low.bottom)))
let low_xground_source = maximum(abs(v(xstress_low.ground_gate)))
let low_xground_up_drain = maximum(abs(v(on) - v(xstress_low.ground_gate)))
let low_xground_up_source = maximum(abs(v(on) - v(vdd)))
let low_xground_down_drain = maximum(abs(v(on) - v(xstress_low.ground_gate)))
let low_xground_down_source = maximum(abs(v(on)))
let low_xlift_drain = maximum(abs(v(xstress_low.gate) - v(in_low)))
let low_xlift_source = maximum(abs(v(xstress_low.gate) - v(xstress_low.bottom)))
let low_xlift_body = maximum(abs(v(xstress_low.gate)) * ((v(xstress_low.gate) - ((v(xstress_low.bottom) + v(in_low) - abs(v(xstress_low.bottom) - v(in_low)))/2)) lt 0.3))
let low_xpass_drain = maximum(abs(v(xstress_low.control) - v(xstress_low.top)))
let low_xpass_source = maximum(abs(v(xstress_low.control) - v(xstress_low.gate)))
let low_xhold_drain = maximum(abs(v(xstress_low.gate) - v(xstress_low.top)))
let low_xhold_source = maximum(abs(v(xstress_low.gate) - v(xstress_low.control)))
let low_xkick_drain = maximum(abs(v(on) - v(xstress_low.control)))
let low_xkick_source = maximum(abs(v(on) - v(xstress_low.bottom)))
let low_xkick_body = maximum(abs(v(on)) * ((v(on) - ((v(xstress_low.bottom) + v(xstress_low.control) - abs(v(xstress_low.bottom) - v(xstress_low.control)))/2)) lt 0.3))
let low_xtrack_drain = maximum(abs(v(xstress_low.gate) - v(xstress_low.control)))
let low_xtrack_source = maximum(abs(v(xstress_low.gate) - v(xstress_low.bottom)))
let low_xtrack_body = maximum(abs(v(xstress_low.gate)) * ((v(xstress_low.gate) - ((v(xstress_low.bottom) + v(xstress_low.control) - abs(v(xstress_low.bottom) - v(xstress_low.control)))/2)) lt 0.3))
let low_xcascode_drain = maximum(abs(v(vdd) - v(xstress_low.gate)))
let low_xcascode_source = maximum(abs(v(vdd) - v(xstress_low.drop)))
let low_xcascode_body = maximum(abs(v(vdd)) * ((v(vdd) - ((v(xstress_low.drop) + v(xstress_low.gate) - abs(v(xstress_low.drop) - v(xstress_low.gate)))/2)) lt 0.3))
let low_xdischarge_drain = maximum(abs(v(onb) - v(xstress_low.drop)))
let low_xdischarge_source = maximum(abs(v(onb)))
let mid_xmain_drain = maximum(abs(v(xstress_mid.gate) - v(in_mid)))
let mid_xmain_source = maximum(abs(v(xstress_mid.gate) - v(stress_mid)))
let mid_xmain_body = maximum(abs(v(xstress_mid.gate)) * ((v(xstress_mid.gate) - ((v(stress_mid) + v(in_mid) - abs(v(stress_mid) - v(in_mid)))/2)) lt 0.3))
let mid_xcharge_drain = maximum(abs(v(xstress_mid.gate) - v(vdd)))
let mid_xcharge_source = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.top)))
let mid_xground_drain = maximum(abs(v(xstress_mid.ground_gate) - v(xstress_mid.bottom)))
let mid_xground_source = maximum(abs(v(xstress_mid.ground_gate)))
let mid_xground_up_drain = maximum(abs(v(on) - v(xstress_mid.ground_gate)))
let mid_xground_up_source = maximum(abs(v(on) - v(vdd)))
let mid_xground_down_drain = maximum(abs(v(on) - v(xstress_mid.ground_gate)))
let mid_xground_down_source = maximum(abs(v(on)))
let mid_xlift_drain = maximum(abs(v(xstress_mid.gate) - v(in_mid)))
let mid_xlift_source = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.bottom)))
let mid_xlift_body = maximum(abs(v(xstress_mid.gate)) * ((v(xstress_mid.gate) - ((v(xstress_mid.bottom) + v(in_mid) - abs(v(xstress_mid.bottom) - v(in_mid)))/2)) lt 0.3))
let mid_xpass_drain = maximum(abs(v(xstress_mid.control) - v(xstress_mid.top)))
let mid_xpass_source = maximum(abs(v(xstress_mid.control) - v(xstress_mid.gate)))
let mid_xhold_drain = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.top)))
let mid_xhold_source = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.control)))
let mid_xkick_drain = maximum(abs(v(on) - v(xstress_mid.control)))
let mid_xkick_source = maximum(abs(v(on) - v(xstress_mid.bottom)))
let mid_xkick_body = maximum(abs(v(on)) * ((v(on) - ((v(xstress_mid.bottom) + v(xstress_mid.control) - abs(v(xstress_mid.bottom) - v(xstress_mid.control)))/2)) lt 0.3))
let mid_xtrack_drain = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.control)))
let mid_xtrack_source = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.bottom)))
let mid_xtrack_body = maximum(abs(v(xstress_mid.gate)) * ((v(xstress_mid.gate) - ((v(xstress_mid.bottom) + v(xstress_mid.control) - abs(v(xstress_mid.bottom) - v(xstress_mid.control)))/2)) lt 0.3))
let mid_xcascode_drain = maximum(abs(v(vdd) - v(xstress_mid.gate)))
let mid_xcascode_source = maximum(abs(v(vdd) - v(xstress_mid.drop)))
let mid_xcascode_body = maximum(abs(v(vdd)) * ((v(vdd) - ((v(xstress_mid.drop) + v(xstress_mid.gate) - abs(v(xstress_mid.drop) - v(xstress_mid.gate)))/2)) lt 0.3))
let mid_xdischarge_drain = maximum(abs(v(onb) - v(xstress_mid.drop)))
let mid_xdischarge_source = maximum(abs(v(onb)))
let high_xmain_drain = maximum(abs(v(xstress_high.gate) - v(in_high)))
let high_xmain_source = maximum(abs(v(xstress_high.gate) - v(stress_high)))
let high_xmain_body = maximum(abs(v(xstress_high.gate)) * ((v(xstress_high.gate) - ((v(stress_high) + v(in_high) - abs(v(stress_high) - v(in_high)))/2)) lt 0.3))
let high_xcharge_drain = maximum(abs(v(xstress_high.gate) - v(vdd)))
let high_xcharge_source = maximum(abs(v(xstress_high.gate) - v(xstress_high.top)))
let high_xground_drain = maximum(abs(v(xstress_high.ground_gate) - v(xstress_high.bottom)))
let high_xground_source = maximum(abs(v(xstress_high.ground_gate)))
let high_xground_up_drain = maximum(abs(v(on) - v(xstress_high.ground_gate)))
let high_xground_up_source = maximum(abs(v(on) - v(vdd)))
let high_xground_down_drain = maximum(abs(v(on) - v(xstress_high.ground_gate)))
let high_xground_down_source = maximum(abs(v(on)))
let high_xlift_drain = maximum(abs(v(xstress_high.gate) - v(in_high)))
let high_xlift_source = maximum(abs(v(xstress_high.gate) - v(xstress_high.bottom)))
let high_xlift_body = maximum(abs(v(xstress_high.gate)) * ((v(xstress_high.gate) - ((v(xstress_high.bottom) + v(in_high) - abs(v(xstress_high.bottom) - v(in_high)))/2)) lt 0.3))
let high_xpass_drain = maximum(abs(v(xstress_high.control) - v(xstress_high.top)))
let high_xpass_source = maximum(abs(v(xstress_high.control) - v(xstress_high.gate)))
let high_xhold_drain = maximum(abs(v(xstress_high.gate) - v(xstress_high.top)))
let high_xhold_source = maximum(abs(v(xstress_high.gate) - v(xstress_high.control)))
let high_xkick_drain = maximum(abs(v(on) - v(xstress_high.control)))
let high_xkick_source = maximum(abs(v(on) - v(xstress_high.bottom)))
let high_xkick_body = maximum(abs(v(on)) * ((v(on) - ((v(xstress_high.bottom) + v(xstress_high.control) - abs(v(xstress_high.bottom) - v(xstress_high.control)))/2)) lt 0.3))
let high_xtrack_drain = maximum(abs(v(xstress_high.gate) - v(xstress_high.control)))
let high_xtrack_source = maximum(abs(v(xstress_high.gate) - v(xstress_high.bottom)))
let high_xtrack_body = maximum(abs(v(xstress_high.gate)) * ((v(xstress_high.gate) - ((v(xstress_high.bottom) + v(xstress_high.control) - abs(v(xstress_high.bottom) - v(xstress_high.control)))/2)) lt 0.3))
let high_xcascode_drain = maximum(abs(v(vdd) - v(xstress_high.gate)))
let high_xcascode_source = maximum(abs(v(vdd) - v(xstress_high.drop)))
let high_xcascode_body = maximum(abs(v(vdd)) * ((v(vdd) - ((v(xstress_high.drop) + v(xstress_high.gate) - abs(v(xstress_high.drop) - v(xstress_high.gate)))/2)) lt 0.3))
let high_xdischarge_drain = maximum(abs(v(onb) - v(xstress_high.drop)))
let high_xdischarge_source = maximum(abs(v(onb)))

* gate of every switch late in the off phase
let off_low = -1
let off_mid = -1
let off_high = -1
meas tran off_low find v(xstress_low.gate) at=330n
meas tran off_mid find v(xstress_mid.gate) at=330n
meas tran off_high find v(xstress_high.gate) at=330n
let supply = v(vdd)[0]

* write every oxide and level for the post script
set numdgt=12
print low_xmain_drain low_xmain_source low_xmain_body low_xcharge_drain low_xcharge_source low_xground_drain low_xground_source low_xground_up_drain low_xground_up_source low_xground_down_drain low_xground_down_source low_xlift_drain low_xlift_source low_xlift_body low_xpass_drain low_xpass_source low_xhold_drain low_xhold_source low_xkick_drain low_xkick_source low_xkick_body low_xtrack_drain low_xtrack_source low_xtrack_body low_xcascode_drain low_xcascode_source low_xcascode_body low_xdischarge_drain low_xdischarge_source > boot_oxide.txt
print mid_xmain_drain mid_xmain_source mid_xmain_body mid_xcharge_drain mid_xcharge_source mid_xground_drain mid_xground_source mid_xground_up_drain mid_xground_up_source mid_xground_down_drain mid_xground_down_source mid_xlift_drain mid_xlift_source mid_xlift_body mid_xpass_drain mid_xpass_source mid_xhold_drain mid_xhold_source mid_xkick_drain mid_xkick_source mid_xkick_body mid_xtrack_drain mid_xtrack_source mid_xtrack_body mid_xcascode_drain mid_xcascode_source mid_xcascode_body mid_xdischarge_drain mid_xdischarge_source >> boot_oxide.txt
print high_xmain_drain high_xmain_source high_xmain_body high_xcharge_drain high_xcharge_source high_xground_drain high_xground_source high_xground_up_drain high_xground_up_source high_xground_down_drain high_xground_down_source high_xlift_drain high_xlift_source high_xlift_body high_xpass_drain high_xpass_source high_xhold_drain high_xhold_source high_xkick_drain high_xkick_source high_xkick_body high_xtrack_drain high_xtrack_source high_xtrack_body high_xcascode_drain high_xcascode_source high_xcascode_body high_xdischarge_drain high_xdischarge_source >> boot_oxide.txt
print vin_low vout_low vin_mid vout_mid vin_high vout_high settle off_low off_mid off_high supply > boot_switch.txt
.endc

.end
