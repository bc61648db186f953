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
       registers, and every output reaches the core through d_buffers of 0.3 ns, then a
       bridge with 100 ps edges and 500 Ohm (a kit buffer cell before commit d340c8c).
       No bench moves a host pin at the clock edge itself. The pattern, power and smoke
       hosts (``benches/pattern_host.sv``, ``power_host.sv``, ``ctrl_smoke_host.sv``)
       change them 1 ns after the rising edge, and ``tests/rtl/tb_coop_ctrl.sv`` and the
       logic bench 0.5 ns after it, at the end of the datasheet's hold time.
     - ``tests/rtl/tb_coop_ctrl.sv`` checks that no gate enable moves at a rising edge.
       ``benches/pattern.sp`` runs refresh every 64 cycles. The logic bench
       (``benches/logic/controller_bench.py``) flags a gate enable that moves at a rising
       edge, and its test ``host_pins_anywhere_in_the_cycle`` moves the host pins at random
       times from 0.5 ns after the edge to 1 ns before the next one. The flow bench times
       hold at the fast library corner (row flow_slack_fast).
   * - 7
     - An asynchronous reset in a write back cleared WBL under an open write gate.
     - low
     - The WBL data register clears synchronously.
     - ``tests/rtl/tb_coop_ctrl.sv`` and the logic bench assert reset inside a write back and
       check WBL to the end of the pulse.
   * - 8
     - A model agreement taken from one column's median has a standard error that misses 25%
       about one time in ten.
     - medium
     - The transistor median comes from at least 64 cells in one deck.
     - The ``model_check`` bench (``python3 -m model.bench check``, row model_agreement)
       reads 128 cells of eight drawn columns in one deck, of another draw than the
       model's fit (case 28).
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
     - The logic bench runs alternating 125-cycle write and read bursts at an interval of
       250 cycles and reports the starved rows and their ages without failing.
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

Review of the first cut
-----------------------

