* Eight drawn columns with their monitors, row drivers, timer and replica, for the retention model

* Included by the model's top decks, which set the mode parameters and the
* starting level of every storage node:
*   searching=1  reads rows 0 to 17 in the cycles that rise at 5 + 12r ns
*   searching=0  writes the opposite of wbl_hold into every row at 5 ns, holds
*                with every WBL at wbl_hold from 25 ns, and reads rows 0 to 17
*                from read_start on if reading=1
* Rows 16 (M1) and 17 (M0) are the monitors.
.include vref.spice
.param searching=1 wbl_hold=1 reading=0 read_start=5n
.param hold_level = {searching ? vdd : vdd*wbl_hold}
.param read_on = {(searching + reading) > 0 ? vdd : 0}
.param read_at = {searching ? 5n : read_start}

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k
xdecap vref 0 vref_decap

* cycle stimulus
* Selects and data come from sources with 100 ps edges through 500 Ohm, as in
* the whole-macro benches. The RWL and WWL drivers shape the lines themselves.
vgo go_in 0 pulse(0 {read_on} {read_at} 0.1n 0.1n 6.9n 12n 18)
rgo go_in read_go 500
vrsel0 rsel_in0 0 pulse(0 {read_on} {read_at + 0e-9} 0.1n 0.1n 6.9n 1)
rread0 rsel_in0 rsel0 500
vrsel1 rsel_in1 0 pulse(0 {read_on} {read_at + 12e-9} 0.1n 0.1n 6.9n 1)
rread1 rsel_in1 rsel1 500
vrsel2 rsel_in2 0 pulse(0 {read_on} {read_at + 24e-9} 0.1n 0.1n 6.9n 1)
rread2 rsel_in2 rsel2 500
vrsel3 rsel_in3 0 pulse(0 {read_on} {read_at + 36e-9} 0.1n 0.1n 6.9n 1)
rread3 rsel_in3 rsel3 500
vrsel4 rsel_in4 0 pulse(0 {read_on} {read_at + 48e-9} 0.1n 0.1n 6.9n 1)
rread4 rsel_in4 rsel4 500
vrsel5 rsel_in5 0 pulse(0 {read_on} {read_at + 60e-9} 0.1n 0.1n 6.9n 1)
rread5 rsel_in5 rsel5 500
vrsel6 rsel_in6 0 pulse(0 {read_on} {read_at + 72e-9} 0.1n 0.1n 6.9n 1)
rread6 rsel_in6 rsel6 500
vrsel7 rsel_in7 0 pulse(0 {read_on} {read_at + 84e-9} 0.1n 0.1n 6.9n 1)
rread7 rsel_in7 rsel7 500
vrsel8 rsel_in8 0 pulse(0 {read_on} {read_at + 96e-9} 0.1n 0.1n 6.9n 1)
rread8 rsel_in8 rsel8 500
vrsel9 rsel_in9 0 pulse(0 {read_on} {read_at + 108e-9} 0.1n 0.1n 6.9n 1)
rread9 rsel_in9 rsel9 500
vrsel10 rsel_in10 0 pulse(0 {read_on} {read_at + 120e-9} 0.1n 0.1n 6.9n 1)
rread10 rsel_in10 rsel10 500
vrsel11 rsel_in11 0 pulse(0 {read_on} {read_at + 132e-9} 0.1n 0.1n 6.9n 1)
rread11 rsel_in11 rsel11 500
vrsel12 rsel_in12 0 pulse(0 {read_on} {read_at + 144e-9} 0.1n 0.1n 6.9n 1)
rread12 rsel_in12 rsel12 500
vrsel13 rsel_in13 0 pulse(0 {read_on} {read_at + 156e-9} 0.1n 0.1n 6.9n 1)
rread13 rsel_in13 rsel13 500
vrsel14 rsel_in14 0 pulse(0 {read_on} {read_at + 168e-9} 0.1n 0.1n 6.9n 1)
rread14 rsel_in14 rsel14 500
vrsel15 rsel_in15 0 pulse(0 {read_on} {read_at + 180e-9} 0.1n 0.1n 6.9n 1)
rread15 rsel_in15 rsel15 500
vrsel16 rsel_in16 0 pulse(0 {read_on} {read_at + 192e-9} 0.1n 0.1n 6.9n 1)
rread16 rsel_in16 rsel16 500
vrsel17 rsel_in17 0 pulse(0 {read_on} {read_at + 204e-9} 0.1n 0.1n 6.9n 1)
rread17 rsel_in17 rsel17 500
vwsel wsel_in 0 pulse(0 {vdd*(1-searching)} 5n 0.1n 0.1n 9.9n 1)
rwrite wsel_in wsel 500
vdata data_in 0 pwl(0 {vdd} 5n {vdd} 5.1n {searching ? vdd : vdd*(1-wbl_hold)} 25n {searching ? vdd : vdd*(1-wbl_hold)} 25.1n {hold_level})
rdata data_in data 500

