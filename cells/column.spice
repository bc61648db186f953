* One column: 16 bitcells, write driver, precharge and sense amplifier
.subckt column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out rbl wbl vdd vss

* periphery
xdriver data wbl vdd vss wbl_driver
xprecharge pre rbl vdd precharge
xsense rbl vref pre sae out vdd vss sense_amp

* cells
xcell0 wwl0 wwlb0 wbl rwl0 rbl vdd vss bitcell
xcell1 wwl1 wwlb1 wbl rwl1 rbl vdd vss bitcell
xcell2 wwl2 wwlb2 wbl rwl2 rbl vdd vss bitcell
xcell3 wwl3 wwlb3 wbl rwl3 rbl vdd vss bitcell
xcell4 wwl4 wwlb4 wbl rwl4 rbl vdd vss bitcell
xcell5 wwl5 wwlb5 wbl rwl5 rbl vdd vss bitcell
xcell6 wwl6 wwlb6 wbl rwl6 rbl vdd vss bitcell
xcell7 wwl7 wwlb7 wbl rwl7 rbl vdd vss bitcell
xcell8 wwl8 wwlb8 wbl rwl8 rbl vdd vss bitcell
xcell9 wwl9 wwlb9 wbl rwl9 rbl vdd vss bitcell
xcell10 wwl10 wwlb10 wbl rwl10 rbl vdd vss bitcell
xcell11 wwl11 wwlb11 wbl rwl11 rbl vdd vss bitcell
xcell12 wwl12 wwlb12 wbl rwl12 rbl vdd vss bitcell
xcell13 wwl13 wwlb13 wbl rwl13 rbl vdd vss bitcell
xcell14 wwl14 wwlb14 wbl rwl14 rbl vdd vss bitcell
xcell15 wwl15 wwlb15 wbl rwl15 rbl vdd vss bitcell
.ends column
