* 3T gain cell: transmission-gate write port, NMOS storage and read device
.subckt bitcell wwl wwlb wbl rwl rbl vdd vss

* write gate
* The storage-node diffusions are drawn long on purpose. Their junctions add
* about 0.6 fF at zero bias, where each state needs it (the n+ one for a 0, the
* p+ one for a 1), so the closing charge and the RWL step move the node less.
xmwn wbl wwl sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64 $ long gate cuts subthreshold leakage into a stored 0
xmwp wbl wwlb sn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54 $ passes a full 1 without a boosted wordline

* storage and read
xmr rbl sn rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device keeps the RWL coupling into the node low
.ends bitcell