The first cut was read as a designer would read it and its shortest benches were run at
crossings that the rows leave out. Cases 14 to 18 and 24 come from that reading, and 19 to
23 from a reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The retention bench bisected the decision level of cell 0 and timed all 16 cells to
       it, while each cell's level moves with its own read device.
     - high
     - Every search step is one transient that reads the 16 rows in turn. Three steps
       place each cell from the margins of its reads, RBL less the sampled reference as SAE
       rises, and came within 8 mV of an eight-step halving search on 160 cells
       (``doc/notes/level_search.rst``). Each cell is timed to its own level
       (``measure/retention.py``).
     - Rows retention_worst, retention_median and retention_worst_stretch. The
       bench prints every level and their spread. At ff_hot and 1.4 V the worst cell is
       202.9 us over levels from 0.73 to 1.11 V (CI run of commit acb4acf). The first cut
       gave 53.5 us with one level for the column on a 0.88 fF node, so the per-cell level
       and the larger node are not separated in that figure.
   * - 15
     - A refresh read drew a flat 460 uA from the decision to the falling clock edge,
       because every unselected 1 fed the selected cell through RBL. Retention power was
       41.8 uW.
     - medium
     - A one-shot release in ``cells/sense_timer.spice`` returns the array's RWL, the
       precharge and the reference switches two slow stages after SAE (1.1 ns at tt).
     - Row retention_power: 22.4 uW on the schematic and 33.6 uW on the drawn column at tt
       (``signoff sim signoff/coop.toml retention_power --corner tt``). The 25 uW aim is met
       on the schematic only; see the datasheet's breakdown.
   * - 16
     - A 1 held against WBL at ground leaks mainly through the write PMOS, so sf at 70 C is
       the worst process for retention, and the rows sit at ff_hot.
     - medium
     - The rows stay at ff_hot. Retention with 40 samples at sf, 70 C and 1.4 V ran
       as a crossing: 139.6 us worst against 232.9 us at ff_hot, so sf is the worst corner
       and it still meets 10 us and the 40 us stretch. No cell change was needed.
     - ``doc/crossings.rst`` and the datasheet's retention section
   * - 17
     - Trapezoidal integration rang by 0.05 to 0.1 V on small nodes in the read at ss_cold.
     - low
     - Write time agrees within 1% under gear and the trapezoidal rule at ss_cold. Read
       access read up to 8% late under the trapezoidal rule, so the read_access bench
       integrates with gear, which lies within 1.5% of tight-tolerance runs at tt, ss_cold
       and ff_hot. The decision level agreed within 1% on a nominal cell at ss_cold, but on
       mismatch samples at ff_hot and 1.4 V the trapezoidal rule put it up to 27 mV high,
       so the retention bench integrates with gear as well.
     - ``doc/notes/integration_method.rst`` and ``doc/notes/level_search.rst``
   * - 18
     - Four placement netlists were written by a generator.
     - low
     - ``cells/column.spice``, ``replica.spice``, ``array.spice`` and ``core.spice`` are
       hand-maintained, and the generator and its check are gone.
     - ``cells/``
   * - 19
     - One node ``pre`` drove the array and the replica, so a release that followed SAE
       would restore the replica, drop SAE and start a second read in the same high half.
     - high
     - The release is an AOI latch set by the delayed SAE and cleared only when ``read_go``
       falls. It gates the array's ``pre``. The replica runs on its own ``pre_replica``,
       which follows ``read_go``, so SAE stays high for the rest of the read.
     - Rows one_sae_per_read (pattern, every corner, 9 and 11 ns high halves) and
       one_sae_per_read_power (power run at tt): 44 SAE pulses for 44 reads and 17 for 17,
       none falling early.
   * - 20
     - The added benches would push CI past 30 minutes on 8 cores and past its limit on a
       2-core machine.
     - high
     - The per-cell level search reads all 16 cells in each step and takes three steps
       from the read margins, under gear with bypass. The whole-macro benches drive the
       rows through 500 Ohm instead of the controller's kit buffers and use bypass.
       Benches without a row (ctrl_smoke, bitcell_char, sense_amp_speed, sense_noise)
       stay out of CI, and the crossings run outside it. ``.ci/run`` prints
       its CPU time. The CI run of commit acb4acf took 1146 s and 133.5 CPU minutes, 68 of
       them in the pattern (longest run 456 s) and 50 in the retention rows, against 2504 s
       and 304 minutes on commit 7385ebc.
     - CI log
   * - 21
     - Alternating 125-cycle write and read bursts at a 250-cycle interval refresh one row
       an interval, so a bench that required every row inside its interval could not pass,
       and even a legal burst leaves a row unrefreshed for up to two intervals.
     - medium
     - The logic bench holds each row's age to the bound that the rules for the host give
       (case 29), at most 6980 cycles, the worst published retention of 139.6 us. Traffic
       that breaks the rules is reported with its oldest row and does not fail the bench
       (3500 cycles, 70 us, for the alternating bursts).
     - ``benches/logic/controller_bench.py`` (row logic_bench)
   * - 22
     - A lone column's extraction sees nothing beyond its edge.
     - medium
     - vss shields run along both edges of the column. Three abutted columns were extracted
       once (``make abutted``). The largest coupling to a neighbour is from RBL to the WBL of
       the column on its right, and ``cells/array.spice`` adds it between the
       sixteen extracted columns. A vss pad on the edge shield beside each RBL contact
       brought that coupling from 0.32 to 0.046 fF.
     - Datasheet, neighbour coupling
   * - 23
     - The replica and the reference capacitor were sized to the schematic RBL of 17.6 fF.
       A larger drawn RBL cuts the replica's ratio and shifts the mean offset.
     - medium
     - The drawn RBL is 32.6 fF at tt. The replica's wire is twice the drawn bitline's
       wiring (48 fF), and the reference capacitor is 3.15 x 3.15 um, so the sampled node is 1.01 times the drawn RBL at tt. The
       amplifier was redrawn as mirrored halves after the first extraction showed 2.25 fF
       from the reference to one drain node against 0.25 fF on the RBL side, and a mean
       offset of +65 mV at tt.
     - ``benches/bitline_char.sp`` prints ``replica_ratio`` (1.99 to 2.08 over the five corners) and ``reference_ratio``, and ``benches/column_offset.sp`` the mean offset on
       the drawn column (-3.0 to +4.7 mV at the five corners). Rows replica_ratio (1.8 to 2.2) and
       column_mean_offset (within 20 mV) hold both at every corner).
   * - 24
     - A written 1 reached 2.54 V and a written 0 -0.42 V, outside the range of the kit's
       1.8 V models.
     - high
     - The WWL driver opens fast and closes slowly with matched edges, and the storage-node
       diffusions are drawn long, which adds junction capacitance at zero bias in each
       state (``doc/notes/node_kick.rst``). The retention bench writes its cells through
       the write port.
     - Rows node_high (at most 1.95 V) and node_low (at least -0.3 V) on the pattern at every
       corner: 1.88 and -0.17 V at tt on the drawn column.

