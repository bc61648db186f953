* vref decap: capacitance from a charging ramp
.param vdd=1.8
.include cells/vref_decap.spice

xdut vref 0 vref_decap
iramp 0 vref dc 0 pwl(0 0 1n 0 1.001n 1u 101n 1u 101.001n 0)
rleak vref 0 1g

.control
set num_threads=1
tran 0.1n 120n
meas tran v_start find v(vref) at=10n
meas tran v_end find v(vref) at=90n
let cap_pf = 1e-6 * 80e-9 / (v_end - v_start) * 1e12
print cap_pf
.endc
.end
