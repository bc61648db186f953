* Retention: every cell's own decision level found by reading, then the hold decay of the checkerboard written through the write port
.include ../cells/column.spice
.include ../cells/replica.spice
.include vref.spice

* supplies and reference
vdd vdd 0 {vdd}
vccd vccd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k
xdecap vref 0 vref_decap

* Row r is accessed in the cycle that rises at 5 + 20r ns, high for 10 ns. A search
* run reads the 16 rows in turn with every WBL at vdd. A hold run writes the
* checkerboard (0 in the even rows for phase 0, in the odd rows for phase 1), then
* WBL goes to the hold level at the next rising edge, 325 ns.
.param searching=1 phase=0 hold_data=1
.param bit0 = {(0+phase) % 2}
.param bit1 = {(1+phase) % 2}
.param bit2 = {(2+phase) % 2}
.param bit3 = {(3+phase) % 2}
.param bit4 = {(4+phase) % 2}
.param bit5 = {(5+phase) % 2}
.param bit6 = {(6+phase) % 2}
.param bit7 = {(7+phase) % 2}
.param bit8 = {(8+phase) % 2}
.param bit9 = {(9+phase) % 2}
.param bit10 = {(10+phase) % 2}
.param bit11 = {(11+phase) % 2}
.param bit12 = {(12+phase) % 2}
.param bit13 = {(13+phase) % 2}
.param bit14 = {(14+phase) % 2}
.param bit15 = {(15+phase) % 2}
.param data0 = {searching ? vdd : vdd*bit0}
.param data1 = {searching ? vdd : vdd*bit1}
.param data2 = {searching ? vdd : vdd*bit2}
.param data3 = {searching ? vdd : vdd*bit3}
.param data4 = {searching ? vdd : vdd*bit4}
.param data5 = {searching ? vdd : vdd*bit5}
.param data6 = {searching ? vdd : vdd*bit6}
.param data7 = {searching ? vdd : vdd*bit7}
.param data8 = {searching ? vdd : vdd*bit8}
.param data9 = {searching ? vdd : vdd*bit9}
.param data10 = {searching ? vdd : vdd*bit10}
.param data11 = {searching ? vdd : vdd*bit11}
.param data12 = {searching ? vdd : vdd*bit12}
.param data13 = {searching ? vdd : vdd*bit13}
.param data14 = {searching ? vdd : vdd*bit14}
.param data15 = {searching ? vdd : vdd*bit15}
.param hold_level = {searching ? vdd : vdd*hold_data}

