Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each
finding below was worked by hand from the kit's model cards, and each was fixed in the plan
before the first circuit. The last column names what now covers the finding in this
repository. Where that belongs to work that is not built yet, the row says so, and the
missing part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A replica bitline at twice a fresh cell's rate fired SAE when a fresh 1 had moved RBL
       only about 0.35 V, so a 1 failed after losing 15 to 35% of its current and retention
       fell 4 to 8 times.
     - high
     - The replica runs at half a fresh cell's rate: one real cell drives twice a column's
       load (``cells/replica.spice``).
     - ``benches/retention.sp`` prints the decision level it finds; ``benches/read_access.sp``
       at ss_cold; ``benches/pattern.sp`` at every corner.
   * - 2
     - As RWL falls, the read device's channel couples the floating node down, so a fresh 1
       enters the read near 0.9 V at ss_cold and a replica held at vdd runs far faster.
     - high
     - The read device is the smallest nfet_01v8. The replica cells are real bitcells
       rewritten to 1 whenever ``pre`` is low and floating during the read, and every read
       figure is taken with the node floating.
     - ``benches/read_access.sp`` reads a fresh 1 after the coupling and prints
       ``node_drop_v``.
   * - 3
     - With the decision level near 0.85 V, WBL held at ground lets the weak state decay.
     - high
     - WBL is held at vdd between writes (the controller's standby word is all ones).
     - ``benches/retention.sp`` times every cell as a 0 with WBL at vdd and as a 1 with WBL
       at ground, and holds the worse to the rows.
   * - 4
     - Sixteen StrongARMs kick a shared vref bus and their RBLs unequally, a systematic
       shift of 70 to 80 mV that matched-load benches never see.
     - medium
     - Each amplifier compares RBL with its own sampled reference on a kit MIM capacitor,
       isolated during the read. The vref bus keeps 1 pF for settling only.
     - ``benches/sense_offset.sp`` with 16 amplifiers on the vref network and real RBL loads,
       printing the sample's offset and the mean. The model that carries the mean is not
       built yet.
   * - 5
     - WBL edges couple into a floating RBL, so a read beside or after an opposite-data
       write can flip.
     - medium
     - The precharge releases about 1 ns after ``read_go`` (``cells/sense_timer.spice``),
       after WBL has settled. The column netlist couples 1% of the RBL wire to each
       neighbouring WBL.
     - ``benches/pattern.sp`` (reads beside and after opposite-data writes). The extracted
       coupling figure belongs to the drawn column, which is not built yet.
   * - 6
     - In a zero-delay cosimulation, enables that change at the clock edge are latched by
       transistor clock gates for the wrong cycle.
     - medium
     - Clock gates live in the cosimulated controller, its own requests leave falling-edge
       registers, and every output reaches the core through d_buffers of 0.3 ns and a kit
       buffer cell. Bench host pins change 1 ns after the edge.
     - ``tests/rtl/tb_coop_ctrl.sv`` checks that no gate enable moves at a rising edge;
       ``benches/pattern.sp`` with refresh every 64 cycles. Flow hold slack is not built yet.
   * - 7
     - An asynchronous reset in a write back cleared WBL under an open write gate.
     - low
     - The WBL data register clears synchronously.
     - ``tests/rtl/tb_coop_ctrl.sv`` asserts reset inside a write back and checks WBL to the
       end of the pulse.
   * - 8
     - A model agreement taken from one column's median has a standard error that misses 25%
       about one time in ten.
     - medium
     - The transistor median comes from at least 64 cells in one deck.
     - The model_check bench, which is not built yet.
   * - 9
     - The power run with clocked transistor clock gates overruns its budget.
     - low
     - Checkerboard by initial condition, clock gates in the cosimulated controller, 20
       minute budget.
     - ``benches/retention_power.sp``; its time is in the CI log.

Second review
-------------

A second reading of the plan raised four more cases. Each was checked against the circuit
with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Retention was timed only for 0s with WBL at vdd. A host that writes 0s and then blocks
       the write port holds WBL at ground for most of 10 us, and a 1 has only
       vdd minus the decision level of margin.
     - high
     - The retention bench times each cell both ways and its figure is the worse. At ff_hot
       and 1.4 V the 1 held against WBL at ground is the weaker state.
     - ``benches/retention.sp`` with ``measure/retention.py``.
   * - 11
     - A host that alternates 125-cycle write and read bursts obeys the idle-cycle rules and
       still starves refresh, because a waiting write back blocks further refresh reads.
     - high
     - The host rule is tightened: each row request needs an idle read cycle followed by
       an idle write cycle, and the backlog must clear between blocking bursts (README,
       rules for the host).
     - The cocotb bench with alternating bursts is not built yet.
   * - 12
     - A reference tuned per corner is a trim by process corner, which the macro does not
       have.
     - medium
     - vref is one function of vdd, ``vdd - 0.30 V``, in ``benches/vref.spice``, which every
       bench includes.
     - Every bench.
   * - 13
     - No bench ran the 9 ns shortest high half, in which a read must finish.
     - medium
     - The pattern clock alternates 9 ns and 11 ns high halves in its 20 ns cycles.
     - ``benches/pattern.sp`` at every corner.
