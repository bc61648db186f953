Tracking figures on the provisional monitor
===========================================

The retention bench and the model's array deck carry the column's monitor (``cells/monitor.spice``,
sixteen copies of the bitcell's write devices a gate) with a write-wordline and a
read-wordline driver of the array's own design for each of rows 16 and 17. The search reads
both monitor rows after the array, and both holds write the monitors with the array's word.
The retention bench prints ``track_ratio`` and the model ``track_bfp``. With the provisional
monitor neither figure can be made yet, for the two reasons below.

The monitor is not written
--------------------------

A monitor row's write gate is sixteen bitcell gates in each of sixteen columns, about
0.54 pF on WWL and on WWLB against 56 fF on an array row. The write-wordline driver closes
its row slowly on purpose (its WWL pull-down is 4 um long), and with ten times the load WWL16
crosses half of vdd at 47 ns at tt against 19 ns for row 0, and WWLB16 at 57 ns. The write
select falls at 15 ns and WBL moves to its hold level at 25 ns, so the monitor's gate is
still open and takes the hold level instead of the written word. M1 starts its hold near
0 V and M0 near vdd at tt and at ff_hot (1.4 and 1.8 V, two samples each), which the
measurement reports as a monitor that starts past its level. The same holds in the macro,
where WBL carries the next cycle's data 20 ns after a write. The monitor rows need a driver
that closes within the write cycle, or a gate with less load.

Existing figures
----------------

The monitors and their drivers come after every other device in both decks, so every
existing device keeps its mismatch draw and the figures move only by the monitor's load. At
ff_hot with two samples the retention of the column fell by 0.7 to 1.3% (313.2, 233.4,
513.6 and 360.3 us at 1.4 and 1.8 V against 315.9, 236.5, 518.3 and 362.8 us), and the
lowest decision level rose by 4 to 6 mV with the monitor's read devices on RBL. The model at
ff_hot and 1.4 V fitted medians of 537 and 544 us (542 and 549 us before) and gave a
bit-failure probability of at most 1.9e-57 (1.2e-57 before). Under the WWLB-gate fault, planted in a
copy, every cell of both samples failed in the first search step and the bench stopped the
search there as before, with a bit-failure probability of 1 (194 s for both samples).

The transistor check at tt does not pass with the monitors on the deck. In both samples the
level search stopped at step 3 because a column read a 1 more than 5 mV above a 0 in margin
within one transient (sample 1, column 3: row 0 read as 1 at 60.9 mV and row 6 as 0 at
55.8 mV, while the column's other reads placed its threshold near 57 mV). The search
allows 5 mV for the amplifier's threshold moving with its history, and this column moved
by about that much over one step. The monitor adds its two read devices to RBL without the
replica and the reference following, which shifts every margin a little, and is the one
change to the array's reads. On f86e657, without the monitors, the same command passed
(median errors of 1.3 and 14.5%, 796 s), and no column read a 1 more than 0.3 mV above a 0
within a step. So the monitors widen the read-to-read spread of a column's threshold at tt
from under 1 mV to about 5 mV, and the cause has not been found yet. The check has not
been run again since.

Where the monitor would stand
-----------------------------

To see past the write, we ran copies of both decks, outside the project, in which WBL moves
to its hold level at 105 ns instead of 25 ns, once the monitor rows have closed. These
figures come from those copies (ff_hot, two samples, before the monitors and their drivers
were moved to the end of the decks, so the draws differ slightly from the committed decks).

.. list-table::
   :header-rows: 1

   * - Run
     - Weakest 1 (us)
     - T_m of M1 (us)
     - Ratio for the 1
     - M0
     - Ratio for the 0
   * - 1.4 V, sample 1
     - 347.0
     - 80.7
     - 2.40
     - settles at 0.70 V, level 0.78 V
     - none
   * - 1.4 V, sample 2
     - 240.6
     - 109.2
     - 1.28
     - settles at 0.70 V, level 0.77 V
     - none
   * - 1.8 V, sample 1
     - 544.7
     - 124.5
     - 2.59
     - 538.6 us
     - 4.24
   * - 1.8 V, sample 2
     - 363.5
     - 157.5
     - 1.40
     - 530.1 us
     - 4.30

At 1.4 V and 70 C a stored 0 creeps towards an equilibrium below its level, in the cells
(no 0 crossed in 4 ms) and in M0 alike, which reaches 0.70 V at 2 ms and stays there. An M0
that never trips gives the standby state no figure, so ``track_ratio`` stays unmeasured
there until the monitor's pull-up against pull-down balance puts M0 across its level. The
model's copy at 1.4 V gave, on sample 2, monitors with a median M1 trip of 92.7 us
(sigma of ln T 0.13) and a probability of 2.7e-7 for the 1, with no figure for the 0 for
the same reason. Sample 1 of that copy stopped in the search, whose step 1 saw a column
read a 1 more than 5 mV above a 0 in margin. The committed deck passed the same step on the
same sample, so the search's tolerance of 5 mV is close to what the shifted breakpoints of
the copy move a read.

Cost
----

.. list-table::
   :header-rows: 1

   * - Run
     - Before (f86e657)
     - With monitors
   * - retention, tt, one run
     - 36.4 s
     - 50.0 s
   * - retention, ff_hot, 2 samples at 1.4 and 1.8 V and the nominal run
     - 169 s
     - 224 s and 291 s
   * - model, ff_hot, 1.4 V, 2 samples
     - 421 s
     - 636 s and 703 s

These are the user and system time of ``signoff sim`` under ``/usr/bin/time``, on a machine
shared with other runs, which moved the two monitor runs of each bench by 10 to 30%. In the
retention bench a search step now reads 18 rows (221 ns instead of 197 ns), and the monitor
with its drivers adds 94 devices to about 410. Together they cost a third to two thirds more
a run (11 to 24 s), which over the 81 retention runs of CI is 15 to 33 CPU minutes more. The
model's deck gains eight monitors and four drivers, 556 devices, and its two samples cost
215 to 282 s more, about 4 to 5 CPU minutes. ``model_check`` places the same deck and grows
in proportion.

Outcome
-------

With the final monitor (``cells/monitor.spice``, 14 and 6 copies on M1, one and 12 on M0)
and one wwl_driver a monitor in both decks, the sixteenth share of the core's
``monitor_wwl_driver``, both monitors are written in their cycle. At ff_hot with two samples
(``signoff sim signoff/coop.toml retention --corner ff_hot --samples 2``) track_ratio was
1.44 to 1.80, M1 tripped at 89.5 us in the weakest sample at 1.4 V, and M0 tripped at about
450 us, so the 0 state has a figure. The replica and the reference capacitor now follow the
longer RBL. The transistor check at tt passed again with the monitors on the deck (median
errors of 9.0 and 15.2%, ``signoff sim signoff/coop.toml model_check --corner tt --samples
2``), so the read-to-read spread above went with the unwritten monitors, although it was
not measured again. The model still gives no figure for the 0 state, because no cell of the
array crosses its level within the hold (``signoff/pending``).
