* Integrator output noise, transient stop garbled

.control
* clocked transient, code 4
alter vpath_on dc = 0
save v(check_sump) v(check_outp) v(check_outn)
tran 0.1n 40x69.00n 0 0.5n

* levels at the end of each phase
let sump_2 = -1000
meas tran sump_2 find v(check_sump) at=3905.24n
let sump_1 = -1000
meas tran sump_1 find v(check_sump) at=4067.00n

alter vpath_on dc = 1
noise v(check_outp, check_outn) vnoise_in dec 20 20 20k
echo "thermal_uv_phi2 = 1"
.endc

.end