Review of the model, the controller's benches and the whole macro
-----------------------------------------------------------------

What landed for the model, the controller's bench and flow, and the datasheet was read as
a designer would read it, and the macro was run on a clean clone. Cases 25 to 36 come from
that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A cell that never read on one side, or that moved hundreds of mV before its first
       read, stopped the level search with an error, so a fault that drains every cell
       gave ``bit_failure`` no value instead of a failing one.
     - high
     - The search marks such a cell failed (retention 0), as it does a cell whose margin
       does not fall with its node or that starts a hold past its level. The fit takes
       the rest, and the model gives p = f + (1 - f) p_fit for a failed fraction f, or f
       alone when fewer than 32 cells are left, in which case the holds are skipped. A
       simulator exit, a missing raw file or vector, a wrong SAE count and an output
       between the rails still stop the bench.
     - ``tests/test_model.py`` (failed-cell tests). Under
       ``tests/faults/wwl_driver_wwlb_gate.patch`` every cell runs away before its first
       read and bfp is 1 on both samples (``signoff sim signoff/coop.toml model --corner
       ff_hot --at vdd=1.4 --samples 2`` on a patched copy of commit 7539f37), so the
       fault of ``signoff/coop.toml`` is caught by row bit_failure.
   * - 26
     - Nothing tested ``cell_retention``, ``Levels.level``, the margin slope, the offsets or
       ``failed_reads``, and two tests could not fail.
     - medium
     - Tests with known answers for each of them, for the search on synthetic cells, for
       the failed-cell model and for ``transistor_median`` approached from both sides.
       The run-count test and the truncated-sample test are gone. Subtracting the offset
       bench's mean in ``cell_retention``, with either sign, fails
       ``test_cell_retention_at_the_columns_mean_threshold`` (commit message of 7539f37).
     - ``make test``
   * - 27
     - The datasheet's "zero-offset" medians sat 7 to 10% above those of an amplifier
       with no offset, ``zeros_before_median`` was asked for and never judged, and the
       sigma was called a maximum-likelihood estimate.
     - low
     - The sign of the old correction was right but its value was not: the offset bench's
       mean (about -35 mV) belongs to schematic amplifiers, while the drawn amplifiers of
       the model's columns sit at -3.0 to +4.7 mV. The model's reference is now the eight
       drawn columns' mean threshold, and only the offset bench's spread enters the
       model. The check stops with an error when a fitted cell's stored 0 crosses its
       level before the transistor median. An uncensored fit is described as the mean and
       the n - 1 deviation.
     - ``doc/model.rst``, ``doc/notes/model_offset_reference.rst`` and the datasheet's
       retention model section, read against ``model/``
   * - 28
     - The model check read the same 128 cells, with the same seed, as the fit, and showed
       nothing of the fitted tail.
     - medium
     - The check's decks take the header with its seed moved by 100000, so every block of
       the check is a fresh draw. Outside CI, the model bench with ``--at
       quantile_check=1`` reads 128 fresh cells after a hold at the model's 5% quantile.
     - ``model_check``. At ff_hot and 1.4 V, 11.7% and 15.6% of fresh cells failed at the
       model's 5% quantile, against 6.3% and 7.0% of the fitted cells, so the model's tail
       is optimistic for another draw of the deck (``doc/crossings.rst``,
       ``doc/notes/model_check_draw.rst``). The cause is not isolated.
   * - 29
     - The logic bench's age bound came from the stalls it saw, and its legal host stopped
       short of the rules' longest burst, so the age check could not fire.
     - high
     - The rules for the host (datasheet) give the bound I + max(ceil(I/16), B + 2
       min(ceil(16B/I), 31) + 4) + 3 cycles, kept within 6980 cycles (139.6 us, the worst
       published retention, sf, 70 C, 1.4 V). The bench computes it from the rules, and
       legal traffic at intervals of 32, 64, 100 and 250 cycles reaches the rules' longest
       burst (6661 cycles at 250).
     - Logic bench, test ``legal_traffic`` (row logic_bench). The oldest row came within 72
       to 87 cycles of the bound. The walker fault gives failures = 137.
   * - 30
     - The walker's reference stepped the RTL's own phase and owed counter.
     - medium
     - The bench's judge (``benches/logic/reference.py``) checks the datasheet's
       outcomes: each host access drives its own select and word, every other select is a
       refresh read or the write back of a row in flight with that row's word, ``busy`` is
       high exactly while a row is in flight, every read returns its word and the array
       holds every word. No copy of the walker's counters is left.
     - Logic bench with ``tests/faults/walker_pointer_on_request.patch`` (failures = 137)
   * - 31
     - Reset returned the walker to row 0 and the bench restarted every row's age, so a
       reset between bursts could exceed the bound unseen.
     - medium
     - A reset still clears the walker, because registers kept through reset would have no
       defined power-up value. The datasheet states its cost, L + I + ceil(I/16) + 3
       cycles for a reset of L cycles, and the bench carries each row's age across every
       reset and pause.
     - Logic bench tests ``reset_between_bursts``, ``reset_in_every_state`` and
       ``refresh_off_and_on``
   * - 32
     - The reset test judged only the outputs it listed, on a fresh synthesis.
     - low
     - The reset test (``benches/logic/reset_tb.sv``) judges each of the six outputs by
       name, twice a cycle, in and after 16 resets, on the RTL and on the routed netlist,
       written from the detailed route's database (``flow/run.sh netlist``). The 16 WBL
       bits that are unknown before the first edge in reset are printed and not counted,
       and the datasheet's reset paragraph states that rule.
     - Row logic_reset
   * - 33
     - ``violations`` added only the router's and antenna counts, so a slew or load
       violation passed.
     - medium
     - It adds the max slew, capacitance and fanout violators at both library corners. A
       count the script cannot read stops the bench.
     - Flow bench (row flow_violations)
   * - 34
     - An unknown ``write_row`` or ``read_row`` in the low half counted nothing, and a
       cocotb test that ended without its summary was not a failure.
     - low
     - Every select is compared with ``!==``, and a test without its summary counts in
       ``failures``.
     - ``benches/logic/harness.sv``, ``benches/logic/run.py``,
       ``tests/test_logic_results.py``
   * - 35
     - This table said that case 6's benches change host pins at the clock edge, and case 8
       named no bench.
     - low
     - Cases 6 and 8 say what each bench does and name it.
     - This table
   * - 36
     - CI used 200.2 CPU minutes and 1707 s on 8 cores, at the limit that lets it land on a
       2-core machine.
     - medium
     - The pattern and power benches override the trtol of 1 that ngspice imposes on a
       deck with XSPICE devices with 2 (note on the CPU time of the pattern and retention
       benches). The model check stops at a 10% bracket. The retention bench was profiled
       and left unchanged. ``.ci/run`` prints each bench's minutes, and the README lists
       them.
     - CI log. The CI run of commit 9c74d8e took 163.7 CPU minutes and 1444 s, with the
       minutes of each bench in the README.

