Integration method
==================

ngspice integrates with the trapezoidal rule unless told otherwise, and that is what the
macro's configuration uses. In the read at ss_cold the trapezoidal rule rings by 0.05 to
0.1 V on the small nodes (``out0``, ``read_go``) after each edge. This ringing is numerical
and not in the circuit, so we checked whether it moves the figures. Read access, write time
and the decision level were run at ss_cold under both methods at the configuration's
default tolerances. Read access and write time were also run with ``reltol=1e-4 trtol=1``,
where the two methods agree to 0.1% and serve as the reference.

Results
-------

All runs use the drawn column (extracted capacitance) and the schematics of the other
blocks at ss_cold (ss, 0 C, 1.4 V, passives high), with no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Trapezoidal
     - Gear
     - Trapezoidal, tight
     - Gear, tight
   * - Read access (ns)
     - 2.361
     - 2.223
     - 2.223
     - 2.224
   * - Write time (ns)
     - 1.428
     - 1.440
     - 1.403
     - 1.402
   * - Decision level, every cell (V)
     - 1.012
     - 1.020
     -
     -
   * - Retention of the nominal cell (us)
     - 1524
     - 1478
     -
     -

Under the default tolerances read access differs by 6.2% between the methods, which is
outside the 2% that we wanted. Gear gives the same read access as the tight runs, and the
trapezoidal rule gives 6% more, so the ringing delays the latched output a little at ss_cold.
Write time agrees within 0.9% between the methods, and both sit 1.8 to 2.7% above the tight
runs. The decision levels differ by 7.6 mV (0.75%), which is one step of the level search at
1.4 V, and retention follows it (3%).

The conclusion is that the trapezoidal rule is conservative for read access (by about 6% at
ss_cold, far from the 10 ns limit) and accurate within 2% for write time and the decision
level. Gear at the default tolerances matches the tight runs for read access. Switching the
configuration to ``method=gear`` would remove the 6%, at a cost of about 35% more CPU time in
the retention bench (188 s against 138 s for one run at ss_cold on a loaded machine).

Commands
--------

The gear runs use a scratch configuration that includes the locked limits, lists the same
cells and benches, and sets ``[spice] options = "klu method=gear"``. The tight ones add
``reltol=1e-4 trtol=1`` to either method.

.. code-block:: sh

   signoff sim signoff/coop.toml read_access write_time --corner ss_cold -j 1 --out build/gear/trap_rw
   signoff sim build/gear/gear.toml read_access write_time --corner ss_cold -j 1 --out build/gear/gear_rw
   signoff sim build/gear/trap_tight.toml read_access write_time --corner ss_cold -j 1 --out build/gear/trap_tight_rw
   signoff sim build/gear/gear_tight.toml read_access write_time --corner ss_cold -j 1 --out build/gear/gear_tight_rw
   signoff sim signoff/coop.toml retention --corner ss_cold --samples 0 -j 1 --out build/gear/trap_ret
   signoff sim build/gear/gear.toml retention --corner ss_cold --samples 0 -j 1 --out build/gear/gear_ret

The read and write pair took 46 s (trapezoidal) and 44 s (gear) of wall time, and the
tight pair 92 and 119 s. The retention runs took 138 s (trapezoidal) and 188 s (gear).

What we changed
---------------

The read_access bench now sets ``.options method=gear`` in its own deck, and every other
bench keeps the trapezoidal rule, because gear made the whole-macro pattern about 50%
slower (850 s against 570 s for the tt run). After the redrawn amplifier, read access came
out as follows (ns), the tight runs being gear with ``reltol=1e-4 trtol=1``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trapezoidal
     - Gear
     - Tight
   * - tt
     - 1.011
     - 0.945
     - 0.939
   * - ss_cold
     - 2.328
     - 2.319
     - 2.301
   * - ff_hot
     - 0.853
     - 0.780
     - 0.792

Gear lies within 1.5% of the tight runs at all three corners, and the trapezoidal rule
reads up to 8% late at tt. Run with ``signoff sim signoff/coop.toml read_access --corner
tt,ss_cold,ff_hot`` and the tight configuration described above.

The decision level under mismatch
---------------------------------

The 1% agreement of the decision level above was one nominal cell at ss_cold. On one
mismatch sample at ff_hot and 1.4 V the trapezoidal rule put the 16 levels 8 to 27 mV above
gear and above the trapezoidal rule at ``reltol=2.5e-4``, which agree with each other. The retention
bench therefore integrates with gear as well, with ``bypass=1`` to pay for it. The runs and
the search that came with them are in ``doc/notes/level_search.rst``. The pattern and the
power run keep the trapezoidal rule: their figures are error counts and currents, and on the
first 400 ns of the pattern at tt gear moved the highest storage-node level by 6 mV and the
lowest by 0.2 mV.

Under the cosimulation ngspice also lowers ``trtol`` from 7 to 1 for the whole deck. The
pattern bench sets it to 2, and the runs behind that are in the note on the CPU time of
the pattern and retention benches.
