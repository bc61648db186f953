* Retention: decision level found by reading, then the hold decay of all 16 cells
.include ../cells/column.spice
.include ../cells/replica.spice
.include vref.spice

* supplies and reference
vdd vdd 0 {vdd}
vccd vccd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k
xdecap vref 0 vref_decap

* Stimulus through the controller's output buffers, one of them shared by the idle selects.
* A search run reads row 2 (a 0) from 5 ns and then row 0, at the level under test, from 25 ns.
* The column's neighbouring WBL is its own, since no other column is simulated here.
.param hold_data=1 reading=1
vgo go_in 0 pwl(0 0 5n 0 5.1n {vdd*reading} 15n {vdd*reading} 15.1n 0 25n 0 25.1n {vdd*reading} 35n {vdd*reading} 35.1n 0)
vsel2 rsel_in2 0 pwl(0 0 5n 0 5.1n {vdd*reading} 15n {vdd*reading} 15.1n 0)
vsel0 rsel_in0 0 pwl(0 0 25n 0 25.1n {vdd*reading} 35n {vdd*reading} 35.1n 0)
vdata data_in 0 {vdd*hold_data}
xbgo go_in 0 0 vccd vccd read_go sky130_fd_sc_hd__buf_2
xbdata data_in 0 0 vccd vccd data sky130_fd_sc_hd__buf_2
xbidle 0 0 0 vccd vccd idle sky130_fd_sc_hd__buf_2
xbread0 rsel_in0 0 0 vccd vccd rsel0 sky130_fd_sc_hd__buf_2
xbread2 rsel_in2 0 0 vccd vccd rsel2 sky130_fd_sc_hd__buf_2

* row drivers, timer and column
xwwl0 idle wwl0 wwlb0 vdd 0 wwl_driver
xwwl1 idle wwl1 wwlb1 vdd 0 wwl_driver
xwwl2 idle wwl2 wwlb2 vdd 0 wwl_driver
xwwl3 idle wwl3 wwlb3 vdd 0 wwl_driver
xwwl4 idle wwl4 wwlb4 vdd 0 wwl_driver
xwwl5 idle wwl5 wwlb5 vdd 0 wwl_driver
xwwl6 idle wwl6 wwlb6 vdd 0 wwl_driver
xwwl7 idle wwl7 wwlb7 vdd 0 wwl_driver
xwwl8 idle wwl8 wwlb8 vdd 0 wwl_driver
xwwl9 idle wwl9 wwlb9 vdd 0 wwl_driver
xwwl10 idle wwl10 wwlb10 vdd 0 wwl_driver
xwwl11 idle wwl11 wwlb11 vdd 0 wwl_driver
xwwl12 idle wwl12 wwlb12 vdd 0 wwl_driver
xwwl13 idle wwl13 wwlb13 vdd 0 wwl_driver
xwwl14 idle wwl14 wwlb14 vdd 0 wwl_driver
xwwl15 idle wwl15 wwlb15 vdd 0 wwl_driver
xrwl0 rsel0 pre rwl0 vdd 0 rwl_driver
xrwl1 idle pre rwl1 vdd 0 rwl_driver
xrwl2 rsel2 pre rwl2 vdd 0 rwl_driver
xrwl3 idle pre rwl3 vdd 0 rwl_driver
xrwl4 idle pre rwl4 vdd 0 rwl_driver
xrwl5 idle pre rwl5 vdd 0 rwl_driver
xrwl6 idle pre rwl6 vdd 0 rwl_driver
xrwl7 idle pre rwl7 vdd 0 rwl_driver
xrwl8 idle pre rwl8 vdd 0 rwl_driver
xrwl9 idle pre rwl9 vdd 0 rwl_driver
xrwl10 idle pre rwl10 vdd 0 rwl_driver
xrwl11 idle pre rwl11 vdd 0 rwl_driver
xrwl12 idle pre rwl12 vdd 0 rwl_driver
xrwl13 idle pre rwl13 vdd 0 rwl_driver
xrwl14 idle pre rwl14 vdd 0 rwl_driver
xrwl15 idle pre rwl15 vdd 0 rwl_driver
xtimer read_go rbl_replica pre pre_replica sae vdd 0 sense_timer
xreplica pre_replica rbl_replica vdd 0 replica
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out rbl wbl vdd 0 column
* The other fifteen columns load pre and sae too: per column 0.7 fF of wire, 1.8 fF of
* precharge gate and 2.5 fF of amplifier on pre, 0.7 fF of wire and 4 fF of amplifier on sae.
cpre_rest pre 0 75f
csae_rest sae 0 70f