* cycle stimulus through the controller's output buffers
vgo go_in 0 pulse(0 {vdd*searching} 5n 0.1n 0.1n 9.9n 20n 16)
vrsel0 rsel_in0 0 pulse(0 {vdd*searching} 5n 0.1n 0.1n 9.9n 1)
vrsel1 rsel_in1 0 pulse(0 {vdd*searching} 25n 0.1n 0.1n 9.9n 1)
vrsel2 rsel_in2 0 pulse(0 {vdd*searching} 45n 0.1n 0.1n 9.9n 1)
vrsel3 rsel_in3 0 pulse(0 {vdd*searching} 65n 0.1n 0.1n 9.9n 1)
vrsel4 rsel_in4 0 pulse(0 {vdd*searching} 85n 0.1n 0.1n 9.9n 1)
vrsel5 rsel_in5 0 pulse(0 {vdd*searching} 105n 0.1n 0.1n 9.9n 1)
vrsel6 rsel_in6 0 pulse(0 {vdd*searching} 125n 0.1n 0.1n 9.9n 1)
vrsel7 rsel_in7 0 pulse(0 {vdd*searching} 145n 0.1n 0.1n 9.9n 1)
vrsel8 rsel_in8 0 pulse(0 {vdd*searching} 165n 0.1n 0.1n 9.9n 1)
vrsel9 rsel_in9 0 pulse(0 {vdd*searching} 185n 0.1n 0.1n 9.9n 1)
vrsel10 rsel_in10 0 pulse(0 {vdd*searching} 205n 0.1n 0.1n 9.9n 1)
vrsel11 rsel_in11 0 pulse(0 {vdd*searching} 225n 0.1n 0.1n 9.9n 1)
vrsel12 rsel_in12 0 pulse(0 {vdd*searching} 245n 0.1n 0.1n 9.9n 1)
vrsel13 rsel_in13 0 pulse(0 {vdd*searching} 265n 0.1n 0.1n 9.9n 1)
vrsel14 rsel_in14 0 pulse(0 {vdd*searching} 285n 0.1n 0.1n 9.9n 1)
vrsel15 rsel_in15 0 pulse(0 {vdd*searching} 305n 0.1n 0.1n 9.9n 1)
vwsel0 wsel_in0 0 pulse(0 {vdd*(1-searching)} 5n 0.1n 0.1n 9.9n 1)
vwsel1 wsel_in1 0 pulse(0 {vdd*(1-searching)} 25n 0.1n 0.1n 9.9n 1)
vwsel2 wsel_in2 0 pulse(0 {vdd*(1-searching)} 45n 0.1n 0.1n 9.9n 1)
vwsel3 wsel_in3 0 pulse(0 {vdd*(1-searching)} 65n 0.1n 0.1n 9.9n 1)
vwsel4 wsel_in4 0 pulse(0 {vdd*(1-searching)} 85n 0.1n 0.1n 9.9n 1)
vwsel5 wsel_in5 0 pulse(0 {vdd*(1-searching)} 105n 0.1n 0.1n 9.9n 1)
vwsel6 wsel_in6 0 pulse(0 {vdd*(1-searching)} 125n 0.1n 0.1n 9.9n 1)
vwsel7 wsel_in7 0 pulse(0 {vdd*(1-searching)} 145n 0.1n 0.1n 9.9n 1)
vwsel8 wsel_in8 0 pulse(0 {vdd*(1-searching)} 165n 0.1n 0.1n 9.9n 1)
vwsel9 wsel_in9 0 pulse(0 {vdd*(1-searching)} 185n 0.1n 0.1n 9.9n 1)
vwsel10 wsel_in10 0 pulse(0 {vdd*(1-searching)} 205n 0.1n 0.1n 9.9n 1)
vwsel11 wsel_in11 0 pulse(0 {vdd*(1-searching)} 225n 0.1n 0.1n 9.9n 1)
vwsel12 wsel_in12 0 pulse(0 {vdd*(1-searching)} 245n 0.1n 0.1n 9.9n 1)
vwsel13 wsel_in13 0 pulse(0 {vdd*(1-searching)} 265n 0.1n 0.1n 9.9n 1)
vwsel14 wsel_in14 0 pulse(0 {vdd*(1-searching)} 285n 0.1n 0.1n 9.9n 1)
vwsel15 wsel_in15 0 pulse(0 {vdd*(1-searching)} 305n 0.1n 0.1n 9.9n 1)
vdata data_in 0 pwl(0 {vdd} 5n {vdd}
+ 5.1n {data0} 25n {data0} 25.1n {data1} 45n {data1} 45.1n {data2} 65n {data2} 65.1n {data3} 85n {data3}
+ 85.1n {data4} 105n {data4} 105.1n {data5} 125n {data5} 125.1n {data6} 145n {data6} 145.1n {data7} 165n {data7}
+ 165.1n {data8} 185n {data8} 185.1n {data9} 205n {data9} 205.1n {data10} 225n {data10} 225.1n {data11} 245n {data11}
+ 245.1n {data12} 265n {data12} 265.1n {data13} 285n {data13} 285.1n {data14} 305n {data14} 305.1n {data15} 325n {data15}
+ 325.1n {hold_level}
+ )
xbgo go_in 0 0 vccd vccd read_go sky130_fd_sc_hd__buf_2
xbdata data_in 0 0 vccd vccd data sky130_fd_sc_hd__buf_2
xbread0 rsel_in0 0 0 vccd vccd rsel0 sky130_fd_sc_hd__buf_2
xbread1 rsel_in1 0 0 vccd vccd rsel1 sky130_fd_sc_hd__buf_2
xbread2 rsel_in2 0 0 vccd vccd rsel2 sky130_fd_sc_hd__buf_2
xbread3 rsel_in3 0 0 vccd vccd rsel3 sky130_fd_sc_hd__buf_2
xbread4 rsel_in4 0 0 vccd vccd rsel4 sky130_fd_sc_hd__buf_2
xbread5 rsel_in5 0 0 vccd vccd rsel5 sky130_fd_sc_hd__buf_2
xbread6 rsel_in6 0 0 vccd vccd rsel6 sky130_fd_sc_hd__buf_2
xbread7 rsel_in7 0 0 vccd vccd rsel7 sky130_fd_sc_hd__buf_2
xbread8 rsel_in8 0 0 vccd vccd rsel8 sky130_fd_sc_hd__buf_2
xbread9 rsel_in9 0 0 vccd vccd rsel9 sky130_fd_sc_hd__buf_2
xbread10 rsel_in10 0 0 vccd vccd rsel10 sky130_fd_sc_hd__buf_2
xbread11 rsel_in11 0 0 vccd vccd rsel11 sky130_fd_sc_hd__buf_2
xbread12 rsel_in12 0 0 vccd vccd rsel12 sky130_fd_sc_hd__buf_2
xbread13 rsel_in13 0 0 vccd vccd rsel13 sky130_fd_sc_hd__buf_2
xbread14 rsel_in14 0 0 vccd vccd rsel14 sky130_fd_sc_hd__buf_2
xbread15 rsel_in15 0 0 vccd vccd rsel15 sky130_fd_sc_hd__buf_2
xbwrite0 wsel_in0 0 0 vccd vccd wsel0 sky130_fd_sc_hd__buf_2
xbwrite1 wsel_in1 0 0 vccd vccd wsel1 sky130_fd_sc_hd__buf_2
xbwrite2 wsel_in2 0 0 vccd vccd wsel2 sky130_fd_sc_hd__buf_2
xbwrite3 wsel_in3 0 0 vccd vccd wsel3 sky130_fd_sc_hd__buf_2
xbwrite4 wsel_in4 0 0 vccd vccd wsel4 sky130_fd_sc_hd__buf_2
xbwrite5 wsel_in5 0 0 vccd vccd wsel5 sky130_fd_sc_hd__buf_2
xbwrite6 wsel_in6 0 0 vccd vccd wsel6 sky130_fd_sc_hd__buf_2
xbwrite7 wsel_in7 0 0 vccd vccd wsel7 sky130_fd_sc_hd__buf_2
xbwrite8 wsel_in8 0 0 vccd vccd wsel8 sky130_fd_sc_hd__buf_2
xbwrite9 wsel_in9 0 0 vccd vccd wsel9 sky130_fd_sc_hd__buf_2
xbwrite10 wsel_in10 0 0 vccd vccd wsel10 sky130_fd_sc_hd__buf_2
xbwrite11 wsel_in11 0 0 vccd vccd wsel11 sky130_fd_sc_hd__buf_2
xbwrite12 wsel_in12 0 0 vccd vccd wsel12 sky130_fd_sc_hd__buf_2
xbwrite13 wsel_in13 0 0 vccd vccd wsel13 sky130_fd_sc_hd__buf_2
xbwrite14 wsel_in14 0 0 vccd vccd wsel14 sky130_fd_sc_hd__buf_2
xbwrite15 wsel_in15 0 0 vccd vccd wsel15 sky130_fd_sc_hd__buf_2

