* Core with the controller's output buffers; inputs idle through ties unless a deck drives them
.include ../cells/core.spice
.include ../cells/array.spice
.include ../cells/column.spice
.include ../cells/replica.spice
.include vref.spice

* supplies and reference
vdd vdd 0 {vdd}
vccd vccd 0 {vdd}
vref vref_source 0 {vref_level}
rvref vref_source vref 10k

* idle ties: selects low, data at the standby level
rtie_go go_in 0 100k
rtie_wsel0 wsel_in0 0 100k
rtie_wsel1 wsel_in1 0 100k
rtie_wsel2 wsel_in2 0 100k
rtie_wsel3 wsel_in3 0 100k
rtie_wsel4 wsel_in4 0 100k
rtie_wsel5 wsel_in5 0 100k
rtie_wsel6 wsel_in6 0 100k
rtie_wsel7 wsel_in7 0 100k
rtie_wsel8 wsel_in8 0 100k
rtie_wsel9 wsel_in9 0 100k
rtie_wsel10 wsel_in10 0 100k
rtie_wsel11 wsel_in11 0 100k
rtie_wsel12 wsel_in12 0 100k
rtie_wsel13 wsel_in13 0 100k
rtie_wsel14 wsel_in14 0 100k
rtie_wsel15 wsel_in15 0 100k
rtie_wsel16 wsel_in16 0 100k
rtie_wsel17 wsel_in17 0 100k
rtie_rsel0 rsel_in0 0 100k
rtie_rsel1 rsel_in1 0 100k
rtie_rsel2 rsel_in2 0 100k
rtie_rsel3 rsel_in3 0 100k
rtie_rsel4 rsel_in4 0 100k
rtie_rsel5 rsel_in5 0 100k
rtie_rsel6 rsel_in6 0 100k
rtie_rsel7 rsel_in7 0 100k
rtie_rsel8 rsel_in8 0 100k
rtie_rsel9 rsel_in9 0 100k
rtie_rsel10 rsel_in10 0 100k
rtie_rsel11 rsel_in11 0 100k
rtie_rsel12 rsel_in12 0 100k
rtie_rsel13 rsel_in13 0 100k
rtie_rsel14 rsel_in14 0 100k
rtie_rsel15 rsel_in15 0 100k
rtie_rsel16 rsel_in16 0 100k
rtie_rsel17 rsel_in17 0 100k
rtie_data0 data_in0 vccd 100k
rtie_data1 data_in1 vccd 100k
rtie_data2 data_in2 vccd 100k
rtie_data3 data_in3 vccd 100k
rtie_data4 data_in4 vccd 100k
rtie_data5 data_in5 vccd 100k
rtie_data6 data_in6 vccd 100k
rtie_data7 data_in7 vccd 100k
rtie_data8 data_in8 vccd 100k
rtie_data9 data_in9 vccd 100k
rtie_data10 data_in10 vccd 100k
rtie_data11 data_in11 vccd 100k
rtie_data12 data_in12 vccd 100k
rtie_data13 data_in13 vccd 100k
rtie_data14 data_in14 vccd 100k
rtie_data15 data_in15 vccd 100k