* The write gates close over 1.5 to 2.5 ns after the falling edge. Breakpoints
* 0.25 ns apart over that edge keep a written level from landing some 40 mV off
* under the coarse steps of a hold. A search moves them past its end.
vguide guide 0 pwl(0 0
+ 15n 0 15.25n 1 15.5n 0 15.75n 1 16n 0 16.25n 1 16.5n 0 16.75n 1 17n 0 17.25n 1 17.5n 0 17.75n 1 18n 0
+ ) td={searching ? 1 : 0}
rguide guide 0 1meg

* row drivers, timer and replica
xwwl0 wsel wwl0 wwlb0 vdd 0 wwl_driver
xwwl1 wsel wwl1 wwlb1 vdd 0 wwl_driver
xwwl2 wsel wwl2 wwlb2 vdd 0 wwl_driver
xwwl3 wsel wwl3 wwlb3 vdd 0 wwl_driver
xwwl4 wsel wwl4 wwlb4 vdd 0 wwl_driver
xwwl5 wsel wwl5 wwlb5 vdd 0 wwl_driver
xwwl6 wsel wwl6 wwlb6 vdd 0 wwl_driver
xwwl7 wsel wwl7 wwlb7 vdd 0 wwl_driver
xwwl8 wsel wwl8 wwlb8 vdd 0 wwl_driver
xwwl9 wsel wwl9 wwlb9 vdd 0 wwl_driver
xwwl10 wsel wwl10 wwlb10 vdd 0 wwl_driver
xwwl11 wsel wwl11 wwlb11 vdd 0 wwl_driver
xwwl12 wsel wwl12 wwlb12 vdd 0 wwl_driver
xwwl13 wsel wwl13 wwlb13 vdd 0 wwl_driver
xwwl14 wsel wwl14 wwlb14 vdd 0 wwl_driver
xwwl15 wsel wwl15 wwlb15 vdd 0 wwl_driver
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

* columns
xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out0 rbl0 wbl0 vdd 0 column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out1 rbl1 wbl1 vdd 0 column
xcol2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out2 rbl2 wbl2 vdd 0 column
xcol3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out3 rbl3 wbl3 vdd 0 column
xcol4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out4 rbl4 wbl4 vdd 0 column
xcol5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out5 rbl5 wbl5 vdd 0 column
xcol6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out6 rbl6 wbl6 vdd 0 column
xcol7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out7 rbl7 wbl7 vdd 0 column

