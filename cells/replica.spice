* Replica column: one cell held at 1, read against twice a column's load
.subckt replica pre rbl_replica vdd vss

* drivers
xread vdd pre rwl vdd vss rwl_driver
xprecharge0 pre rbl_replica vdd precharge
xprecharge1 pre rbl_replica vdd precharge
* two idle sense amplifiers stand for the input load that RBL sees
xload0 rbl_replica vdd pre vss unused0 vdd vss sense_amp
xload1 rbl_replica vdd pre vss unused1 vdd vss sense_amp

* replica row
* Cell 0 is held at 1 through an open write gate. A gate that closed before
* each read, slowly enough to keep the node inside the models, would still be
* closing when the replica RWL falls, so the node is driven all the time and
* the load below sets the timing. The rest of the row holds 0 and loads RWL
* as an array row does. An idle 1 would clamp the replica bitline near
* vdd - Vt, above the detector's trip point.
xcell0 vdd vss vdd rwl rbl_replica vdd vss bitcell
xcell1 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell2 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell3 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell4 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell5 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell6 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell7 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell8 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell9 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell10 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell11 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell12 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell13 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell14 vdd vss vss rwl rbl_replica vdd vss bitcell
xcell15 vdd vss vss rwl rbl_replica vdd vss bitcell

* idle cells
xcell16 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell17 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell18 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell19 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell20 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell21 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell22 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell23 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell24 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell25 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell26 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell27 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell28 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell29 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell30 vdd vss vss vdd rbl_replica vdd vss bitcell
xcell31 vdd vss vss vdd rbl_replica vdd vss bitcell

* The bitline's and wordline's wire now come from the drawn replica's extraction.
.ends replica
