Coop controller smoke test: coop_ctrl in d_cosim against a stand-in core of kit buffers

* Port order of the cosimulated hosts (ctrl_smoke_host, pattern_host and
* power_host alike), each bus most significant bit first:
*   inputs   clk sense_data[15:0]
*   outputs  write_row[15:0] read_row[15:0] wbl_data[15:0] read_go
* The stand-in core returns the buffered write bitlines as sense data, so a
* read returns the word written in its own cycle.

.param vdd=1.8
.csparam half_vdd = {vdd/2}

vccd vccd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 1k
cclk clk 0 5f

* The 0.3 ns output delay sits in d_buffers and d_cosim releases its outputs
* at once. With the delay in d_cosim itself, runs with short time steps
* stopped on "Timestep too small" just after an output change.
.model controller_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl_smoke.vvp"] delay=1p
.model output_delay d_buffer rise_delay=0.3n fall_delay=0.3n input_load=0
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* output buffer with its load
.subckt driven_line in out vccd
xbuffer in 0 0 vccd vccd out sky130_fd_sc_hd__buf_2
cload out 0 5f
.ends

aclock [clk] [clk_d] to_digital

acontroller
+ [clk_d
+  sense_d15 sense_d14 sense_d13 sense_d12 sense_d11 sense_d10 sense_d9 sense_d8
+  sense_d7 sense_d6 sense_d5 sense_d4 sense_d3 sense_d2 sense_d1 sense_d0]
+ [write_row_q15 write_row_q14 write_row_q13 write_row_q12 write_row_q11 write_row_q10 write_row_q9 write_row_q8
+  write_row_q7 write_row_q6 write_row_q5 write_row_q4 write_row_q3 write_row_q2 write_row_q1 write_row_q0
+  read_row_q15 read_row_q14 read_row_q13 read_row_q12 read_row_q11 read_row_q10 read_row_q9 read_row_q8
+  read_row_q7 read_row_q6 read_row_q5 read_row_q4 read_row_q3 read_row_q2 read_row_q1 read_row_q0
+  wbl_q15 wbl_q14 wbl_q13 wbl_q12 wbl_q11 wbl_q10 wbl_q9 wbl_q8
+  wbl_q7 wbl_q6 wbl_q5 wbl_q4 wbl_q3 wbl_q2 wbl_q1 wbl_q0
+  read_go_q]
+ controller_image

