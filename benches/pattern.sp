* Checkerboard and inverse over the whole macro, controller cosimulated, refresh every 64 cycles
.include macro_harness.spice
.model controller_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern.vvp"] delay=1p

* 20 ns cycles whose high halves alternate between 9 and 11 ns, so both the
* shortest read and the shortest precharge are run.
vclk clk_source 0 pwl(0 0 10n 0 10.1n {vdd} 19.1n {vdd} 19.2n 0 30n 0 30.1n {vdd} 41.1n {vdd} 41.2n 0 50n 0) r=10n
rclk clk_source clk 1k
cclk clk 0 5f

.save v(clk) v(out0) v(xcore.rwl0) v(xcore.sae) v(xcore.pre)
.tran 0.2n 1.13u 0 5n
.control
run
rusage all
.endc
