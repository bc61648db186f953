CI over its time limit: merged fingers and configurations side by side
=======================================================================

What went wrong
---------------

The project's CI stopped at its limit of 7200 s on commit 4754b54, during
``signoff run signoff/core.toml``, after ``signoff run signoff/coop.toml`` had taken 6301 s
on its own. Our own CI run of commit bebce09 on this machine took 8299 s and 747.8 CPU
minutes. Two causes:

- The drawn read-wordline driver has its 36.8 um pull-down as 16 fingers and its other
  stages as fingers too, and Magic writes every finger as a device: 29 devices against
  the schematic's 8. A retention deck places 18 drivers, so they were 522 of its 995
  transistors, and ngspice spends most of a bench's time evaluating devices. One search
  step of the retention bench at ff_hot, 1.4 V took 61 to 65 s on one thread, and a whole
  retention run 3.2 to 5.8 minutes in that CI run; the 81 runs were 368 CPU minutes.
- ``.ci/run`` ran the configurations one after another, so the core's (a quarter-hour
  checkerboard on one core), the column's and the six leaves' waited for the macro's to end while most
  cores idled through its last minutes.

Looser tolerances were no way out: on one search step (ff_hot, 1.4 V, sample 1), gear at
``reltol=2e-3`` moved a read's margin by up to 28 mV and ``trtol=20`` by up to 115 mV, which
is what the note on the level search found before.

What we changed
---------------

- ``layout/merge_fingers.py`` merges the fingers of each transistor in Magic's netlist of
  the read driver (``signoff extract signoff/rwl_driver.toml``) into one instance: one
  finger's width and length, ``m`` for the count, the kit's ``mult`` for the count so that
  its mismatch spread is that of the fingers' mean, and the fingers' junction area and
  perimeter on each net. ``make`` writes ``build/merged/rwl_driver.spice``, and the macro's
  configuration names it as the driver's ``extracted`` netlist, which signoff compares with
  the schematic and holds to Magic's capacitance. The driver's own configuration still
  signs off on Magic's netlist as it is.
- The core is merged the same way (``signoff extract signoff/core.toml``, 2,855 transistors
  as 1,880, the sixteen monitors' copies among them), for the whole-macro benches, which
  draw no mismatch; the core's own configuration still runs its checkerboard on Magic's
  netlist. signoff refuses a project's netlist that does not match the schematic, so under
  the planted fault that changes only the write driver's schematic the write-time run,
  which places the core, now stops on the core's netlist instead of meeting its row; the
  fault stays a listed miss. On the checkerboard at tt a merged core took 608 s of analysis
  against 964 s in the CI run of bebce09, with no error and both node extremes within
  1.2 mV.
- The monitor alone is not merged where the column benches draw mismatch: its leaking
  copies set the decay, and one draw with the spread of their mean leaks less on average
  than fourteen draws.
- ``make merged`` writes the merged netlists, apart from ``make layout``: signoff extract
  refuses a layout that does not match its schematic, so in the CI run of 84932c6, where
  ``make layout`` wrote them too, the column's planted missing WBL contact (built with
  ``make layout``) stopped the build at the core's extraction instead of reaching the
  column's LVS, and the column's configuration ended in an error. The two driver faults
  drawn in the layout and the schematic build with ``make layout merged``. Rerun of
  ``signoff run signoff/column.toml`` with the change: SIGNOFF PASS, both faults caught.
- ``.ci/run`` runs the other configurations, one job at a time, beside the macro's and
  prints their output after it, the two long ones first.
- The tracking bench and its five rows, which are ours, moved from the macro's
  configuration to ``signoff/tracking.toml`` with the same cells and views. signoff starts
  runs in the order of the rows, the specification's first, so the bench used to start
  after every other run of the macro and end the run: in the CI run of bebce09 it started
  at 78 minutes of the spec check. Beside the macro's it starts at once. The configuration
  is of the macro's kind (``signoff/tracking.limits.toml``, typical corner only). Of the
  drawn blocks' kind, as first tried with their corner file, every row failed because the
  bench's gain-cell parts have no layout of their own (they are drawn inside the column),
  though every figure was met: no failure, 0.292 uW in standby, a power ratio of 5.75 and
  monitor nodes between -0.261 and 1.877 V (``signoff run -j 1 signoff/tracking.toml``,
  33.6 minutes, Magic's core).

Checks
------

With mismatch off, one search step of the retention deck (ff_hot, 1.4 V) took 28.9 s of
analysis with the merged driver against 57.0 s with Magic's, read the same 18 bits, and
moved no margin by more than 3.7 mV and no SAE edge by more than 1.8 ps. The nominal
retention run at tt (``signoff sim signoff/coop.toml retention --corner tt --samples 0
--at vdd=1.8``) took 98 s and gave 2539.6 us with levels of 1.0620 to 1.0658 V, against
2550.66 us and 1.0608 to 1.0647 V in the CI run of bebce09; read access at ss_cold stayed
at 2.318 ns. With mismatch on, the merged driver draws fewer numbers, so every device after
the first driver takes another draw and each sample is a new sample. Eight samples at
ff_hot and 1.4 V (``signoff sim signoff/coop.toml retention --corner ff_hot --samples 8 --at
vdd=1.4``, eight jobs on the machine) took 108 to 153 s a run and gave 230.7 to 317.3 us.
The model at ff_hot and 1.4 V took about 2.2 minutes a search step against about 4, and the
model check at tt met its row on both samples (13.0% and 7.1%). The new draw of the model's
sample 2 found a fault in the model's level search (``doc/notes/crossed_bracket.rst``).

A CI run of commit 5a50c26, with the driver merged and neither the core merged nor the
tracking bench moved, was stopped after 58 minutes of the macro's spec check. It had
started the model, model check, logic and flow runs at 48 minutes, where the run of bebce09
started them at 58, though the host ran slower than on that day (each checkerboard 18.1 to
18.8 minutes against 16.0 to 16.5), and the 81 retention runs took 268.6 minutes against
368.2, 2.1 to 4.5 minutes each with nine jobs on the machine.
