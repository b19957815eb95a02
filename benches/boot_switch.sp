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
* worst voltage across any gate oxide over the cycle, gate to drain, source and body
* Gate to body counts only while the device has no channel, because an inverted channel takes the
* oxide to the source and drain level and the depletion layer holds the rest.
* The cycle holds the on edge at 40 ns, the off edge at 140 ns and the next on edge at 340 ns.
let worst = -1
set worst_place = none
let across = maximum(abs(v(xstress_low.gate) - v(in_low)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xmain gate to drain"
end
let across = maximum(abs(v(xstress_low.gate) - v(stress_low)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xmain gate to source"
end
let across = maximum(abs(v(xstress_low.gate)) * ((v(xstress_low.gate) - ((v(stress_low) + v(in_low) - abs(v(stress_low) - v(in_low)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xmain gate to body"
end
let across = maximum(abs(v(xstress_low.gate) - v(vdd)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xcharge gate to drain"
end
let across = maximum(abs(v(xstress_low.gate) - v(xstress_low.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xcharge gate to source"
end
let across = maximum(abs(v(xstress_low.ground_gate) - v(xstress_low.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xground gate to drain"
end
let across = maximum(abs(v(xstress_low.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xground gate to source"
end
let across = maximum(abs(v(on) - v(xstress_low.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xground_up gate to drain"
end
let across = maximum(abs(v(on) - v(vdd)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xground_up gate to source"
end
let across = maximum(abs(v(on) - v(xstress_low.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xground_down gate to drain"
end
let across = maximum(abs(v(on)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xground_down gate to source"
end
let across = maximum(abs(v(xstress_low.gate) - v(in_low)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xlift gate to drain"
end
let across = maximum(abs(v(xstress_low.gate) - v(xstress_low.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xlift gate to source"
end
let across = maximum(abs(v(xstress_low.gate)) * ((v(xstress_low.gate) - ((v(xstress_low.bottom) + v(in_low) - abs(v(xstress_low.bottom) - v(in_low)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xlift gate to body"
end
let across = maximum(abs(v(xstress_low.control) - v(xstress_low.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xpass gate to drain"
end
let across = maximum(abs(v(xstress_low.control) - v(xstress_low.gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xpass gate to source"
end
let across = maximum(abs(v(xstress_low.gate) - v(xstress_low.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xhold gate to drain"
end
let across = maximum(abs(v(xstress_low.gate) - v(xstress_low.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xhold gate to source"
end
let across = maximum(abs(v(on) - v(xstress_low.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xkick gate to drain"
end
let across = maximum(abs(v(on) - v(xstress_low.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xkick gate to source"
end
let across = maximum(abs(v(on)) * ((v(on) - ((v(xstress_low.bottom) + v(xstress_low.control) - abs(v(xstress_low.bottom) - v(xstress_low.control)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xkick gate to body"
end
let across = maximum(abs(v(xstress_low.gate) - v(xstress_low.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xtrack gate to drain"
end
let across = maximum(abs(v(xstress_low.gate) - v(xstress_low.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xtrack gate to source"
end
let across = maximum(abs(v(xstress_low.gate)) * ((v(xstress_low.gate) - ((v(xstress_low.bottom) + v(xstress_low.control) - abs(v(xstress_low.bottom) - v(xstress_low.control)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xtrack gate to body"
end
let across = maximum(abs(v(vdd) - v(xstress_low.gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xcascode gate to drain"
end
let across = maximum(abs(v(vdd) - v(xstress_low.drop)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xcascode gate to source"
end
let across = maximum(abs(v(vdd)) * ((v(vdd) - ((v(xstress_low.drop) + v(xstress_low.gate) - abs(v(xstress_low.drop) - v(xstress_low.gate)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xcascode gate to body"
end
let across = maximum(abs(v(onb) - v(xstress_low.drop)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xdischarge gate to drain"
end
let across = maximum(abs(v(onb)))
if across > worst
  let worst = across
  set worst_place = "xstress_low.xdischarge gate to source"
end
let across = maximum(abs(v(xstress_mid.gate) - v(in_mid)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xmain gate to drain"
end
let across = maximum(abs(v(xstress_mid.gate) - v(stress_mid)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xmain gate to source"
end
let across = maximum(abs(v(xstress_mid.gate)) * ((v(xstress_mid.gate) - ((v(stress_mid) + v(in_mid) - abs(v(stress_mid) - v(in_mid)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xmain gate to body"
end
let across = maximum(abs(v(xstress_mid.gate) - v(vdd)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xcharge gate to drain"
end
let across = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xcharge gate to source"
end
let across = maximum(abs(v(xstress_mid.ground_gate) - v(xstress_mid.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xground gate to drain"
end
let across = maximum(abs(v(xstress_mid.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xground gate to source"
end
let across = maximum(abs(v(on) - v(xstress_mid.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xground_up gate to drain"
end
let across = maximum(abs(v(on) - v(vdd)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xground_up gate to source"
end
let across = maximum(abs(v(on) - v(xstress_mid.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xground_down gate to drain"
end
let across = maximum(abs(v(on)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xground_down gate to source"
end
let across = maximum(abs(v(xstress_mid.gate) - v(in_mid)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xlift gate to drain"
end
let across = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xlift gate to source"
end
let across = maximum(abs(v(xstress_mid.gate)) * ((v(xstress_mid.gate) - ((v(xstress_mid.bottom) + v(in_mid) - abs(v(xstress_mid.bottom) - v(in_mid)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xlift gate to body"
end
let across = maximum(abs(v(xstress_mid.control) - v(xstress_mid.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xpass gate to drain"
end
let across = maximum(abs(v(xstress_mid.control) - v(xstress_mid.gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xpass gate to source"
end
let across = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xhold gate to drain"
end
let across = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xhold gate to source"
end
let across = maximum(abs(v(on) - v(xstress_mid.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xkick gate to drain"
end
let across = maximum(abs(v(on) - v(xstress_mid.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xkick gate to source"
end
let across = maximum(abs(v(on)) * ((v(on) - ((v(xstress_mid.bottom) + v(xstress_mid.control) - abs(v(xstress_mid.bottom) - v(xstress_mid.control)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xkick gate to body"
end
let across = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xtrack gate to drain"
end
let across = maximum(abs(v(xstress_mid.gate) - v(xstress_mid.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xtrack gate to source"
end
let across = maximum(abs(v(xstress_mid.gate)) * ((v(xstress_mid.gate) - ((v(xstress_mid.bottom) + v(xstress_mid.control) - abs(v(xstress_mid.bottom) - v(xstress_mid.control)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xtrack gate to body"
end
let across = maximum(abs(v(vdd) - v(xstress_mid.gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xcascode gate to drain"
end
let across = maximum(abs(v(vdd) - v(xstress_mid.drop)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xcascode gate to source"
end
let across = maximum(abs(v(vdd)) * ((v(vdd) - ((v(xstress_mid.drop) + v(xstress_mid.gate) - abs(v(xstress_mid.drop) - v(xstress_mid.gate)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xcascode gate to body"
end
let across = maximum(abs(v(onb) - v(xstress_mid.drop)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xdischarge gate to drain"
end
let across = maximum(abs(v(onb)))
if across > worst
  let worst = across
  set worst_place = "xstress_mid.xdischarge gate to source"
end
let across = maximum(abs(v(xstress_high.gate) - v(in_high)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xmain gate to drain"
end
let across = maximum(abs(v(xstress_high.gate) - v(stress_high)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xmain gate to source"
end
let across = maximum(abs(v(xstress_high.gate)) * ((v(xstress_high.gate) - ((v(stress_high) + v(in_high) - abs(v(stress_high) - v(in_high)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xmain gate to body"
end
let across = maximum(abs(v(xstress_high.gate) - v(vdd)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xcharge gate to drain"
end
let across = maximum(abs(v(xstress_high.gate) - v(xstress_high.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xcharge gate to source"
end
let across = maximum(abs(v(xstress_high.ground_gate) - v(xstress_high.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xground gate to drain"
end
let across = maximum(abs(v(xstress_high.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xground gate to source"
end
let across = maximum(abs(v(on) - v(xstress_high.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xground_up gate to drain"
end
let across = maximum(abs(v(on) - v(vdd)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xground_up gate to source"
end
let across = maximum(abs(v(on) - v(xstress_high.ground_gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xground_down gate to drain"
end
let across = maximum(abs(v(on)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xground_down gate to source"
end
let across = maximum(abs(v(xstress_high.gate) - v(in_high)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xlift gate to drain"
end
let across = maximum(abs(v(xstress_high.gate) - v(xstress_high.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xlift gate to source"
end
let across = maximum(abs(v(xstress_high.gate)) * ((v(xstress_high.gate) - ((v(xstress_high.bottom) + v(in_high) - abs(v(xstress_high.bottom) - v(in_high)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xlift gate to body"
end
let across = maximum(abs(v(xstress_high.control) - v(xstress_high.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xpass gate to drain"
end
let across = maximum(abs(v(xstress_high.control) - v(xstress_high.gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xpass gate to source"
end
let across = maximum(abs(v(xstress_high.gate) - v(xstress_high.top)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xhold gate to drain"
end
let across = maximum(abs(v(xstress_high.gate) - v(xstress_high.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xhold gate to source"
end
let across = maximum(abs(v(on) - v(xstress_high.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xkick gate to drain"
end
let across = maximum(abs(v(on) - v(xstress_high.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xkick gate to source"
end
let across = maximum(abs(v(on)) * ((v(on) - ((v(xstress_high.bottom) + v(xstress_high.control) - abs(v(xstress_high.bottom) - v(xstress_high.control)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xkick gate to body"
end
let across = maximum(abs(v(xstress_high.gate) - v(xstress_high.control)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xtrack gate to drain"
end
let across = maximum(abs(v(xstress_high.gate) - v(xstress_high.bottom)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xtrack gate to source"
end
let across = maximum(abs(v(xstress_high.gate)) * ((v(xstress_high.gate) - ((v(xstress_high.bottom) + v(xstress_high.control) - abs(v(xstress_high.bottom) - v(xstress_high.control)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xtrack gate to body"
end
let across = maximum(abs(v(vdd) - v(xstress_high.gate)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xcascode gate to drain"
end
let across = maximum(abs(v(vdd) - v(xstress_high.drop)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xcascode gate to source"
end
let across = maximum(abs(v(vdd)) * ((v(vdd) - ((v(xstress_high.drop) + v(xstress_high.gate) - abs(v(xstress_high.drop) - v(xstress_high.gate)))/2)) lt 0.3))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xcascode gate to body"
end
let across = maximum(abs(v(onb) - v(xstress_high.drop)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xdischarge gate to drain"
end
let across = maximum(abs(v(onb)))
if across > worst
  let worst = across
  set worst_place = "xstress_high.xdischarge gate to source"
end
* every gate must be discharged late in the off phase, or the switch has latched on
let off_worst = -1
meas tran off_low find v(xstress_low.gate) at=330n
meas tran off_mid find v(xstress_mid.gate) at=330n
meas tran off_high find v(xstress_high.gate) at=330n
let off_worst = off_low
if off_mid > off_worst
  let off_worst = off_mid
end
if off_high > off_worst
  let off_worst = off_high
end
echo "boot_switch: highest gate late in the off phase $&off_worst V"

let supply = v(vdd)[0]
echo "boot_switch: worst oxide voltage $&worst V at $worst_place"

let passed = 1
if worst <= 0
  let passed = 0
end
if off_worst < -0.5 or off_worst > 0.1
  echo "boot_switch: a gate is not discharged in the off phase"
  let passed = 0
end
if vin_low < 0 or vout_low < 0 or vin_mid < 0 or vout_mid < 0
  let passed = 0
end
if vin_high < 0 or vout_high < 0 or settle < 0
  let passed = 0
end
if passed
  let ron_0v5 = (vin_low - vout_low) / (vout_low / 100k)
  let ron_0v9 = (vin_mid - vout_mid) / (vout_mid / 100k)
  let ron_1v3 = (vin_high - vout_high) / (vout_high / 100k)
  let settle_ns = (settle - 40n) * 1e9
  echo "ron_0v5 = $&ron_0v5"
  echo "ron_0v9 = $&ron_0v9"
  echo "ron_1v3 = $&ron_1v3"
  echo "settle_ns = $&settle_ns"
  let headroom = supply - worst
  echo "max_oxide_v = $&worst"
  echo "vdd_v = $&supply"
  echo "oxide_headroom_v = $&headroom"
else
  echo "boot_switch: a measure failed, no figure printed"
end
.endc

.end