* Monitors and their row drivers, after the columns so that every other device
* keeps the mismatch draw that it had without them.
xmon0 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl0 rbl0 vdd 0 monitor
xmon1 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl1 rbl1 vdd 0 monitor
xmon2 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl2 rbl2 vdd 0 monitor
xmon3 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl3 rbl3 vdd 0 monitor
xmon4 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl4 rbl4 vdd 0 monitor
xmon5 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl5 rbl5 vdd 0 monitor
xmon6 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl6 rbl6 vdd 0 monitor
xmon7 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl7 rbl7 vdd 0 monitor
* The core drives each monitor row with one driver sixteen times wwl_driver, so
* each monitor here has one wwl_driver, its sixteenth share.
xwwl16_0 wsel wwl16 wwlb16 vdd 0 wwl_driver
xwwl16_1 wsel wwl16 wwlb16 vdd 0 wwl_driver
xwwl16_2 wsel wwl16 wwlb16 vdd 0 wwl_driver
xwwl16_3 wsel wwl16 wwlb16 vdd 0 wwl_driver
xwwl16_4 wsel wwl16 wwlb16 vdd 0 wwl_driver
xwwl16_5 wsel wwl16 wwlb16 vdd 0 wwl_driver
xwwl16_6 wsel wwl16 wwlb16 vdd 0 wwl_driver
xwwl16_7 wsel wwl16 wwlb16 vdd 0 wwl_driver
xwwl17_0 wsel wwl17 wwlb17 vdd 0 wwl_driver
xwwl17_1 wsel wwl17 wwlb17 vdd 0 wwl_driver
xwwl17_2 wsel wwl17 wwlb17 vdd 0 wwl_driver
xwwl17_3 wsel wwl17 wwlb17 vdd 0 wwl_driver
xwwl17_4 wsel wwl17 wwlb17 vdd 0 wwl_driver
xwwl17_5 wsel wwl17 wwlb17 vdd 0 wwl_driver
xwwl17_6 wsel wwl17 wwlb17 vdd 0 wwl_driver
xwwl17_7 wsel wwl17 wwlb17 vdd 0 wwl_driver
xrwl16 rsel16 pre rwl16 vdd 0 rwl_driver
xrwl17 rsel17 pre rwl17 vdd 0 rwl_driver

* The other eight columns of the macro load the row and read buses, at 3.5 fF
* on each WWL and WWLB, 1.8 fF on RWL, 9 fF on pre and 8.5 fF on sae a column.
* The monitor rows' write drivers sit in each column and carry no other column.
cpre_rest pre 0 72f
csae_rest sae 0 68f
cwwl_rest0 wwl0 0 28f
cwwlb_rest0 wwlb0 0 27f
crwl_rest0 rwl0 0 14f
cwwl_rest1 wwl1 0 28f
cwwlb_rest1 wwlb1 0 27f
crwl_rest1 rwl1 0 14f
cwwl_rest2 wwl2 0 28f
cwwlb_rest2 wwlb2 0 27f
crwl_rest2 rwl2 0 14f
cwwl_rest3 wwl3 0 28f
cwwlb_rest3 wwlb3 0 27f
crwl_rest3 rwl3 0 14f
cwwl_rest4 wwl4 0 28f
cwwlb_rest4 wwlb4 0 27f
crwl_rest4 rwl4 0 14f
cwwl_rest5 wwl5 0 28f
cwwlb_rest5 wwlb5 0 27f
crwl_rest5 rwl5 0 14f
cwwl_rest6 wwl6 0 28f
cwwlb_rest6 wwlb6 0 27f
crwl_rest6 rwl6 0 14f
cwwl_rest7 wwl7 0 28f
cwwlb_rest7 wwlb7 0 27f
crwl_rest7 rwl7 0 14f
cwwl_rest8 wwl8 0 28f
cwwlb_rest8 wwlb8 0 27f
crwl_rest8 rwl8 0 14f
cwwl_rest9 wwl9 0 28f
cwwlb_rest9 wwlb9 0 27f
crwl_rest9 rwl9 0 14f
cwwl_rest10 wwl10 0 28f
cwwlb_rest10 wwlb10 0 27f
crwl_rest10 rwl10 0 14f
cwwl_rest11 wwl11 0 28f
cwwlb_rest11 wwlb11 0 27f
crwl_rest11 rwl11 0 14f
cwwl_rest12 wwl12 0 28f
cwwlb_rest12 wwlb12 0 27f
crwl_rest12 rwl12 0 14f
cwwl_rest13 wwl13 0 28f
cwwlb_rest13 wwlb13 0 27f
crwl_rest13 rwl13 0 14f
cwwl_rest14 wwl14 0 28f
cwwlb_rest14 wwlb14 0 27f
crwl_rest14 rwl14 0 14f
cwwl_rest15 wwl15 0 28f
cwwlb_rest15 wwlb15 0 27f
crwl_rest15 rwl15 0 14f
crwl_rest16 rwl16 0 14f
crwl_rest17 rwl17 0 14f

