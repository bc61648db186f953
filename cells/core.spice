* Analog core: array, wordline drivers, read timing and vref decoupling
.subckt core wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 wsel16 wsel17 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 read_go vref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd vss

* wordline drivers, rows 16 and 17 for the monitors
xwwl0 wsel0 wwl0 wwlb0 vdd vss wwl_driver
xwwl1 wsel1 wwl1 wwlb1 vdd vss wwl_driver
xwwl2 wsel2 wwl2 wwlb2 vdd vss wwl_driver
xwwl3 wsel3 wwl3 wwlb3 vdd vss wwl_driver
xwwl4 wsel4 wwl4 wwlb4 vdd vss wwl_driver
xwwl5 wsel5 wwl5 wwlb5 vdd vss wwl_driver
xwwl6 wsel6 wwl6 wwlb6 vdd vss wwl_driver
xwwl7 wsel7 wwl7 wwlb7 vdd vss wwl_driver
xwwl8 wsel8 wwl8 wwlb8 vdd vss wwl_driver
xwwl9 wsel9 wwl9 wwlb9 vdd vss wwl_driver
xwwl10 wsel10 wwl10 wwlb10 vdd vss wwl_driver
xwwl11 wsel11 wwl11 wwlb11 vdd vss wwl_driver
xwwl12 wsel12 wwl12 wwlb12 vdd vss wwl_driver
xwwl13 wsel13 wwl13 wwlb13 vdd vss wwl_driver
xwwl14 wsel14 wwl14 wwlb14 vdd vss wwl_driver
xwwl15 wsel15 wwl15 wwlb15 vdd vss wwl_driver

xwwl16 wsel16 wwl16 wwlb16 vdd vss monitor_wwl_driver
xwwl17 wsel17 wwl17 wwlb17 vdd vss monitor_wwl_driver

xrwl0 rsel0 pre rwl0 vdd vss rwl_driver
xrwl1 rsel1 pre rwl1 vdd vss rwl_driver
xrwl2 rsel2 pre rwl2 vdd vss rwl_driver
xrwl3 rsel3 pre rwl3 vdd vss rwl_driver
xrwl4 rsel4 pre rwl4 vdd vss rwl_driver
xrwl5 rsel5 pre rwl5 vdd vss rwl_driver
xrwl6 rsel6 pre rwl6 vdd vss rwl_driver
xrwl7 rsel7 pre rwl7 vdd vss rwl_driver
xrwl8 rsel8 pre rwl8 vdd vss rwl_driver
xrwl9 rsel9 pre rwl9 vdd vss rwl_driver
xrwl10 rsel10 pre rwl10 vdd vss rwl_driver
xrwl11 rsel11 pre rwl11 vdd vss rwl_driver
xrwl12 rsel12 pre rwl12 vdd vss rwl_driver
xrwl13 rsel13 pre rwl13 vdd vss rwl_driver
xrwl14 rsel14 pre rwl14 vdd vss rwl_driver
xrwl15 rsel15 pre rwl15 vdd vss rwl_driver
xrwl16 rsel16 pre rwl16 vdd vss rwl_driver
xrwl17 rsel17 pre rwl17 vdd vss rwl_driver

* read timing
xtimer read_go rbl_replica pre pre_replica sae vdd vss sense_timer
xreplica pre_replica rbl_replica vdd vss replica
xdecap vref vss vref_decap

* array
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 pre sae vref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd vss array
.ends core
