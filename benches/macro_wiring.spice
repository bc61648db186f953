* Whole-macro wiring: supplies, the cosimulated controller and its output drive into the core
.include vref.spice

* d_cosim ports, buses most significant bit first:
*   inputs   clk sense_data[15:0]
*   outputs  write_row[17:0] read_row[17:0] wbl_data[15:0] read_go
* A deck that includes this file gives the .model controller_image and drives the node clk.

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k

* The 0.3 ns output delay sits in d_buffers and d_cosim releases its outputs at once.
* With the delay in d_cosim itself, runs stopped on 'Timestep too small' after an output change.
.model output_delay d_buffer rise_delay=0.3n fall_delay=0.3n input_load=0
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

aclock [clk] [clk_digital] to_digital
asense [out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0] [sense_digital15 sense_digital14 sense_digital13 sense_digital12 sense_digital11 sense_digital10 sense_digital9 sense_digital8 sense_digital7 sense_digital6 sense_digital5 sense_digital4 sense_digital3 sense_digital2 sense_digital1 sense_digital0] to_digital
acontroller
+ [clk_digital sense_digital15 sense_digital14 sense_digital13 sense_digital12 sense_digital11 sense_digital10 sense_digital9 sense_digital8 sense_digital7 sense_digital6 sense_digital5 sense_digital4 sense_digital3 sense_digital2 sense_digital1 sense_digital0]
+ [write_row_q17 write_row_q16 write_row_q15 write_row_q14 write_row_q13 write_row_q12 write_row_q11 write_row_q10 write_row_q9 write_row_q8 write_row_q7 write_row_q6 write_row_q5 write_row_q4 write_row_q3 write_row_q2 write_row_q1 write_row_q0
+  read_row_q17 read_row_q16 read_row_q15 read_row_q14 read_row_q13 read_row_q12 read_row_q11 read_row_q10 read_row_q9 read_row_q8 read_row_q7 read_row_q6 read_row_q5 read_row_q4 read_row_q3 read_row_q2 read_row_q1 read_row_q0
+  wbl_q15 wbl_q14 wbl_q13 wbl_q12 wbl_q11 wbl_q10 wbl_q9 wbl_q8 wbl_q7 wbl_q6 wbl_q5 wbl_q4 wbl_q3 wbl_q2 wbl_q1 wbl_q0
+  read_go_q]
+ controller_image

* output delays
adelay_write_row0 write_row_q0 write_row_d0 output_delay
adelay_write_row1 write_row_q1 write_row_d1 output_delay
adelay_write_row2 write_row_q2 write_row_d2 output_delay
adelay_write_row3 write_row_q3 write_row_d3 output_delay
adelay_write_row4 write_row_q4 write_row_d4 output_delay
adelay_write_row5 write_row_q5 write_row_d5 output_delay
adelay_write_row6 write_row_q6 write_row_d6 output_delay
adelay_write_row7 write_row_q7 write_row_d7 output_delay
adelay_write_row8 write_row_q8 write_row_d8 output_delay
adelay_write_row9 write_row_q9 write_row_d9 output_delay
adelay_write_row10 write_row_q10 write_row_d10 output_delay
adelay_write_row11 write_row_q11 write_row_d11 output_delay
adelay_write_row12 write_row_q12 write_row_d12 output_delay
adelay_write_row13 write_row_q13 write_row_d13 output_delay
adelay_write_row14 write_row_q14 write_row_d14 output_delay
adelay_write_row15 write_row_q15 write_row_d15 output_delay
adelay_write_row16 write_row_q16 write_row_d16 output_delay
adelay_write_row17 write_row_q17 write_row_d17 output_delay
adelay_read_row0 read_row_q0 read_row_d0 output_delay
adelay_read_row1 read_row_q1 read_row_d1 output_delay
adelay_read_row2 read_row_q2 read_row_d2 output_delay
adelay_read_row3 read_row_q3 read_row_d3 output_delay
adelay_read_row4 read_row_q4 read_row_d4 output_delay
adelay_read_row5 read_row_q5 read_row_d5 output_delay
adelay_read_row6 read_row_q6 read_row_d6 output_delay
adelay_read_row7 read_row_q7 read_row_d7 output_delay
adelay_read_row8 read_row_q8 read_row_d8 output_delay
adelay_read_row9 read_row_q9 read_row_d9 output_delay
adelay_read_row10 read_row_q10 read_row_d10 output_delay
adelay_read_row11 read_row_q11 read_row_d11 output_delay
adelay_read_row12 read_row_q12 read_row_d12 output_delay
adelay_read_row13 read_row_q13 read_row_d13 output_delay
adelay_read_row14 read_row_q14 read_row_d14 output_delay
adelay_read_row15 read_row_q15 read_row_d15 output_delay
adelay_read_row16 read_row_q16 read_row_d16 output_delay
adelay_read_row17 read_row_q17 read_row_d17 output_delay
adelay_wbl0 wbl_q0 wbl_d0 output_delay
adelay_wbl1 wbl_q1 wbl_d1 output_delay
adelay_wbl2 wbl_q2 wbl_d2 output_delay
adelay_wbl3 wbl_q3 wbl_d3 output_delay
adelay_wbl4 wbl_q4 wbl_d4 output_delay
adelay_wbl5 wbl_q5 wbl_d5 output_delay
adelay_wbl6 wbl_q6 wbl_d6 output_delay
adelay_wbl7 wbl_q7 wbl_d7 output_delay
adelay_wbl8 wbl_q8 wbl_d8 output_delay
adelay_wbl9 wbl_q9 wbl_d9 output_delay
adelay_wbl10 wbl_q10 wbl_d10 output_delay
adelay_wbl11 wbl_q11 wbl_d11 output_delay
adelay_wbl12 wbl_q12 wbl_d12 output_delay
adelay_wbl13 wbl_q13 wbl_d13 output_delay
adelay_wbl14 wbl_q14 wbl_d14 output_delay
adelay_wbl15 wbl_q15 wbl_d15 output_delay
adelay_read_go read_go_q read_go_d output_delay