* output delays
adelay_write_row_d15 write_row_q15 write_row_d15 output_delay
adelay_write_row_d14 write_row_q14 write_row_d14 output_delay
adelay_write_row_d13 write_row_q13 write_row_d13 output_delay
adelay_write_row_d12 write_row_q12 write_row_d12 output_delay
adelay_write_row_d11 write_row_q11 write_row_d11 output_delay
adelay_write_row_d10 write_row_q10 write_row_d10 output_delay
adelay_write_row_d9 write_row_q9 write_row_d9 output_delay
adelay_write_row_d8 write_row_q8 write_row_d8 output_delay
adelay_write_row_d7 write_row_q7 write_row_d7 output_delay
adelay_write_row_d6 write_row_q6 write_row_d6 output_delay
adelay_write_row_d5 write_row_q5 write_row_d5 output_delay
adelay_write_row_d4 write_row_q4 write_row_d4 output_delay
adelay_write_row_d3 write_row_q3 write_row_d3 output_delay
adelay_write_row_d2 write_row_q2 write_row_d2 output_delay
adelay_write_row_d1 write_row_q1 write_row_d1 output_delay
adelay_write_row_d0 write_row_q0 write_row_d0 output_delay
adelay_read_row_d15 read_row_q15 read_row_d15 output_delay
adelay_read_row_d14 read_row_q14 read_row_d14 output_delay
adelay_read_row_d13 read_row_q13 read_row_d13 output_delay
adelay_read_row_d12 read_row_q12 read_row_d12 output_delay
adelay_read_row_d11 read_row_q11 read_row_d11 output_delay
adelay_read_row_d10 read_row_q10 read_row_d10 output_delay
adelay_read_row_d9 read_row_q9 read_row_d9 output_delay
adelay_read_row_d8 read_row_q8 read_row_d8 output_delay
adelay_read_row_d7 read_row_q7 read_row_d7 output_delay
adelay_read_row_d6 read_row_q6 read_row_d6 output_delay
adelay_read_row_d5 read_row_q5 read_row_d5 output_delay
adelay_read_row_d4 read_row_q4 read_row_d4 output_delay
adelay_read_row_d3 read_row_q3 read_row_d3 output_delay
adelay_read_row_d2 read_row_q2 read_row_d2 output_delay
adelay_read_row_d1 read_row_q1 read_row_d1 output_delay
adelay_read_row_d0 read_row_q0 read_row_d0 output_delay
adelay_wbl_d15 wbl_q15 wbl_d15 output_delay
adelay_wbl_d14 wbl_q14 wbl_d14 output_delay
adelay_wbl_d13 wbl_q13 wbl_d13 output_delay
adelay_wbl_d12 wbl_q12 wbl_d12 output_delay
adelay_wbl_d11 wbl_q11 wbl_d11 output_delay
adelay_wbl_d10 wbl_q10 wbl_d10 output_delay
adelay_wbl_d9 wbl_q9 wbl_d9 output_delay
adelay_wbl_d8 wbl_q8 wbl_d8 output_delay
adelay_wbl_d7 wbl_q7 wbl_d7 output_delay
adelay_wbl_d6 wbl_q6 wbl_d6 output_delay
adelay_wbl_d5 wbl_q5 wbl_d5 output_delay
adelay_wbl_d4 wbl_q4 wbl_d4 output_delay
adelay_wbl_d3 wbl_q3 wbl_d3 output_delay
adelay_wbl_d2 wbl_q2 wbl_d2 output_delay
adelay_wbl_d1 wbl_q1 wbl_d1 output_delay
adelay_wbl_d0 wbl_q0 wbl_d0 output_delay
adelay_read_go_d read_go_q read_go_d output_delay

* bridges into the output buffers
aselects
+ [write_row_d15 write_row_d14 write_row_d13 write_row_d12 write_row_d11 write_row_d10 write_row_d9 write_row_d8
+  write_row_d7 write_row_d6 write_row_d5 write_row_d4 write_row_d3 write_row_d2 write_row_d1 write_row_d0
+  read_row_d15 read_row_d14 read_row_d13 read_row_d12 read_row_d11 read_row_d10 read_row_d9 read_row_d8
+  read_row_d7 read_row_d6 read_row_d5 read_row_d4 read_row_d3 read_row_d2 read_row_d1 read_row_d0
+  read_go_d]
+ [write_row_in15 write_row_in14 write_row_in13 write_row_in12 write_row_in11 write_row_in10 write_row_in9 write_row_in8
+  write_row_in7 write_row_in6 write_row_in5 write_row_in4 write_row_in3 write_row_in2 write_row_in1 write_row_in0
+  read_row_in15 read_row_in14 read_row_in13 read_row_in12 read_row_in11 read_row_in10 read_row_in9 read_row_in8
+  read_row_in7 read_row_in6 read_row_in5 read_row_in4 read_row_in3 read_row_in2 read_row_in1 read_row_in0
+  read_go_in]
+ to_analog
awbl
+ [wbl_d15 wbl_d14 wbl_d13 wbl_d12 wbl_d11 wbl_d10 wbl_d9 wbl_d8
+  wbl_d7 wbl_d6 wbl_d5 wbl_d4 wbl_d3 wbl_d2 wbl_d1 wbl_d0]
+ [wbl_in15 wbl_in14 wbl_in13 wbl_in12 wbl_in11 wbl_in10 wbl_in9 wbl_in8
+  wbl_in7 wbl_in6 wbl_in5 wbl_in4 wbl_in3 wbl_in2 wbl_in1 wbl_in0]
+ to_analog