* row drivers, timer and column
xwwl0 wsel0 wwl0 wwlb0 vdd 0 wwl_driver
xwwl1 wsel1 wwl1 wwlb1 vdd 0 wwl_driver
xwwl2 wsel2 wwl2 wwlb2 vdd 0 wwl_driver
xwwl3 wsel3 wwl3 wwlb3 vdd 0 wwl_driver
xwwl4 wsel4 wwl4 wwlb4 vdd 0 wwl_driver
xwwl5 wsel5 wwl5 wwlb5 vdd 0 wwl_driver
xwwl6 wsel6 wwl6 wwlb6 vdd 0 wwl_driver
xwwl7 wsel7 wwl7 wwlb7 vdd 0 wwl_driver
xwwl8 wsel8 wwl8 wwlb8 vdd 0 wwl_driver
xwwl9 wsel9 wwl9 wwlb9 vdd 0 wwl_driver
xwwl10 wsel10 wwl10 wwlb10 vdd 0 wwl_driver
xwwl11 wsel11 wwl11 wwlb11 vdd 0 wwl_driver
xwwl12 wsel12 wwl12 wwlb12 vdd 0 wwl_driver
xwwl13 wsel13 wwl13 wwlb13 vdd 0 wwl_driver
xwwl14 wsel14 wwl14 wwlb14 vdd 0 wwl_driver
xwwl15 wsel15 wwl15 wwlb15 vdd 0 wwl_driver
xrwl0 rsel0 pre rwl0 vdd 0 rwl_driver
xrwl1 rsel1 pre rwl1 vdd 0 rwl_driver
xrwl2 rsel2 pre rwl2 vdd 0 rwl_driver
xrwl3 rsel3 pre rwl3 vdd 0 rwl_driver
xrwl4 rsel4 pre rwl4 vdd 0 rwl_driver
xrwl5 rsel5 pre rwl5 vdd 0 rwl_driver
xrwl6 rsel6 pre rwl6 vdd 0 rwl_driver
xrwl7 rsel7 pre rwl7 vdd 0 rwl_driver
xrwl8 rsel8 pre rwl8 vdd 0 rwl_driver
xrwl9 rsel9 pre rwl9 vdd 0 rwl_driver
xrwl10 rsel10 pre rwl10 vdd 0 rwl_driver
xrwl11 rsel11 pre rwl11 vdd 0 rwl_driver
xrwl12 rsel12 pre rwl12 vdd 0 rwl_driver
xrwl13 rsel13 pre rwl13 vdd 0 rwl_driver
xrwl14 rsel14 pre rwl14 vdd 0 rwl_driver
xrwl15 rsel15 pre rwl15 vdd 0 rwl_driver
xtimer read_go rbl_replica pre pre_replica sae vdd 0 sense_timer
xreplica pre_replica rbl_replica vdd 0 replica
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out rbl wbl vdd 0 column

