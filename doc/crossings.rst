Crossings
=========

The locked corners pair slow with cold and fast with hot, each at one supply. The
specification's ranges (1.4 to 1.8 V, 0 to 70 C) also allow the crossings below, so each
block's shortest bench was run once at each of them, outside CI. The runs use the drawn
column (extracted capacitance) where a bench places it and the schematics of the other
blocks, with no mismatch unless samples are given.

Scratch corners
---------------

The corners that the lock lacks come from a scratch configuration that includes the
macro's configuration and adds them. Passives are nominal unless stated.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_cold (locked)
     - ss
     - 1.4
     - 0
     - high
   * - ff_70c_1v4
     - ff
     - 1.4
     - 70
     - low
   * - sf_cold (locked), sf_0c_1v8
     - sf
     - 1.4, 1.8
     - 0
     - nominal
   * - sf_70c_1v4, sf_70c_1v8
     - sf
     - 1.4, 1.8
     - 70
     - nominal
   * - fs_0c_1v4, fs_0c_1v8
     - fs
     - 1.4, 1.8
     - 0
     - nominal
   * - fs_hot (locked), fs_70c_1v8
     - fs
     - 1.4, 1.8
     - 70
     - nominal
   * - ff_70c_1v4_passives_high
     - ff
     - 1.4
     - 70
     - high
   * - ss_0c_1v4_passives_low
     - ss
     - 1.4
     - 0
     - low

Results
-------

Node is the storage-node capacitance in hold and leakage the current into a stored 0 with
WBL at vdd (bitcell_char). Write is write_ns and access is access_ns, both held by the
specification to 5 and 10 ns at ss_cold. Resolve is the sense amplifier's time from SAE to
its output for a 50 mV input, rising and falling (sense_amp_speed). Retention is the
nominal cell's figure, the worst of its 16 cells (retention_us), with its decision level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Node (fF)
     - Leakage (pA)
     - Write (ns)
     - Access (ns)
     - Resolve (ns)
     - Retention (us)
     - Level (V)
     - Command
   * - ss_cold
     - 2.96
     - 1.33
     - 1.43
     - 2.36
     - 0.66, 0.99
     - 1524
     - 1.012
     - A ss_cold, R1
   * - ff_70c_1v4
     - 2.53
     - 2.98
     - 0.82
     - 1.15
     - 0.46, 0.58
     - 598
     - 0.905 to 0.913
     - A ff_70c_1v4, R2 ff_70c_1v4
   * - sf_cold
     - 2.57
     - 1.39
     - 1.39
     - 1.74
     - 0.53, 0.86
     -
     -
     - A sf_cold
   * - sf_0c_1v8
     - 2.48
     - 2.10
     - 0.60
     - 0.93
     - 0.33, 0.35
     -
     -
     - A sf_0c_1v8
   * - sf_70c_1v4
     - 2.63
     - 4.14
     - 1.13
     - 1.56
     - 0.51, 0.77
     - 336
     - 0.874 to 0.936
     - A sf_70c_1v4, R2 sf_70c_1v4
   * - sf_70c_1v8
     - 2.53
     - 4.75
     - 0.60
     - 0.90
     - 0.35, 0.36
     - 604
     - 0.918 to 0.927
     - A sf_70c_1v8, R2 sf_70c_1v8
   * - fs_0c_1v4
     - 2.86
     - 1.31
     - 1.01
     - 1.99
     - 0.59, 0.75
     -
     -
     - A fs_0c_1v4
   * - fs_0c_1v8
     - 2.78
     - 2.01
     - 0.54
     - 1.03
     - 0.31, 0.43
     -
     -
     - A fs_0c_1v8
   * - fs_hot
     - 2.92
     - 1.94
     - 0.93
     - 1.80
     - 0.59, 0.74
     - 1036
     - 1.043 to 1.051
     - A fs_hot, R2 fs_hot
   * - fs_70c_1v8
     - 2.84
     - 2.61
     - 0.55
     - 0.97
     - 0.33, 0.45
     - 1842
     - 1.134 to 1.144
     - A fs_70c_1v8, R2 fs_70c_1v8
   * - ff_70c_1v4_passives_high
     - 2.53
     - 2.98
     - 0.82
     - 1.11
     - 0.47, 0.52
     - 598
     - 0.905
     - A ff_70c_1v4_passives_high, R2 ff_70c_1v4_passives_high
   * - ss_0c_1v4_passives_low
     - 2.96
     - 1.33
     - 1.43
     - 2.36
     - 0.68, 0.84
     -
     -
     - A ss_0c_1v4_passives_low

The commands, with CORNER as given in the last column:

- A: ``signoff sim benches/crossings.toml bitcell_char write_time read_access sense_amp_speed --corner CORNER -j 1``.
  The twelve corners ran as one command with the corners joined by commas (498 s of wall
  time for all 48 runs).
- R1: ``signoff sim signoff/coop.toml retention --corner ss_cold --samples 0 -j 1`` (138 s).
- R2: ``signoff sim benches/crossings.toml retention --corner CORNER --samples 0 -j 1``.
  Six corners ran as one command (780 s for six runs).