* storage nodes start at the levels that the top deck gives
.ic v(xcol0.xcell0_sn)={start_0_0} v(xcol0.xcell1_sn)={start_0_1} v(xcol0.xcell2_sn)={start_0_2} v(xcol0.xcell3_sn)={start_0_3}
+ v(xcol0.xcell4_sn)={start_0_4} v(xcol0.xcell5_sn)={start_0_5} v(xcol0.xcell6_sn)={start_0_6} v(xcol0.xcell7_sn)={start_0_7}
+ v(xcol0.xcell8_sn)={start_0_8} v(xcol0.xcell9_sn)={start_0_9} v(xcol0.xcell10_sn)={start_0_10} v(xcol0.xcell11_sn)={start_0_11}
+ v(xcol0.xcell12_sn)={start_0_12} v(xcol0.xcell13_sn)={start_0_13} v(xcol0.xcell14_sn)={start_0_14} v(xcol0.xcell15_sn)={start_0_15}
.ic v(xcol1.xcell0_sn)={start_1_0} v(xcol1.xcell1_sn)={start_1_1} v(xcol1.xcell2_sn)={start_1_2} v(xcol1.xcell3_sn)={start_1_3}
+ v(xcol1.xcell4_sn)={start_1_4} v(xcol1.xcell5_sn)={start_1_5} v(xcol1.xcell6_sn)={start_1_6} v(xcol1.xcell7_sn)={start_1_7}
+ v(xcol1.xcell8_sn)={start_1_8} v(xcol1.xcell9_sn)={start_1_9} v(xcol1.xcell10_sn)={start_1_10} v(xcol1.xcell11_sn)={start_1_11}
+ v(xcol1.xcell12_sn)={start_1_12} v(xcol1.xcell13_sn)={start_1_13} v(xcol1.xcell14_sn)={start_1_14} v(xcol1.xcell15_sn)={start_1_15}
.ic v(xcol2.xcell0_sn)={start_2_0} v(xcol2.xcell1_sn)={start_2_1} v(xcol2.xcell2_sn)={start_2_2} v(xcol2.xcell3_sn)={start_2_3}
+ v(xcol2.xcell4_sn)={start_2_4} v(xcol2.xcell5_sn)={start_2_5} v(xcol2.xcell6_sn)={start_2_6} v(xcol2.xcell7_sn)={start_2_7}
+ v(xcol2.xcell8_sn)={start_2_8} v(xcol2.xcell9_sn)={start_2_9} v(xcol2.xcell10_sn)={start_2_10} v(xcol2.xcell11_sn)={start_2_11}
+ v(xcol2.xcell12_sn)={start_2_12} v(xcol2.xcell13_sn)={start_2_13} v(xcol2.xcell14_sn)={start_2_14} v(xcol2.xcell15_sn)={start_2_15}
.ic v(xcol3.xcell0_sn)={start_3_0} v(xcol3.xcell1_sn)={start_3_1} v(xcol3.xcell2_sn)={start_3_2} v(xcol3.xcell3_sn)={start_3_3}
+ v(xcol3.xcell4_sn)={start_3_4} v(xcol3.xcell5_sn)={start_3_5} v(xcol3.xcell6_sn)={start_3_6} v(xcol3.xcell7_sn)={start_3_7}
+ v(xcol3.xcell8_sn)={start_3_8} v(xcol3.xcell9_sn)={start_3_9} v(xcol3.xcell10_sn)={start_3_10} v(xcol3.xcell11_sn)={start_3_11}
+ v(xcol3.xcell12_sn)={start_3_12} v(xcol3.xcell13_sn)={start_3_13} v(xcol3.xcell14_sn)={start_3_14} v(xcol3.xcell15_sn)={start_3_15}
.ic v(xcol4.xcell0_sn)={start_4_0} v(xcol4.xcell1_sn)={start_4_1} v(xcol4.xcell2_sn)={start_4_2} v(xcol4.xcell3_sn)={start_4_3}
+ v(xcol4.xcell4_sn)={start_4_4} v(xcol4.xcell5_sn)={start_4_5} v(xcol4.xcell6_sn)={start_4_6} v(xcol4.xcell7_sn)={start_4_7}
+ v(xcol4.xcell8_sn)={start_4_8} v(xcol4.xcell9_sn)={start_4_9} v(xcol4.xcell10_sn)={start_4_10} v(xcol4.xcell11_sn)={start_4_11}
+ v(xcol4.xcell12_sn)={start_4_12} v(xcol4.xcell13_sn)={start_4_13} v(xcol4.xcell14_sn)={start_4_14} v(xcol4.xcell15_sn)={start_4_15}
.ic v(xcol5.xcell0_sn)={start_5_0} v(xcol5.xcell1_sn)={start_5_1} v(xcol5.xcell2_sn)={start_5_2} v(xcol5.xcell3_sn)={start_5_3}
+ v(xcol5.xcell4_sn)={start_5_4} v(xcol5.xcell5_sn)={start_5_5} v(xcol5.xcell6_sn)={start_5_6} v(xcol5.xcell7_sn)={start_5_7}
+ v(xcol5.xcell8_sn)={start_5_8} v(xcol5.xcell9_sn)={start_5_9} v(xcol5.xcell10_sn)={start_5_10} v(xcol5.xcell11_sn)={start_5_11}
+ v(xcol5.xcell12_sn)={start_5_12} v(xcol5.xcell13_sn)={start_5_13} v(xcol5.xcell14_sn)={start_5_14} v(xcol5.xcell15_sn)={start_5_15}
.ic v(xcol6.xcell0_sn)={start_6_0} v(xcol6.xcell1_sn)={start_6_1} v(xcol6.xcell2_sn)={start_6_2} v(xcol6.xcell3_sn)={start_6_3}
+ v(xcol6.xcell4_sn)={start_6_4} v(xcol6.xcell5_sn)={start_6_5} v(xcol6.xcell6_sn)={start_6_6} v(xcol6.xcell7_sn)={start_6_7}
+ v(xcol6.xcell8_sn)={start_6_8} v(xcol6.xcell9_sn)={start_6_9} v(xcol6.xcell10_sn)={start_6_10} v(xcol6.xcell11_sn)={start_6_11}
+ v(xcol6.xcell12_sn)={start_6_12} v(xcol6.xcell13_sn)={start_6_13} v(xcol6.xcell14_sn)={start_6_14} v(xcol6.xcell15_sn)={start_6_15}
.ic v(xcol7.xcell0_sn)={start_7_0} v(xcol7.xcell1_sn)={start_7_1} v(xcol7.xcell2_sn)={start_7_2} v(xcol7.xcell3_sn)={start_7_3}
+ v(xcol7.xcell4_sn)={start_7_4} v(xcol7.xcell5_sn)={start_7_5} v(xcol7.xcell6_sn)={start_7_6} v(xcol7.xcell7_sn)={start_7_7}
+ v(xcol7.xcell8_sn)={start_7_8} v(xcol7.xcell9_sn)={start_7_9} v(xcol7.xcell10_sn)={start_7_10} v(xcol7.xcell11_sn)={start_7_11}
+ v(xcol7.xcell12_sn)={start_7_12} v(xcol7.xcell13_sn)={start_7_13} v(xcol7.xcell14_sn)={start_7_14} v(xcol7.xcell15_sn)={start_7_15}
.ic v(xmon0.sn16)={start_0_16} v(xmon0.sn17)={start_0_17}
.ic v(xmon1.sn16)={start_1_16} v(xmon1.sn17)={start_1_17}
.ic v(xmon2.sn16)={start_2_16} v(xmon2.sn17)={start_2_17}
.ic v(xmon3.sn16)={start_3_16} v(xmon3.sn17)={start_3_17}
.ic v(xmon4.sn16)={start_4_16} v(xmon4.sn17)={start_4_17}
.ic v(xmon5.sn16)={start_5_16} v(xmon5.sn17)={start_5_17}
.ic v(xmon6.sn16)={start_6_16} v(xmon6.sn17)={start_6_17}
.ic v(xmon7.sn16)={start_7_16} v(xmon7.sn17)={start_7_17}
