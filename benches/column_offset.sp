* Sense amplifier input offset on the drawn column, read bitline pulled down by a set charge
.include ../cells/column.spice
.include ../cells/monitor.spice
.include vref.spice

vdd vdd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k
xdecap vref 0 vref_decap
vdata data 0 {vdd}

* one read, clock edge at 0
vpre pre_source 0 pwl 0 0 1n 0 1.1n {vdd} 10n {vdd} 10.1n 0
rpre pre_source pre 200
vsae sae_source 0 pwl 0 0 3.5n 0 3.6n {vdd} 10n {vdd} 10.1n 0
rsae sae_source sae 200

* RBL floats from vdd once pre rises, and a sink takes a set charge from it
* before SAE. The search below sets the sink's current.
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd data pre sae vref out rbl wbl vdd 0 column
cout out 0 10f
* the column's monitor, idle, on its bitlines
xmonitor 0 vdd vdd 0 vdd vdd wbl rbl vdd 0 monitor
isink rbl 0 pwl 0 0 1.4n 0 1.45n 1u 3.3n 1u 3.35n 0
.nodeset v(xcol.xsense.o1)={vdd} v(xcol.xsense.o2)={vdd} v(xcol.xsense.x1)={vdd} v(xcol.xsense.x2)={vdd} v(xcol.xsense.q)=0 v(xcol.xsense.qb)={vdd}

.control
save out rbl xcol.xsense.ref vdd vref

* bisection on the sink current, so that RBL at SAE brackets the threshold
* Vectors live in the const plot because each tran opens a new plot.
setplot const
let low = 0
let high = 400u
let step = 0
let decided = vector(1)
while step < 12
  let middle = (low + high)/2
  alter isink pwl = [ 0 0 1.4n 0 1.45n $&middle 3.3n $&middle 3.35n 0 ]
  tran 10p 9.9n
  let last = length(time) - 1
  let decided[0] = v(out)[last] gt v(vdd)[last]/2
  destroy
  let low = low + (1 - decided)*(middle - low)
  let high = high - decided*(high - middle)
  let step = step + 1
end

* RBL and the sampled reference at SAE, on both sides of the threshold
alter isink pwl = [ 0 0 1.4n 0 1.45n $&high 3.3n $&high 3.35n 0 ]
tran 10p 3.6n
meas tran rbl_high find v(rbl) at=3.5n
meas tran ref_high find v(xcol.xsense.ref) at=3.5n
meas tran vref_bus find v(vref) at=3.5n
set rbl_high = "$&rbl_high"
set ref_high = "$&ref_high"
set vref_bus = "$&vref_bus"
alter isink pwl = [ 0 0 1.4n 0 1.45n $&low 3.3n $&low 3.35n 0 ]
tran 10p 3.6n
meas tran rbl_low find v(rbl) at=3.5n
meas tran ref_low find v(xcol.xsense.ref) at=3.5n
let offset_mv = 1000*(($rbl_high + rbl_low)/2 - $vref_bus)
let reference_error_mv = 1000*(($ref_high + ref_low)/2 - $vref_bus)
print offset_mv reference_error_mv
.endc