* bridges and output drive
abridge [write_row_d0 write_row_d1 write_row_d2 write_row_d3 write_row_d4 write_row_d5 write_row_d6 write_row_d7 write_row_d8 write_row_d9 write_row_d10 write_row_d11 write_row_d12 write_row_d13 write_row_d14 write_row_d15 write_row_d16 write_row_d17 read_row_d0 read_row_d1 read_row_d2 read_row_d3 read_row_d4 read_row_d5 read_row_d6 read_row_d7 read_row_d8 read_row_d9 read_row_d10 read_row_d11 read_row_d12 read_row_d13 read_row_d14 read_row_d15 read_row_d16 read_row_d17 wbl_d0 wbl_d1 wbl_d2 wbl_d3 wbl_d4 wbl_d5 wbl_d6 wbl_d7 wbl_d8 wbl_d9 wbl_d10 wbl_d11 wbl_d12 wbl_d13 wbl_d14 wbl_d15 read_go_d] [write_row_in0 write_row_in1 write_row_in2 write_row_in3 write_row_in4 write_row_in5 write_row_in6 write_row_in7 write_row_in8 write_row_in9 write_row_in10 write_row_in11 write_row_in12 write_row_in13 write_row_in14 write_row_in15 write_row_in16 write_row_in17 read_row_in0 read_row_in1 read_row_in2 read_row_in3 read_row_in4 read_row_in5 read_row_in6 read_row_in7 read_row_in8 read_row_in9 read_row_in10 read_row_in11 read_row_in12 read_row_in13 read_row_in14 read_row_in15 read_row_in16 read_row_in17 wbl_in0 wbl_in1 wbl_in2 wbl_in3 wbl_in4 wbl_in5 wbl_in6 wbl_in7 wbl_in8 wbl_in9 wbl_in10 wbl_in11 wbl_in12 wbl_in13 wbl_in14 wbl_in15 read_go_in] to_analog

* The controller's outputs reach the drivers through 500 Ohm with 100 ps edges.
* Its kit output buffers took a fifth of the pattern's CPU time as transistors and
* moved no storage-node extreme by more than 5 mV, so they are left out here.
rbwrite0 write_row_in0 wsel0 500
rbwrite1 write_row_in1 wsel1 500
rbwrite2 write_row_in2 wsel2 500
rbwrite3 write_row_in3 wsel3 500
rbwrite4 write_row_in4 wsel4 500
rbwrite5 write_row_in5 wsel5 500
rbwrite6 write_row_in6 wsel6 500
rbwrite7 write_row_in7 wsel7 500
rbwrite8 write_row_in8 wsel8 500
rbwrite9 write_row_in9 wsel9 500
rbwrite10 write_row_in10 wsel10 500
rbwrite11 write_row_in11 wsel11 500
rbwrite12 write_row_in12 wsel12 500
rbwrite13 write_row_in13 wsel13 500
rbwrite14 write_row_in14 wsel14 500
rbwrite15 write_row_in15 wsel15 500
rbwrite16 write_row_in16 wsel16 500
rbwrite17 write_row_in17 wsel17 500
rbread0 read_row_in0 rsel0 500
rbread1 read_row_in1 rsel1 500
rbread2 read_row_in2 rsel2 500
rbread3 read_row_in3 rsel3 500
rbread4 read_row_in4 rsel4 500
rbread5 read_row_in5 rsel5 500
rbread6 read_row_in6 rsel6 500
rbread7 read_row_in7 rsel7 500
rbread8 read_row_in8 rsel8 500
rbread9 read_row_in9 rsel9 500
rbread10 read_row_in10 rsel10 500
rbread11 read_row_in11 rsel11 500
rbread12 read_row_in12 rsel12 500
rbread13 read_row_in13 rsel13 500
rbread14 read_row_in14 rsel14 500
rbread15 read_row_in15 rsel15 500
rbread16 read_row_in16 rsel16 500
rbread17 read_row_in17 rsel17 500
rbdata0 wbl_in0 data0 500
rbdata1 wbl_in1 data1 500
rbdata2 wbl_in2 data2 500
rbdata3 wbl_in3 data3 500
rbdata4 wbl_in4 data4 500
rbdata5 wbl_in5 data5 500
rbdata6 wbl_in6 data6 500
rbdata7 wbl_in7 data7 500
rbdata8 wbl_in8 data8 500
rbdata9 wbl_in9 data9 500
rbdata10 wbl_in10 data10 500
rbdata11 wbl_in11 data11 500
rbdata12 wbl_in12 data12 500
rbdata13 wbl_in13 data13 500
rbdata14 wbl_in14 data14 500
rbdata15 wbl_in15 data15 500
rbgo read_go_in read_go 500

xcore wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 wsel16 wsel17 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 read_go vref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd 0 core

* Each sense output drives a flop input of the controller, about 2 fF.
cout0 out0 0 2f
cout1 out1 0 2f
cout2 out2 0 2f
cout3 out3 0 2f
cout4 out4 0 2f
cout5 out5 0 2f
cout6 out6 0 2f
cout7 out7 0 2f
cout8 out8 0 2f
cout9 out9 0 2f
cout10 out10 0 2f
cout11 out11 0 2f
cout12 out12 0 2f
cout13 out13 0 2f
cout14 out14 0 2f
cout15 out15 0 2f