* The other fifteen columns' devices on pre and sae: per column 1.8 fF of precharge
* gate and 2.5 fF of amplifier on pre, 4 fF of amplifier on sae.
cpre_rest pre 0 64.5f
csae_rest sae 0 60f

* Estimated wire loads of the schematic column, 60 um bitlines and 75 um
* wordlines and buses at 0.15 fF/um, 1% of RBL coupled to WBL. They go once the
* extracted column is simulated here.
cwbl wbl 0 9f
crbl rbl 0 8.82f
crbl_wbl rbl wbl 0.09f
cwwl0 wwl0 0 11.25f
cwwlb0 wwlb0 0 11.25f
crwl0 rwl0 0 11.25f
cwwl1 wwl1 0 11.25f
cwwlb1 wwlb1 0 11.25f
crwl1 rwl1 0 11.25f
cwwl2 wwl2 0 11.25f
cwwlb2 wwlb2 0 11.25f
crwl2 rwl2 0 11.25f
cwwl3 wwl3 0 11.25f
cwwlb3 wwlb3 0 11.25f
crwl3 rwl3 0 11.25f
cwwl4 wwl4 0 11.25f
cwwlb4 wwlb4 0 11.25f
crwl4 rwl4 0 11.25f
cwwl5 wwl5 0 11.25f
cwwlb5 wwlb5 0 11.25f
crwl5 rwl5 0 11.25f
cwwl6 wwl6 0 11.25f
cwwlb6 wwlb6 0 11.25f
crwl6 rwl6 0 11.25f
cwwl7 wwl7 0 11.25f
cwwlb7 wwlb7 0 11.25f
crwl7 rwl7 0 11.25f
cwwl8 wwl8 0 11.25f
cwwlb8 wwlb8 0 11.25f
crwl8 rwl8 0 11.25f
cwwl9 wwl9 0 11.25f
cwwlb9 wwlb9 0 11.25f
crwl9 rwl9 0 11.25f
cwwl10 wwl10 0 11.25f
cwwlb10 wwlb10 0 11.25f
crwl10 rwl10 0 11.25f
cwwl11 wwl11 0 11.25f
cwwlb11 wwlb11 0 11.25f
crwl11 rwl11 0 11.25f
cwwl12 wwl12 0 11.25f
cwwlb12 wwlb12 0 11.25f
crwl12 rwl12 0 11.25f
cwwl13 wwl13 0 11.25f
cwwlb13 wwlb13 0 11.25f
crwl13 rwl13 0 11.25f
cwwl14 wwl14 0 11.25f
cwwlb14 wwlb14 0 11.25f
crwl14 rwl14 0 11.25f
cwwl15 wwl15 0 11.25f
cwwlb15 wwlb15 0 11.25f
crwl15 rwl15 0 11.25f
cpre pre 0 11.25f
csae sae 0 11.25f
cvref vref 0 11.25f