Mismatch runs
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Command
   * - Sense amplifier offset, 40 samples, mean and sigma (mV)
     - ss_cold
     - -5.1 and 6.2
     - ``signoff sim signoff/coop.toml sense_offset --corner ss_cold,ff_hot -j 1``
   * - Sense amplifier offset, 40 samples, mean and sigma (mV)
     - ff_hot (1.8 V)
     - -39.7 and 8.6
     - same command
   * - Retention, worst of 40 samples (us)
     - ff_hot, 1.4 V
     - 232.9
     - ``signoff sim signoff/coop.toml retention -j 3``
   * - Retention, worst of 40 samples (us)
     - sf_70c_1v4
     - 139.6
     - ``signoff sim benches/crossings.toml retention --corner sf_70c_1v4 --at vdd=1.4 -j 4``
   * - Retention, median of 640 cells (us)
     - ff_hot, 1.4 V
     - 610
     - first retention command
   * - Retention, median of 640 cells (us)
     - sf_70c_1v4
     - 399
     - second retention command
   * - Cells of another draw that read wrong after a hold at the model's 5% quantile, 128 cells, samples 1 and 2 (%)
     - ff_hot, 1.4 V
     - 11.7 and 15.6 (15 and 20 cells, after 334 and 344 us), against the model's 5. The fitted cells gave 6.3 and 7.0 (``doc/notes/model_check_draw.rst``)
     - ``signoff sim signoff/coop.toml model --corner ff_hot --at vdd=1.4 --at quantile_check=1 --samples 2 -j 2`` on commit 7539f37

The sf run was made after the replica's bitline load had moved from 43 to 48 fF, while every
other run here has 43 fF. On the same corner its nominal cell gives 372 us against 336 us
with 43 fF. fs_hot was run without mismatch only.

Every retention figure in this table was found with the trapezoidal rule and the six-step
halving search, which put the decision levels up to 27 mV high at ff_hot and 1.4 V
(``doc/notes/level_search.rst``). The bench now integrates with gear and reads each cell
three times. The crossings were not run again with it.

The offset's sigma meets the specification's 15 mV at both corners. Its mean at ff_hot is
-40 mV, against -5 mV at ss_cold. That bench keeps the schematic amplifier, whose reference
node lacks the drawn wiring that its RBL load now carries, so its mean is not the drawn
column's. The drawn column's own mean offset, from ``benches/column_offset.sp``, lies between
-3.0 and +4.7 mV at the five locked corners and is held by the row column_mean_offset.

What stops working
------------------

The sense amplifier's speed bench first failed at three crossings (sf at 1.8 V, 0 and 70 C,
and ff at 70 C and 1.4 V with passives high), where it read a +50 mV input as 1. That bench
still loaded RBL with the schematic's 9 fF of wire while the reference capacitor had been
sized to the drawn RBL, so the unequal kickback looked like more than 50 mV of offset. With
the drawn column's 24.7 fF of bitline wiring on RBL it resolves 50 mV at every crossing, in
0.31 to 0.78 ns (``signoff sim benches/crossings.toml sense_amp_speed --corner CORNERS``,
all fourteen corners in one command). The three rows above carry the new figures, and the
other rows of that column are from the first run.

Within a nominal column at sf_70c_1v4 the sixteen identical cells find decision levels from
0.874 to 0.936 V, and at ff_70c_1v4 from 0.905 to 0.913 V, while tt gives one level for
every cell. The read decision of a cell therefore depends on the rows read before it or on
the levels of the unselected cells by up to 60 mV at sf, 70 C and 1.4 V. The cause was not
isolated.

Every other figure stays within the specification's limits at every crossing. The worst
retention at 1.4 V and 70 C is at sf, both for the nominal cell (336 us, against 598 us at
ff and 1036 us at fs) and for the worst of 40 samples (139.6 us, against 232.9 us at ff),
because a 1 held against WBL at ground leaks mainly through the write NMOS's channel (the
write PMOS turns off once the node has dropped a little). Every figure still meets the
specification's 10 us and the stretch goal of 40 us.

Retention tracking mode
-----------------------

The monitor bench ran at all seven crossings of the scratch configuration
(``signoff sim benches/crossings.toml monitor_char --corner CORNERS``, about 10 CPU seconds
a corner, commit 48cd289's monitor). rho, the bitcell's time to 0.9 V over the monitor's,
stayed between 7.28 (fs, 0 C, 1.8 V, the 0) and 9.00 (fs, 70 C, 1.8 V, the 1), and the two
crossings with passives off their corner gave the figures of their transistor corners. The
datasheet's section on the mode has the table.

The retention bench carried the column's monitor at the three crossings that the plan
names, 20 samples each, one command a crossing (``signoff sim benches/crossings.toml
retention --corner CORNER --at vdd=SUPPLY --samples 20``, commit 7f639f9, 65 CPU minutes in
all):

.. list-table::
   :header-rows: 1

   * - Crossing
     - track_ratio, worst of 20
     - Worst retention of 20 (us)
     - Median of the nominal column (us)
   * - sf, 70 C, 1.4 V
     - 1.37
     - 150.9
     - 382.3
   * - sf, 70 C, 1.8 V
     - 1.69
     - 241.9
     - 578.1
   * - fs, 70 C, 1.8 V
     - 2.45
     - 966.5
     - 1704

The worst retention at sf, 70 C and 1.4 V is 150.9 us over these 20 samples, against the
139.6 us of the earlier 40, and the datasheet keeps 139.6 us. Every worst case is a 1. No 0
of the array reached its level within the 4 ms hold at any of the three, so the 0 state's
ratio (3.78 to 6.48 over the 60 samples) rests on the end of the hold.
