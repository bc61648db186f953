Cosimulation stopped on time reversal
=====================================

With the extracted core in place of the extracted columns, some cosimulated runs gave no
figure. ngspice's Icarus shim printed, for example, ``Error: time reversal
(1.960107e-06->1.960105806e-06) in Icarus Shim VPI!``, and signoff voids a run on any
ngspice error. It happened in ``signoff sim signoff/coop.toml retention_power --corner tt``
at 1.96 us and, in the CI run of commit 0100461, nine times in the checkerboard at sf_cold
and 1.3 V (the stretch row), each a step back of about 4 ps.

The shim advances Icarus to each time point that ngspice tries. When ngspice then rejects
that step and tries an earlier point, the shim refuses a step back of more than one Icarus
tick, and the kit's cell models set the tick to 1 ps with their ``timescale 1ns / 1ps``.
The extracted core's extra nodes changed the time steps, so runs that had passed on the
extracted columns now met rejected steps at such moments. A first fix, a 4 ns step limit in
the power bench, let that run through but did not touch the cause, and a shorter
checkerboard at sf_cold and 1.3 V would not reproduce the stop at all.

The cosimulation images are now built on a copy of the kit's zero-delay models whose
precision is 10 ps (``build/cosim/kit_models_10ps.v``, made by the Makefile with sed), and
the four cosimulation tops declare ``timescale 1ns/10ps``. The models carry no delays, and
the tops' delays are whole nanoseconds, so nothing the controller does moves. Steps back of
up to 10 ps now pass, against the 1.2 to 4 ps seen. A larger one would still stop the run,
which then gives no figure and fails visibly.
