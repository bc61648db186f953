* Read-bitline, reference and replica capacitance by charge injection
.include ../cells/column.spice
.include ../cells/monitor.spice
.include ../cells/replica.spice
.include vref.spice

vdd vdd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k
vdata data 0 {vdd}

* pre rises at 1 ns, so RBL floats with every RWL at vdd, the reference is
* sampled and the replica reads. SAE stays low, as it is until the decision.
vpre pre_source 0 pwl(0 0 1n 0 1.1n {vdd})
rpre pre_source pre 200
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd data pre 0 vref out rbl wbl vdd 0 column
xreplica pre rbl_replica vdd 0 replica
* the column's monitor, idle, on its bitlines
xmonitor 0 vdd vdd 0 vdd vdd wbl rbl vdd 0 monitor

* 2 fC out of each node at 1.3 ns, as soon as the precharge has let go
.param charge = 2f
irbl rbl 0 pwl(0 0 1.2n 0 1.201n {charge/50p} 1.251n {charge/50p} 1.252n 0)
iref xcol.xsense.ref 0 pwl(0 0 1.2n 0 1.201n {charge/50p} 1.251n {charge/50p} 1.252n 0)
ireplica rbl_replica 0 pwl(0 0 1.2n 0 1.201n {charge/50p} 1.251n {charge/50p} 1.252n 0)

.save v(rbl) v(xcol.xsense.ref) v(rbl_replica) v(vdd)
.control
* The replica discharges through its read cell, so its step is taken against
* a run without the charge.
alterparam charge = 0
reset
tran 5p 1.6n
meas tran replica_plain find v(rbl_replica) at=1.27n
set plain = "$&replica_plain"
alterparam charge = 2f
reset
tran 5p 1.6n
meas tran rbl_before find v(rbl) at=1.19n
meas tran rbl_after find v(rbl) at=1.27n
meas tran ref_before find v(xcol.xsense.ref) at=1.19n
meas tran ref_after find v(xcol.xsense.ref) at=1.27n
meas tran replica_after find v(rbl_replica) at=1.27n
let rbl_ff = 2/(rbl_before - rbl_after)
let ref_ff = 2/(ref_before - ref_after)
let replica_ff = 2/($plain - replica_after)
let replica_ratio = replica_ff/rbl_ff
let reference_ratio = ref_ff/rbl_ff
print rbl_ff ref_ff replica_ff replica_ratio reference_ratio
.endc