Review of the plan beyond the specification
-------------------------------------------

One reviewer read the specification, the plan's section on retention tracking, reverse body
bias and the drawn periphery, and the built project, and worked five cases by hand from
the kit's model cards and the datasheet's figures. Lone-cell decks then bounded what a
monitor of the bitcell's copies can reach. Cases 38 to 42 come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - A monitor whose write gate is one device eight times wider adds about 4 fF of
       junction to its node, so its retention ratio is about 5.7, not 8, and 139.6 us
       over (70 + 25 + 1) us is 1.46, under the 1.5 that the plan needs. A 3.36 um device
       also sits in another model bin, which the corners move differently. Copies with
       their own diffusions saturate near 4.5, and a 0 at sf, 70 C, 1.8 V creeps to an
       equilibrium near its level.
     - high
     - The budget is rho, the leakage ratio over the capacitance ratio, at least 6. Each
       write gate is separate copies of the bitcell's 0.42/0.5 devices with shared
       diffusions, 14 NMOS and 6 PMOS for M1 and 12 PMOS and one NMOS for M0, so each node's
       main leak is multiplied and its other path is not. In the monitor bench, which cuts
       ngspice's default gmin of 1 pS across every junction to 1e-18 S, that 0 crossed 0.9 V
       after 45 ms and kept rising, so the creep to mid-supply is mostly gmin's
       (``doc/notes/monitor_gmin.rst``).
     - Row monitor_rho at every corner: 7.31 to 8.77. The crossing table: rho 7.28 to 9.11
       over both states (datasheet, Retention tracking mode). Row track_ratio at ff_hot with
       40 samples at each supply, and 1.37 to 2.45 over 20 samples at three crossings
       outside CI.
   * - 39
     - The walker's rule for the host allows a 100 us burst of 0s during which a tripped
       monitor's rewrite and the sweep wait for the write port, so rows reach about 176 us
       against 139.6 us.
     - high
     - The mode has its own rule: a row waits at most T_m + P_eff + B + S + 3 cycles, and
       the host uses a port in at most B of any B + 21 cycles, with B = 500 at P = 250 held
       by 1.5 (T_m + P_eff + B + S) under the weakest cell.
     - The logic bench's tracking_bursts case (bursts before a check and inside a sweep,
       oldest row 4848 cycles against a bound of 7524) and row track_ratio
   * - 40
     - Two reads cost 18.9 pJ at tt, so checks every 25 us cost 0.76 uW, and idle leakage
       adds 0.1 uW: the mode would sit within twice the static interval's 1.25 to 1.8 uW.
     - medium
     - With no WBL low since the last check, the next comes 16 P later and reads row 17
       alone. Aim of at most 0.5 uW at tt in standby and at least four times below the
       static interval.
     - Rows track_power (0.235 uW) and track_power_ratio (5.95) from the tracking bench
       at tt, with the sweep spread over the M0 trip time
   * - 41
     - With vnw at 1.95 V a node at -0.17 V puts the write PMOS past the models' |VBS|,
       and a step of vnw kicks every node by 0.15 to 0.22 V.
     - medium
     - vnw at most 1.95 V plus the lowest node level and never under vdd - 0.3 V; vnw
       changes only right after a sweep.
     - Not built: the body-bias mode is the next piece of work, and this row is covered
       when it is built
   * - 42
     - The new benches would take CI to about 250 CPU minutes, and a tracking bench whose
       monitors start past their level is rewritten by the trip at reset release, so a
       controller whose checks never trip still passes.
     - medium
     - Each new bench is counted in CPU minutes in the README. The tracking bench pulls the
       monitors past their level with a switch of the bench after the forced trip, and a
       planted fault in which checks never trip
       (``tests/faults/track_check_never_trips.patch``) must fail the logic bench.
     - The tracking bench (row tracking) and the planted fault, which gave 11654 failures
       on a copy. The CI log's minutes of each bench. CI is over 200 CPU minutes with the mode
       in (252.3 in the CI run of commit 65219ce, with every bench's minutes in the README), which ``signoff/pending`` lists (row
       ci_time).

