* Read sense amplifier: sampled reference, StrongARM latch, SR latch
.subckt sense_amp rbl vref pre sae out vdd vss

* reference sample
xmpn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverse of pre, light load on pre
xmpp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about equal edges
xmtn vref preb ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one overlap of 0.84 on ref equals the two overlaps of xmdn on rbl
xmtp vref pre ref vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the precharge PMOS, so both inputs take the same charge when pre rises
xmdn rbl preb rbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, cancels the feedthrough of xmtn on the RBL side
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ node 35.8 fF against RBL 35.2 fF with the monitor at tt, so the kickback at SAE moves both inputs alike

* StrongARM
xmt tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ o1 and o2 split 0.3 ns after sae at ss_cold, small load on sae
xm1 x1 rbl tail vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.2 um2, pair sigma 5.5 mV from the kit mismatch model
xm2 x2 ref tail vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xm1
xm3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second offset term, about 5 mV input-referred
xm4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm3
xm5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ engages late, under 1 mV input-referred
xm6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm5
xr1 o1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset has the whole low half
xr2 o2 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xr1
xr3 x1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xr1
xr4 x2 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xr1

* output buffers
* o1 and o2 are buffered before the SR latch. Driven directly, the latch
* regenerates while both nodes dip and kicks back into the StrongARM, which
* made the offset depend on the previous result by some 20 mV.
xb1n r o1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small load on o1
xb1p r o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the latch PMOS
xb2n s o2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xb1n
xb2p s o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xb1p

* NOR latch, set when rbl was below ref
xq1 q r vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ reset pull-down
xq2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ hold
xq3 nq r vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, wide for the rise at ss_cold
xq4 q qb nq vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xq3
xqb1 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ set pull-down
xqb2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ hold
xqb3 nqb s vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xq3
xqb4 qb q nqb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xq3

* output
xo1 out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the sense_data wire
xo2 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal edges
.ends sense_amp