* output buffers
xwrite_row0 write_row_in0 write_row0 vccd driven_line
xwrite_row1 write_row_in1 write_row1 vccd driven_line
xwrite_row2 write_row_in2 write_row2 vccd driven_line
xwrite_row3 write_row_in3 write_row3 vccd driven_line
xwrite_row4 write_row_in4 write_row4 vccd driven_line
xwrite_row5 write_row_in5 write_row5 vccd driven_line
xwrite_row6 write_row_in6 write_row6 vccd driven_line
xwrite_row7 write_row_in7 write_row7 vccd driven_line
xwrite_row8 write_row_in8 write_row8 vccd driven_line
xwrite_row9 write_row_in9 write_row9 vccd driven_line
xwrite_row10 write_row_in10 write_row10 vccd driven_line
xwrite_row11 write_row_in11 write_row11 vccd driven_line
xwrite_row12 write_row_in12 write_row12 vccd driven_line
xwrite_row13 write_row_in13 write_row13 vccd driven_line
xwrite_row14 write_row_in14 write_row14 vccd driven_line
xwrite_row15 write_row_in15 write_row15 vccd driven_line
xread_row0 read_row_in0 read_row0 vccd driven_line
xread_row1 read_row_in1 read_row1 vccd driven_line
xread_row2 read_row_in2 read_row2 vccd driven_line
xread_row3 read_row_in3 read_row3 vccd driven_line
xread_row4 read_row_in4 read_row4 vccd driven_line
xread_row5 read_row_in5 read_row5 vccd driven_line
xread_row6 read_row_in6 read_row6 vccd driven_line
xread_row7 read_row_in7 read_row7 vccd driven_line
xread_row8 read_row_in8 read_row8 vccd driven_line
xread_row9 read_row_in9 read_row9 vccd driven_line
xread_row10 read_row_in10 read_row10 vccd driven_line
xread_row11 read_row_in11 read_row11 vccd driven_line
xread_row12 read_row_in12 read_row12 vccd driven_line
xread_row13 read_row_in13 read_row13 vccd driven_line
xread_row14 read_row_in14 read_row14 vccd driven_line
xread_row15 read_row_in15 read_row15 vccd driven_line
xread_go read_go_in read_go vccd driven_line
xwbl0 wbl_in0 wbl0 vccd driven_line
xwbl1 wbl_in1 wbl1 vccd driven_line
xwbl2 wbl_in2 wbl2 vccd driven_line
xwbl3 wbl_in3 wbl3 vccd driven_line
xwbl4 wbl_in4 wbl4 vccd driven_line
xwbl5 wbl_in5 wbl5 vccd driven_line
xwbl6 wbl_in6 wbl6 vccd driven_line
xwbl7 wbl_in7 wbl7 vccd driven_line
xwbl8 wbl_in8 wbl8 vccd driven_line
xwbl9 wbl_in9 wbl9 vccd driven_line
xwbl10 wbl_in10 wbl10 vccd driven_line
xwbl11 wbl_in11 wbl11 vccd driven_line
xwbl12 wbl_in12 wbl12 vccd driven_line
xwbl13 wbl_in13 wbl13 vccd driven_line
xwbl14 wbl_in14 wbl14 vccd driven_line
xwbl15 wbl_in15 wbl15 vccd driven_line

* stand-in sense latches
asense
+ [wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8
+  wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0]
+ [sense_d15 sense_d14 sense_d13 sense_d12 sense_d11 sense_d10 sense_d9 sense_d8
+  sense_d7 sense_d6 sense_d5 sense_d4 sense_d3 sense_d2 sense_d1 sense_d0]
+ to_digital

.tran 10p 300n 0 0.5n
.save v(clk) v(read_go) v(write_row0)

.control
run
meas tran go_delay trig v(clk) val=half_vdd rise=3 targ v(read_go) val=half_vdd rise=1
meas tran go_width trig v(read_go) val=half_vdd rise=1 targ v(read_go) val=half_vdd fall=1
meas tran write_width trig v(write_row0) val=half_vdd rise=1 targ v(write_row0) val=half_vdd fall=1
let go_delay_ns = go_delay * 1e9
let go_width_ns = go_width * 1e9
let write_width_ns = write_width * 1e9
print go_delay_ns go_width_ns write_width_ns
.endc
