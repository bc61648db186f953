* Read-bitline precharge
.subckt precharge pre rbl vdd
xmp rbl pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores 20 fF RBL within 20 mV in well under 8 ns at ss_cold
.ends precharge