Drawing the core
----------------

The leaves were drawn one by one, each signed off by its own configuration, and the core was
assembled from them. The runs on the way found the cases below, which the design now meets
or which stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - With its 6 um pull-down the read driver let sixteen 1s lift RWL to 0.26 to 0.33 V,
       which cuts every read device's current in a word of 1s.
     - medium
     - Pull-down 36.8 um in sixteen fingers, buffer PMOS 4 um, in the leaf and in the
       replica's copy. The read energy rises and with it the retention power.
     - Row rwl_hold of ``signoff/rwl_driver.toml`` (at most 100 mV); retention_power
   * - 44
     - The write driver's closing edges do not cross together: WWLB trails WWL by 3.5 ns
       at ss_cold and leads by 0.3 to 0.7 ns elsewhere at the far cell, so the kicks on
       the node do not cancel. A sweep of the two closing lengths found no pair that holds
       both ss_cold and ff_hot within 1.3 ns.
     - medium
     - The node's range is what the match was for, and it holds: node rows on both write
       drivers' own benches. The skew is printed as a stretch row and listed in
       ``signoff/pending``.
     - Rows wwl_driver_node_high and _low, monitor_wwl_driver_node_high and _low, and the
       macro's node_high and node_low at every corner
   * - 45
     - The drawn timer is slower than its schematic, as each slow stage drives about 4 fF
       of wire: read_go to the array's RWL takes 5.4 ns at ss_cold, where its own release
       would come 12 ns after read_go, past the 9 ns high half.
     - medium
     - At ss_cold ``read_go`` ends the read 1.7 ns after SAE, which leaves the latches
       twice the 0.8 ns that they need. The timer's row is the release after SAE.
     - Row release_after_sae of ``signoff/sense_timer.toml``; the checkerboard at ss_cold
       with 0 errors and read access 2.75 ns on the drawn timer (``signoff sim``); the CI run
   * - 46
     - The drawn monitor's M1 node couples 0.66 fF to WBL through the parallel li columns
       of its node and WBL. A check made after WBL returns to vdd reads M1 up to about
       0.2 V higher than its level with WBL low, so it can trip later than track_ratio,
       whose bench holds WBL low, assumes.
     - medium
     - None yet. A bound from the monitor bench at ff_hot, 1.4 V, sample 2: with WBL low
       the drawn M1 takes 96.9 us to fall 0.2 V below its level, against 83.6 us for the
       schematic monitor to reach it, whose track_ratio was 1.44. Joining each row's WBL
       contacts on metal1 instead of li columns would cut the coupling.
     - Not covered by a row; listed in ``signoff/pending`` (monitor_wbl_coupling)
   * - 47
     - Two abutted columns broke metal1 and via2 spacing at their common edge, so no
       core of them could pass DRC.
     - high
     - The amplifier dummies' straps run edge to edge and the vss bus keeps one shield
       via.
     - DRC of ``signoff/core.toml``; ``signoff/column.toml``
   * - 48
     - The planted write-driver faults change only its schematic, which no macro bench
       simulates once the drawn driver is in, so they are no longer caught.
     - medium
     - Both stay in as listed misses. Two more plant a driver error in both the schematic
       and the layout, so LVS still matches and the benches see it.
     - ``tests/faults/wwl_driver_pullup_open_drawn.patch`` (write_time) and
       ``tests/faults/wwl_driver_wwlb_gate_drawn.patch`` (bit_failure) in the CI run
   * - 49
     - At sf, 70 C and 1.4 V the weakest 1 holds for less than the host rules' 6980 cycles,
       and levels found with the read row's other cells as capacitance overstate a word of
       1s.
     - medium
     - The README and the datasheet bound both claims.
     - Rules for the host and Retention in ``doc/datasheet.rst``
   * - 50
     - Holding all ones, every column's unselected 1s fed its bitline until the release, and
       retention power was 55.0 uW at tt.
     - medium
     - The release comes two slow stages after SAE, and the power bench holds all ones.
     - Row retention_power; ``doc/notes/retention_power_data.rst``
