* SAE after the array read wordline falls, sense timer and replica with sixteen columns on pre and sae
.include ../cells/sense_timer.spice
.include ../cells/replica.spice
.include ../cells/rwl_driver.spice
.include ../cells/precharge.spice
.include ../cells/sense_amp.spice
.include ../cells/bitcell.spice
.include vref.spice

vdd vdd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k

* one read, read_go from the controller's output
vgo go_source 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
rgo go_source read_go 200
xtimer read_go rbl_replica pre pre_replica sae vdd 0 sense_timer
xreplica pre_replica rbl_replica vdd 0 replica

* read wordline drivers of the sixteen rows and two monitor rows, row 5 selected
vsel sel_source 0 {vdd}
rsel sel_source sel5 200
xrwl0 0 pre rwl0 vdd 0 rwl_driver
xrwl1 0 pre rwl1 vdd 0 rwl_driver
xrwl2 0 pre rwl2 vdd 0 rwl_driver
xrwl3 0 pre rwl3 vdd 0 rwl_driver
xrwl4 0 pre rwl4 vdd 0 rwl_driver
xrwl5 sel5 pre rwl5 vdd 0 rwl_driver
xrwl6 0 pre rwl6 vdd 0 rwl_driver
xrwl7 0 pre rwl7 vdd 0 rwl_driver
xrwl8 0 pre rwl8 vdd 0 rwl_driver
xrwl9 0 pre rwl9 vdd 0 rwl_driver
xrwl10 0 pre rwl10 vdd 0 rwl_driver
xrwl11 0 pre rwl11 vdd 0 rwl_driver
xrwl12 0 pre rwl12 vdd 0 rwl_driver
xrwl13 0 pre rwl13 vdd 0 rwl_driver
xrwl14 0 pre rwl14 vdd 0 rwl_driver
xrwl15 0 pre rwl15 vdd 0 rwl_driver
xrwl16 0 pre rwl16 vdd 0 rwl_driver
xrwl17 0 pre rwl17 vdd 0 rwl_driver

* Sixteen columns: precharge, amplifier and a cell of row 5 holding 1 on each
* RBL. The RBL stands in as the extracted column's, and pre and sae carry the
* wire of a bus across the array.
xpre0 pre rbl0 vdd precharge
xpre1 pre rbl1 vdd precharge
xpre2 pre rbl2 vdd precharge
xpre3 pre rbl3 vdd precharge
xpre4 pre rbl4 vdd precharge
xpre5 pre rbl5 vdd precharge
xpre6 pre rbl6 vdd precharge
xpre7 pre rbl7 vdd precharge
xpre8 pre rbl8 vdd precharge
xpre9 pre rbl9 vdd precharge
xpre10 pre rbl10 vdd precharge
xpre11 pre rbl11 vdd precharge
xpre12 pre rbl12 vdd precharge
xpre13 pre rbl13 vdd precharge
xpre14 pre rbl14 vdd precharge
xpre15 pre rbl15 vdd precharge
xsense0 rbl0 vref pre sae out0 vdd 0 sense_amp
xsense1 rbl1 vref pre sae out1 vdd 0 sense_amp
xsense2 rbl2 vref pre sae out2 vdd 0 sense_amp
xsense3 rbl3 vref pre sae out3 vdd 0 sense_amp
xsense4 rbl4 vref pre sae out4 vdd 0 sense_amp
xsense5 rbl5 vref pre sae out5 vdd 0 sense_amp
xsense6 rbl6 vref pre sae out6 vdd 0 sense_amp
xsense7 rbl7 vref pre sae out7 vdd 0 sense_amp
xsense8 rbl8 vref pre sae out8 vdd 0 sense_amp
xsense9 rbl9 vref pre sae out9 vdd 0 sense_amp
xsense10 rbl10 vref pre sae out10 vdd 0 sense_amp
xsense11 rbl11 vref pre sae out11 vdd 0 sense_amp
xsense12 rbl12 vref pre sae out12 vdd 0 sense_amp
xsense13 rbl13 vref pre sae out13 vdd 0 sense_amp
xsense14 rbl14 vref pre sae out14 vdd 0 sense_amp
xsense15 rbl15 vref pre sae out15 vdd 0 sense_amp
xcell0 vdd 0 vdd rwl5 rbl0 vdd 0 bitcell
xcell1 vdd 0 vdd rwl5 rbl1 vdd 0 bitcell
xcell2 vdd 0 vdd rwl5 rbl2 vdd 0 bitcell
xcell3 vdd 0 vdd rwl5 rbl3 vdd 0 bitcell
xcell4 vdd 0 vdd rwl5 rbl4 vdd 0 bitcell
xcell5 vdd 0 vdd rwl5 rbl5 vdd 0 bitcell
xcell6 vdd 0 vdd rwl5 rbl6 vdd 0 bitcell
xcell7 vdd 0 vdd rwl5 rbl7 vdd 0 bitcell
xcell8 vdd 0 vdd rwl5 rbl8 vdd 0 bitcell
xcell9 vdd 0 vdd rwl5 rbl9 vdd 0 bitcell
xcell10 vdd 0 vdd rwl5 rbl10 vdd 0 bitcell
xcell11 vdd 0 vdd rwl5 rbl11 vdd 0 bitcell
xcell12 vdd 0 vdd rwl5 rbl12 vdd 0 bitcell
xcell13 vdd 0 vdd rwl5 rbl13 vdd 0 bitcell
xcell14 vdd 0 vdd rwl5 rbl14 vdd 0 bitcell
xcell15 vdd 0 vdd rwl5 rbl15 vdd 0 bitcell
crbl0 rbl0 0 35f
crbl1 rbl1 0 35f
crbl2 rbl2 0 35f
crbl3 rbl3 0 35f
crbl4 rbl4 0 35f
crbl5 rbl5 0 35f
crbl6 rbl6 0 35f
crbl7 rbl7 0 35f
crbl8 rbl8 0 35f
crbl9 rbl9 0 35f
crbl10 rbl10 0 35f
crbl11 rbl11 0 35f
crbl12 rbl12 0 35f
crbl13 rbl13 0 35f
crbl14 rbl14 0 35f
crbl15 rbl15 0 35f
cpre pre 0 11f
csae sae 0 11f
crwl rwl5 0 11.25f

.save v(vdd) v(read_go) v(pre) v(pre_replica) v(rwl5) v(rbl_replica) v(sae)
.tran 10p 14n
.control
run
meas tran t_rwl when v(rwl5)={vdd/2} fall=1
meas tran t_sae when v(sae)={vdd/2} rise=1
let sae_delay_ns = (t_sae - t_rwl)*1e9
print sae_delay_ns
.endc