* output buffers
xbgo go_in 0 0 vccd vccd read_go sky130_fd_sc_hd__buf_2
xbwsel0 wsel_in0 0 0 vccd vccd wsel0 sky130_fd_sc_hd__buf_2
xbwsel1 wsel_in1 0 0 vccd vccd wsel1 sky130_fd_sc_hd__buf_2
xbwsel2 wsel_in2 0 0 vccd vccd wsel2 sky130_fd_sc_hd__buf_2
xbwsel3 wsel_in3 0 0 vccd vccd wsel3 sky130_fd_sc_hd__buf_2
xbwsel4 wsel_in4 0 0 vccd vccd wsel4 sky130_fd_sc_hd__buf_2
xbwsel5 wsel_in5 0 0 vccd vccd wsel5 sky130_fd_sc_hd__buf_2
xbwsel6 wsel_in6 0 0 vccd vccd wsel6 sky130_fd_sc_hd__buf_2
xbwsel7 wsel_in7 0 0 vccd vccd wsel7 sky130_fd_sc_hd__buf_2
xbwsel8 wsel_in8 0 0 vccd vccd wsel8 sky130_fd_sc_hd__buf_2
xbwsel9 wsel_in9 0 0 vccd vccd wsel9 sky130_fd_sc_hd__buf_2
xbwsel10 wsel_in10 0 0 vccd vccd wsel10 sky130_fd_sc_hd__buf_2
xbwsel11 wsel_in11 0 0 vccd vccd wsel11 sky130_fd_sc_hd__buf_2
xbwsel12 wsel_in12 0 0 vccd vccd wsel12 sky130_fd_sc_hd__buf_2
xbwsel13 wsel_in13 0 0 vccd vccd wsel13 sky130_fd_sc_hd__buf_2
xbwsel14 wsel_in14 0 0 vccd vccd wsel14 sky130_fd_sc_hd__buf_2
xbwsel15 wsel_in15 0 0 vccd vccd wsel15 sky130_fd_sc_hd__buf_2
xbwsel16 wsel_in16 0 0 vccd vccd wsel16 sky130_fd_sc_hd__buf_2
xbwsel17 wsel_in17 0 0 vccd vccd wsel17 sky130_fd_sc_hd__buf_2
xbrsel0 rsel_in0 0 0 vccd vccd rsel0 sky130_fd_sc_hd__buf_2
xbrsel1 rsel_in1 0 0 vccd vccd rsel1 sky130_fd_sc_hd__buf_2
xbrsel2 rsel_in2 0 0 vccd vccd rsel2 sky130_fd_sc_hd__buf_2
xbrsel3 rsel_in3 0 0 vccd vccd rsel3 sky130_fd_sc_hd__buf_2
xbrsel4 rsel_in4 0 0 vccd vccd rsel4 sky130_fd_sc_hd__buf_2
xbrsel5 rsel_in5 0 0 vccd vccd rsel5 sky130_fd_sc_hd__buf_2
xbrsel6 rsel_in6 0 0 vccd vccd rsel6 sky130_fd_sc_hd__buf_2
xbrsel7 rsel_in7 0 0 vccd vccd rsel7 sky130_fd_sc_hd__buf_2
xbrsel8 rsel_in8 0 0 vccd vccd rsel8 sky130_fd_sc_hd__buf_2
xbrsel9 rsel_in9 0 0 vccd vccd rsel9 sky130_fd_sc_hd__buf_2
xbrsel10 rsel_in10 0 0 vccd vccd rsel10 sky130_fd_sc_hd__buf_2
xbrsel11 rsel_in11 0 0 vccd vccd rsel11 sky130_fd_sc_hd__buf_2
xbrsel12 rsel_in12 0 0 vccd vccd rsel12 sky130_fd_sc_hd__buf_2
xbrsel13 rsel_in13 0 0 vccd vccd rsel13 sky130_fd_sc_hd__buf_2
xbrsel14 rsel_in14 0 0 vccd vccd rsel14 sky130_fd_sc_hd__buf_2
xbrsel15 rsel_in15 0 0 vccd vccd rsel15 sky130_fd_sc_hd__buf_2
xbrsel16 rsel_in16 0 0 vccd vccd rsel16 sky130_fd_sc_hd__buf_2
xbrsel17 rsel_in17 0 0 vccd vccd rsel17 sky130_fd_sc_hd__buf_2
xbdata0 data_in0 0 0 vccd vccd data0 sky130_fd_sc_hd__buf_2
xbdata1 data_in1 0 0 vccd vccd data1 sky130_fd_sc_hd__buf_2
xbdata2 data_in2 0 0 vccd vccd data2 sky130_fd_sc_hd__buf_2
xbdata3 data_in3 0 0 vccd vccd data3 sky130_fd_sc_hd__buf_2
xbdata4 data_in4 0 0 vccd vccd data4 sky130_fd_sc_hd__buf_2
xbdata5 data_in5 0 0 vccd vccd data5 sky130_fd_sc_hd__buf_2
xbdata6 data_in6 0 0 vccd vccd data6 sky130_fd_sc_hd__buf_2
xbdata7 data_in7 0 0 vccd vccd data7 sky130_fd_sc_hd__buf_2
xbdata8 data_in8 0 0 vccd vccd data8 sky130_fd_sc_hd__buf_2
xbdata9 data_in9 0 0 vccd vccd data9 sky130_fd_sc_hd__buf_2
xbdata10 data_in10 0 0 vccd vccd data10 sky130_fd_sc_hd__buf_2
xbdata11 data_in11 0 0 vccd vccd data11 sky130_fd_sc_hd__buf_2
xbdata12 data_in12 0 0 vccd vccd data12 sky130_fd_sc_hd__buf_2
xbdata13 data_in13 0 0 vccd vccd data13 sky130_fd_sc_hd__buf_2
xbdata14 data_in14 0 0 vccd vccd data14 sky130_fd_sc_hd__buf_2
xbdata15 data_in15 0 0 vccd vccd data15 sky130_fd_sc_hd__buf_2

xcore wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15 wsel16 wsel17 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15 rsel16 rsel17 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 read_go vref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd 0 core

* Each output drives a flop input of the controller, about 2 fF.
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
