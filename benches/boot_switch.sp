* Bootstrapped switch on-resistance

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

.control
set num_threads=1
save v(in_low) v(out_low) v(in_mid) v(out_mid) v(in_high) v(out_high) v(on)
tran 20p 130n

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
let passed = 1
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
else
  echo "boot_switch: a measure failed, no figure printed"
end
.endc

.end
