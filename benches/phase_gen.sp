* Phase generator timing under its line loads
.include cells/phase_gen.spice

.param period=325.52n edge=1n
.param tstart=20n

* Supply and clock
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {tstart} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 200
cclk clk 0 20f

xgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 phase_gen

* estimated line loads
.include benches/fixture/phase_loads.spice

.tran 20p {tstart+3*period}
.save v(vdd) v(clk) v(p1) v(p1d) v(p2) v(p2d) i(vdd)

.control
run

* Phase edges, third clock cycle
let rise_edge = 20n + 2*325.52n
let fall_edge = rise_edge + 325.52n/2
let half = 0.5*v(vdd)[0]
let window = rise_edge - 10n
let window_f = fall_edge - 10n

* Preset every measure, since a failed one keeps its old value
let p1_fall = -1
let p1d_fall = -1
let p2_rise = -1
let p2d_rise = -1
let p2_fall = -1
let p2d_fall = -1
let p1_rise = -1
let p1d_rise = -1
let supply_avg = 1
meas tran p1_fall when v(p1)=half fall=1 td=window
meas tran p1d_fall when v(p1d)=half fall=1 td=window
meas tran p2_rise when v(p2)=half rise=1 td=window
meas tran p2d_rise when v(p2d)=half rise=1 td=window
meas tran p2_fall when v(p2)=half fall=1 td=window_f
meas tran p2d_fall when v(p2d)=half fall=1 td=window_f
meas tran p1_rise when v(p1)=half rise=1 td=window_f
meas tran p1d_rise when v(p1d)=half rise=1 td=window_f
let period_end = rise_edge + 325.52n
meas tran supply_avg avg i(vdd) from=rise_edge to=period_end

* Write every edge for the post script, which checks and times them
set numdgt=12
print p1_fall p1d_fall p2_rise p2d_rise p2_fall p2d_fall p1_rise p1d_rise supply_avg > phase_gen_edges.txt
.endc
.end