* Storage nodes: in a search each cell starts at its own trial fraction of vdd, and
* in a hold run at the opposite of the bit that is written, so the write must move it.
.param fraction0=0.5 fraction1=0.5 fraction2=0.5 fraction3=0.5 fraction4=0.5 fraction5=0.5 fraction6=0.5 fraction7=0.5
.param fraction8=0.5 fraction9=0.5 fraction10=0.5 fraction11=0.5 fraction12=0.5 fraction13=0.5 fraction14=0.5 fraction15=0.5
.param start0 = {searching ? fraction0*vdd : (1-bit0)*vdd}
.param start1 = {searching ? fraction1*vdd : (1-bit1)*vdd}
.param start2 = {searching ? fraction2*vdd : (1-bit2)*vdd}
.param start3 = {searching ? fraction3*vdd : (1-bit3)*vdd}
.param start4 = {searching ? fraction4*vdd : (1-bit4)*vdd}
.param start5 = {searching ? fraction5*vdd : (1-bit5)*vdd}
.param start6 = {searching ? fraction6*vdd : (1-bit6)*vdd}
.param start7 = {searching ? fraction7*vdd : (1-bit7)*vdd}
.param start8 = {searching ? fraction8*vdd : (1-bit8)*vdd}
.param start9 = {searching ? fraction9*vdd : (1-bit9)*vdd}
.param start10 = {searching ? fraction10*vdd : (1-bit10)*vdd}
.param start11 = {searching ? fraction11*vdd : (1-bit11)*vdd}
.param start12 = {searching ? fraction12*vdd : (1-bit12)*vdd}
.param start13 = {searching ? fraction13*vdd : (1-bit13)*vdd}
.param start14 = {searching ? fraction14*vdd : (1-bit14)*vdd}
.param start15 = {searching ? fraction15*vdd : (1-bit15)*vdd}
.ic v(xcol.xcell0.sn)={start0} v(xcol.xcell1.sn)={start1} v(xcol.xcell2.sn)={start2} v(xcol.xcell3.sn)={start3}
+ v(xcol.xcell4.sn)={start4} v(xcol.xcell5.sn)={start5} v(xcol.xcell6.sn)={start6} v(xcol.xcell7.sn)={start7}
+ v(xcol.xcell8.sn)={start8} v(xcol.xcell9.sn)={start9} v(xcol.xcell10.sn)={start10} v(xcol.xcell11.sn)={start11}
+ v(xcol.xcell12.sn)={start12} v(xcol.xcell13.sn)={start13} v(xcol.xcell14.sn)={start14} v(xcol.xcell15.sn)={start15}
.save v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn) v(out) v(sae) v(vdd)


