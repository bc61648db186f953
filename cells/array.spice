* 16 x 16 array with the estimated wire loads of the schematic
.subckt array wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 pre sae vref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd vss

* columns
xcolumn0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data0 pre sae vref out0 rbl0 wbl0 vdd vss column
xcolumn1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data1 pre sae vref out1 rbl1 wbl1 vdd vss column
xcolumn2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data2 pre sae vref out2 rbl2 wbl2 vdd vss column
xcolumn3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data3 pre sae vref out3 rbl3 wbl3 vdd vss column
xcolumn4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data4 pre sae vref out4 rbl4 wbl4 vdd vss column
xcolumn5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data5 pre sae vref out5 rbl5 wbl5 vdd vss column
xcolumn6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data6 pre sae vref out6 rbl6 wbl6 vdd vss column
xcolumn7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data7 pre sae vref out7 rbl7 wbl7 vdd vss column
xcolumn8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data8 pre sae vref out8 rbl8 wbl8 vdd vss column
xcolumn9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data9 pre sae vref out9 rbl9 wbl9 vdd vss column
xcolumn10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data10 pre sae vref out10 rbl10 wbl10 vdd vss column
xcolumn11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data11 pre sae vref out11 rbl11 wbl11 vdd vss column
xcolumn12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data12 pre sae vref out12 rbl12 wbl12 vdd vss column
xcolumn13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data13 pre sae vref out13 rbl13 wbl13 vdd vss column
xcolumn14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data14 pre sae vref out14 rbl14 wbl14 vdd vss column
xcolumn15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data15 pre sae vref out15 rbl15 wbl15 vdd vss column

* bitlines, 60 um at 0.15 fF/um; 1% of RBL couples to its own WBL and 1% to the next column's
cwbl0 wbl0 vss 9f
crbl0 rbl0 vss 8.82f
crbl_own0 rbl0 wbl0 0.09f
crbl_neighbour0 rbl0 wbl1 0.09f
cwbl1 wbl1 vss 9f
crbl1 rbl1 vss 8.82f
crbl_own1 rbl1 wbl1 0.09f
crbl_neighbour1 rbl1 wbl2 0.09f
cwbl2 wbl2 vss 9f
crbl2 rbl2 vss 8.82f
crbl_own2 rbl2 wbl2 0.09f
crbl_neighbour2 rbl2 wbl3 0.09f
cwbl3 wbl3 vss 9f
crbl3 rbl3 vss 8.82f
crbl_own3 rbl3 wbl3 0.09f
crbl_neighbour3 rbl3 wbl4 0.09f
cwbl4 wbl4 vss 9f
crbl4 rbl4 vss 8.82f
crbl_own4 rbl4 wbl4 0.09f
crbl_neighbour4 rbl4 wbl5 0.09f
cwbl5 wbl5 vss 9f
crbl5 rbl5 vss 8.82f
crbl_own5 rbl5 wbl5 0.09f
crbl_neighbour5 rbl5 wbl6 0.09f
cwbl6 wbl6 vss 9f
crbl6 rbl6 vss 8.82f
crbl_own6 rbl6 wbl6 0.09f
crbl_neighbour6 rbl6 wbl7 0.09f
cwbl7 wbl7 vss 9f
crbl7 rbl7 vss 8.82f
crbl_own7 rbl7 wbl7 0.09f
crbl_neighbour7 rbl7 wbl8 0.09f
cwbl8 wbl8 vss 9f
crbl8 rbl8 vss 8.82f
crbl_own8 rbl8 wbl8 0.09f
crbl_neighbour8 rbl8 wbl9 0.09f
cwbl9 wbl9 vss 9f
crbl9 rbl9 vss 8.82f
crbl_own9 rbl9 wbl9 0.09f
crbl_neighbour9 rbl9 wbl10 0.09f
cwbl10 wbl10 vss 9f
crbl10 rbl10 vss 8.82f
crbl_own10 rbl10 wbl10 0.09f
crbl_neighbour10 rbl10 wbl11 0.09f
cwbl11 wbl11 vss 9f
crbl11 rbl11 vss 8.82f
crbl_own11 rbl11 wbl11 0.09f
crbl_neighbour11 rbl11 wbl12 0.09f
cwbl12 wbl12 vss 9f
crbl12 rbl12 vss 8.82f
crbl_own12 rbl12 wbl12 0.09f
crbl_neighbour12 rbl12 wbl13 0.09f
cwbl13 wbl13 vss 9f
crbl13 rbl13 vss 8.82f
crbl_own13 rbl13 wbl13 0.09f
crbl_neighbour13 rbl13 wbl14 0.09f
cwbl14 wbl14 vss 9f
crbl14 rbl14 vss 8.82f
crbl_own14 rbl14 wbl14 0.09f
crbl_neighbour14 rbl14 wbl15 0.09f
cwbl15 wbl15 vss 9f
crbl15 rbl15 vss 8.82f
crbl_own15 rbl15 wbl15 0.09f
crbl_neighbour15 rbl15 wbl14 0.09f

* wordlines and buses, 75 um across the array
cwwl0 wwl0 vss 11.25f
cwwlb0 wwlb0 vss 11.25f
crwl0 rwl0 vss 11.25f
cwwl1 wwl1 vss 11.25f
cwwlb1 wwlb1 vss 11.25f
crwl1 rwl1 vss 11.25f
cwwl2 wwl2 vss 11.25f
cwwlb2 wwlb2 vss 11.25f
crwl2 rwl2 vss 11.25f
cwwl3 wwl3 vss 11.25f
cwwlb3 wwlb3 vss 11.25f
crwl3 rwl3 vss 11.25f
cwwl4 wwl4 vss 11.25f
cwwlb4 wwlb4 vss 11.25f
crwl4 rwl4 vss 11.25f
cwwl5 wwl5 vss 11.25f
cwwlb5 wwlb5 vss 11.25f
crwl5 rwl5 vss 11.25f
cwwl6 wwl6 vss 11.25f
cwwlb6 wwlb6 vss 11.25f
crwl6 rwl6 vss 11.25f
cwwl7 wwl7 vss 11.25f
cwwlb7 wwlb7 vss 11.25f
crwl7 rwl7 vss 11.25f
cwwl8 wwl8 vss 11.25f
cwwlb8 wwlb8 vss 11.25f
crwl8 rwl8 vss 11.25f
cwwl9 wwl9 vss 11.25f
cwwlb9 wwlb9 vss 11.25f
crwl9 rwl9 vss 11.25f
cwwl10 wwl10 vss 11.25f
cwwlb10 wwlb10 vss 11.25f
crwl10 rwl10 vss 11.25f
cwwl11 wwl11 vss 11.25f
cwwlb11 wwlb11 vss 11.25f
crwl11 rwl11 vss 11.25f
cwwl12 wwl12 vss 11.25f
cwwlb12 wwlb12 vss 11.25f
crwl12 rwl12 vss 11.25f
cwwl13 wwl13 vss 11.25f
cwwlb13 wwlb13 vss 11.25f
crwl13 rwl13 vss 11.25f
cwwl14 wwl14 vss 11.25f
cwwlb14 wwlb14 vss 11.25f
crwl14 rwl14 vss 11.25f
cwwl15 wwl15 vss 11.25f
cwwlb15 wwlb15 vss 11.25f
crwl15 rwl15 vss 11.25f
cpre pre vss 11.25f
csae sae vss 11.25f
cvref vref vss 11.25f
.ends array
