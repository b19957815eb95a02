* Integrator output noise, cut after its level reads

.control
* clocked transient, code 4
alter vpath_on dc = 0
save v(check_sump) v(check_outp) v(check_outn)
tran 0.1n 4069.00n 0 0.5n

* levels at the end of each phase
let sump_2 = -1000
meas tran sump_2 find v(check_sump) at=3905.24n
let sump_1 = -1000
meas tran sump_1 find v(check_sump) at=4067.00n
.endc

.end
