Output delay of the cosimulated controller
==========================================

With the controller's 0.3 ns output delay given to d_cosim itself, runs with short time
steps stopped with "Timestep too small" on the vccd source just after an output changed,
and a 1.25 us loopback pattern failed at 510 ns. A source impedance on the clock did not
help, and the cause inside ngspice was not found.

d_cosim now releases its outputs after 1 ps, and each output passes a d_buffer with the
0.3 ns delay before its dac_bridge. The smoke deck and the whole-macro pattern run to the
end at every corner in this arrangement.