* storage nodes: checkerboard with 0 in the even rows (phase 0) or the odd rows (phase 1);
* in a search, cell 0 starts at fraction * vdd
.param phase=0 searching=1 fraction=0
.param sn0 = {searching ? fraction*vdd : (phase ? vdd : 0)}
.param sn1 = {((1+phase) % 2) ? vdd : 0}
.param sn2 = {((2+phase) % 2) ? vdd : 0}
.param sn3 = {((3+phase) % 2) ? vdd : 0}
.param sn4 = {((4+phase) % 2) ? vdd : 0}
.param sn5 = {((5+phase) % 2) ? vdd : 0}
.param sn6 = {((6+phase) % 2) ? vdd : 0}
.param sn7 = {((7+phase) % 2) ? vdd : 0}
.param sn8 = {((8+phase) % 2) ? vdd : 0}
.param sn9 = {((9+phase) % 2) ? vdd : 0}
.param sn10 = {((10+phase) % 2) ? vdd : 0}
.param sn11 = {((11+phase) % 2) ? vdd : 0}
.param sn12 = {((12+phase) % 2) ? vdd : 0}
.param sn13 = {((13+phase) % 2) ? vdd : 0}
.param sn14 = {((14+phase) % 2) ? vdd : 0}
.param sn15 = {((15+phase) % 2) ? vdd : 0}
.ic v(xcol.xcell0.sn)={sn0} v(xcol.xcell1.sn)={sn1} v(xcol.xcell2.sn)={sn2} v(xcol.xcell3.sn)={sn3} v(xcol.xcell4.sn)={sn4} v(xcol.xcell5.sn)={sn5} v(xcol.xcell6.sn)={sn6} v(xcol.xcell7.sn)={sn7} v(xcol.xcell8.sn)={sn8} v(xcol.xcell9.sn)={sn9} v(xcol.xcell10.sn)={sn10} v(xcol.xcell11.sn)={sn11} v(xcol.xcell12.sn)={sn12} v(xcol.xcell13.sn)={sn13} v(xcol.xcell14.sn)={sn14} v(xcol.xcell15.sn)={sn15}
.save v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn) v(out) v(vdd)

.control
* decision level: bisect cell 0's starting level; a level pinned at either rail means
* the read never flipped
alterparam fraction=0.5
reset
tran 0.1n 40n 0 0.5n
let vsupply = v(vdd)[0]
set vsupply = "$&vsupply"
set low = 0
set high = 1
repeat 8
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam fraction = $middle
  reset
  tran 0.1n 40n 0 0.5n
  if v(out)[length(v(out))-1] > $vsupply/2
    set high = $middle
  else
    set low = $middle
  end
end
let bracketed = ($low gt 0) * ($high lt 1)
if bracketed
  let decision_level_v = $vsupply*($low + $high)/2
  print decision_level_v
else
  echo no decision level: a cell at ground read as 1 or a cell at vdd read as 0
end

* hold decay, checkerboard and inverse, WBL at vdd then at ground
alterparam searching=0
alterparam reading=0
alterparam hold_data=1
alterparam phase=0
reset
tran 1u 4m 0 10u
write hold_vdd_a.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
alterparam phase=1
reset
tran 1u 4m 0 10u
write hold_vdd_b.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
alterparam hold_data=0
alterparam phase=0
reset
tran 1u 4m 0 10u
write hold_gnd_a.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
alterparam phase=1
reset
tran 1u 4m 0 10u
write hold_gnd_b.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
.endc
