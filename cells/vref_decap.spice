* Reference bus decoupling
.subckt vref_decap vref vss
xc vref vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF, settles the bus after each precharge
.ends vref_decap
