* Bitcell figures for the datasheet: node capacitance in hold and in a read, hold leakage of a 0

vdd vdd 0 {vdd}
vwwl wwl 0 0
vwwlb wwlb 0 {vdd}
vwbl wbl 0 {vdd}
vidle idle 0 {vdd}
vread read 0 0

* hold: RWL and RBL at vdd; read: RWL at ground, RBL at vdd
xhold wwl wwlb wbl idle idle vdd 0 bitcell
xread wwl wwlb wbl read idle vdd 0 bitcell
xleak wwl wwlb wbl idle idle vdd 0 bitcell

* 1 fC into each of the two probed nodes at 1 ns
ihold 0 xhold.sn pwl(0 0 1n 0 1.001n 10u 1.101n 10u 1.102n 0)
iread 0 xread.sn pwl(0 0 1n 0 1.001n 10u 1.101n 10u 1.102n 0)
.ic v(xhold.sn)=0.2 v(xread.sn)={vdd-0.6} v(xleak.sn)=0

.save v(xhold.sn) v(xread.sn) v(xleak.sn)
.tran 10p 2n
.control
run
meas tran hold_before find v(xhold.sn) at=0.9n
meas tran hold_after find v(xhold.sn) at=1.5n
meas tran read_before find v(xread.sn) at=0.9n
meas tran read_after find v(xread.sn) at=1.5n
let hold_node_ff = 1/(hold_after - hold_before)
let read_node_ff = 1/(read_after - read_before)
print hold_node_ff read_node_ff
set hold_node = "$&hold_node_ff"
tran 10n 20u
meas tran leak_rise find v(xleak.sn) at=20u
let leak_zero_pa = $hold_node*1e-15*leak_rise/20e-6*1e12
print leak_zero_pa
.endc
