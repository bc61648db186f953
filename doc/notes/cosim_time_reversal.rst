Cosimulation stopped on time reversal
=====================================

With the extracted core in place of the extracted columns, ``signoff sim signoff/coop.toml
retention_power --corner tt`` gave no figure. At 1.96 us ngspice's Icarus shim printed
``Error: time reversal (1.960107e-06->1.960105806e-06) in Icarus Shim VPI!``, and signoff
voids a run on any ngspice error.

The shim advances Icarus to each time point that ngspice tries. When ngspice then rejects
that step and tries an earlier point, the shim refuses a step back of more than one Icarus
tick, which the kit's cell models fix at 1 ps. Here ngspice backed up 1.2 ps. The extracted
core's extra nodes changed the time steps, so a run that had passed on the extracted
columns now met a rejected step at an unlucky moment.

The power bench now limits its step to 4 ns instead of 5 ns. It then ran through at tt
(47.66 uW, 17 reads with one SAE each). The other cosimulated benches keep 5 ns. No rule
prevents the same stop in them, and a run that meets it gives no value, so it fails
visibly rather than passing.
