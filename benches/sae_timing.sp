* Read timing of the sense timer and replica with the array's load on pre and sae
.include ../cells/sense_timer.spice
.include ../cells/replica.spice

vdd vdd 0 {vdd}

* one read, read_go from the controller's output
vgo go_source 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
rgo go_source read_go 200
xtimer read_go rbl_replica pre pre_replica sae vdd 0 sense_timer
xreplica pre_replica rbl_replica vdd 0 replica

* Loads of the array. One extracted column takes 10.2 fF on pre and 12.7 fF on sae
* over a full swing at tt (its precharges, reference switch, amplifier and bus
* wire), so sixteen take 163 fF and 203 fF. The eighteen read drivers' pre gates
* and the metal2 track up to them add about 64 fF on pre.
cpre pre 0 227f
csae sae 0 203f

.save v(vdd) v(read_go) v(pre) v(pre_replica) v(rbl_replica) v(sae)
.tran 10p 20n
.control
run
meas tran t_read when v(pre)={vdd/2} rise=1
meas tran t_sae when v(sae)={vdd/2} rise=1
meas tran t_release when v(pre)={vdd/2} fall=1
let sae_after_pre_ns = (t_sae - t_read)*1e9
let release_after_sae_ns = (t_release - t_sae)*1e9
let go_to_release_ns = (t_release - 2.05e-9)*1e9
print sae_after_pre_ns release_after_sae_ns go_to_release_ns
.endc