.control
* Decision level search. Each step reads rows 0 to 15 in turn, every cell starting
* at the middle of its own bracket, and halves every bracket at once. Eight steps
* leave a bracket of vdd/256. The level is taken from the node just before its
* read, so the leakage in the cycles ahead of it is included.
let low = vector(16)*0
let high = vector(16)*0 + 1
let node_low = vector(16)*0
let node_high = vector(16)*0
let faults = 0
repeat 8
  let middle = (low + high)/2
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trial = middle[$cell]
    alterparam fraction$cell = $&trial
  end
  reset
  tran 0.1n 325n 0 0.5n
  let vsupply = v(vdd)[0]

  * out is sampled 1 ns before the next cycle, SAE 0.5 ns before read_go falls
  let read = vector(16)*0
  let at_edge = vector(16)*0
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let edge = 5e-9 + 20e-9*$cell
    let at_edge[$cell] = length(time)*mean(time lt edge)
    let at_enable = length(time)*mean(time lt (edge + 9.5e-9))
    let at_sample = length(time)*mean(time lt (edge + 19e-9))
    let read[$cell] = v(out)[at_sample] gt vsupply/2
    let faults = faults + (v(sae)[at_enable] lt vsupply/2)
    let faults = faults + (abs(v(out)[at_sample] - vsupply/2) lt 0.3*vsupply)
  end
  let node = vector(16)*0
  let node[0] = v(xcol.xcell0.sn)[at_edge[0]]
  let node[1] = v(xcol.xcell1.sn)[at_edge[1]]
  let node[2] = v(xcol.xcell2.sn)[at_edge[2]]
  let node[3] = v(xcol.xcell3.sn)[at_edge[3]]
  let node[4] = v(xcol.xcell4.sn)[at_edge[4]]
  let node[5] = v(xcol.xcell5.sn)[at_edge[5]]
  let node[6] = v(xcol.xcell6.sn)[at_edge[6]]
  let node[7] = v(xcol.xcell7.sn)[at_edge[7]]
  let node[8] = v(xcol.xcell8.sn)[at_edge[8]]
  let node[9] = v(xcol.xcell9.sn)[at_edge[9]]
  let node[10] = v(xcol.xcell10.sn)[at_edge[10]]
  let node[11] = v(xcol.xcell11.sn)[at_edge[11]]
  let node[12] = v(xcol.xcell12.sn)[at_edge[12]]
  let node[13] = v(xcol.xcell13.sn)[at_edge[13]]
  let node[14] = v(xcol.xcell14.sn)[at_edge[14]]
  let node[15] = v(xcol.xcell15.sn)[at_edge[15]]
  let high = read*middle + (1 - read)*high
  let low = read*low + (1 - read)*middle
  let node_high = read*node + (1 - read)*node_high
  let node_low = read*node_low + (1 - read)*node
end

* A bracket still at a rail means a cell at ground read as 1 or a cell at vdd as 0.
if faults > 0
  echo no decision level: a read without SAE or with the output between the rails
else
  let found = (low gt 0)*(high lt 1)
  let level = (node_low + node_high)/2
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if found[$cell]
      let decision_level_v$cell = level[$cell]
      print decision_level_v$cell
    else
      echo no decision level for cell $cell: its bracket is pinned at a rail
    end
  end
  if vecmin(found) > 0
    let decision_level_lowest_v = vecmin(level)
    let decision_level_highest_v = vecmax(level)
    print decision_level_lowest_v decision_level_highest_v
  end
end

* Hold decay: write the checkerboard or its inverse, then hold for 4 ms with every
* WBL at vdd (the 0s decay) and at ground (the 1s decay). The record starts at
* 330 ns, once WBL has reached its hold level.
alterparam searching=0
alterparam hold_data=1
alterparam phase=0
reset
tran 1u 4.00033m 330n 10u
write hold_vdd_a.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
alterparam phase=1
reset
tran 1u 4.00033m 330n 10u
write hold_vdd_b.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
alterparam hold_data=0
alterparam phase=0
reset
tran 1u 4.00033m 330n 10u
write hold_gnd_a.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
alterparam phase=1
reset
tran 1u 4.00033m 330n 10u
write hold_gnd_b.raw v(xcol.xcell0.sn) v(xcol.xcell1.sn) v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xcell4.sn) v(xcol.xcell5.sn) v(xcol.xcell6.sn) v(xcol.xcell7.sn) v(xcol.xcell8.sn) v(xcol.xcell9.sn) v(xcol.xcell10.sn) v(xcol.xcell11.sn) v(xcol.xcell12.sn) v(xcol.xcell13.sn) v(xcol.xcell14.sn) v(xcol.xcell15.sn)
.endc
