Coop datasheet
==============

Coop stores 16 words of 16 bits in 3T gain cells and refreshes them itself. The column
(16 bitcells, the write driver, the precharge and the sense amplifier) is drawn in Magic and
every bench that places a column simulates its extracted netlist (capacitance only). The
wordline drivers, the sense timer, the replica and the reference decoupling are still
schematics with junction areas. Each figure below says whether it is schematic or extracted
and names the command that made it, on 2026-12-23 unless a table says otherwise. The model
of bit-failure probability is not built yet.

Bitcell
-------

The write port is a transmission gate of nfet_01v8 and pfet_01v8, both 0.42/0.5 um, and the
storage and read device is an nfet_01v8 of 0.42/0.15 um. The storage-node diffusions of the
two write devices are drawn long (0.80 um2 of n+ and 1.20 um2 of p+). Their junctions add
capacitance at zero bias in the state that needs it, so a gate that closes and an RWL that
steps move the node less, and the node holds more charge against the same leakage.

.. list-table::
   :header-rows: 1

   * - Figure (schematic bitcell)
     - tt, 1.8 V
     - ff_hot, 1.8 V
     - ff_hot, 1.4 V
   * - Node capacitance in hold, node near ground (fF)
     - 2.67
     - 2.45
     - 2.53
   * - Node capacitance in a read, RWL at ground (fF)
     - 2.89
     - 2.70
     - 2.74
   * - Leakage into a stored 0, WBL at vdd (pA)
     - 2.10
     - 3.54
     - 2.98

Run: ``signoff sim signoff/coop.toml bitcell_char --corner tt,ff_hot,ss_cold --at
vdd=1.4,1.8``. On the drawn column the node adds 0.81 fF of wiring, of which 0.37 fF goes to
vss and 0.18 fF to vdd (``signoff extract signoff/column.toml column``).

The write wordline driver opens fast and closes slowly. WWL falls through a 0.42/4 NMOS and
WWLB rises through a 0.42/1 PMOS, so the two edges take about 1.4 ns at tt and 2.5 ns at
ss_cold and cross together. Their overlap kicks cancel and most of the conducting device's
channel charge drains back into the driven WBL. Over the whole-macro pattern on the drawn
column the storage nodes stay between -0.17 and 1.88 V at every corner (rows node_low and
node_high), inside the range of the kit's 1.8 V models.

Drawn column
------------

The column is 5.2 um wide and 128.8 um tall (669.6 um2), with the bitcells on a 3.6 um pitch
and the periphery below them. Wordlines and buses cross it from edge to edge so that sixteen
columns abut. vss shields run between RBL and WBL and along both edges. The StrongARM input
pair is split ABBA with dummies at the ends, its two halves are drawn as mirror images, and
the sampled-reference MIM capacitor (3.15 x 3.15 um) sits over the pair.

.. image:: column_layout.png
   :width: 100%

The picture shows the column cut into six strips, array at the top left
(``make layout picture``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic estimate
     - Drawn, extracted
   * - RBL capacitance, devices and wiring, tt (fF)
     - 17.6
     - 32.6
   * - RBL wiring alone (fF)
     - 8.8
     - 22.6
   * - WBL wiring (fF)
     - 9.0
     - 18.1 (19.1 between neighbours)
   * - RBL to its own WBL (fF)
     - 0.09
     - 0.010
   * - RBL to the next column's WBL (fF)
     - 0.09
     - 0.046
   * - RBL to each neighbour's RBL (fF)
     - none
     - 0.039
   * - Sampled-reference node over RBL, tt, ss_cold, ff_hot
     - 1.05
     - 1.01, 1.13, 0.92
   * - Replica bitline over RBL, tt, ss_cold, ff_hot
     - 2
     - 1.99, 2.08, 2.03

The capacitances come from charge injection on the extracted netlist (``signoff sim
signoff/coop.toml bitline_char --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``), the wiring and
couplings from the column's own extraction and from one extraction of three abutted columns
(``make abutted``). A lone column's extraction sees nothing beyond its edge, so
``cells/array.spice`` adds the 0.046 fF between each RBL and the next column's WBL. The
replica's wire (48 fF) is twice the drawn bitline's wiring, and the rows replica_ratio and
column_mean_offset hold the replica's ratio and the drawn amplifier's mean offset at every
corner.

Read and write
--------------

A read releases the precharge about 1 ns after ``read_go`` rises and pulls the row's RWL
low. The replica, whose read cell is held at 1, fires SAE when its bitline crosses about
vdd/2. Four slow stages after SAE a one-shot release returns the array's RWL to vdd and
restores the precharge and the reference switches, so the unselected 1s stop feeding the
bitline once the latches have captured. The release is cleared only when ``read_go`` falls,
and the replica stays on ``read_go``, so SAE fires once a read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic column
     - Drawn column
     - Limit
   * - Read access, RWL at 50% to the latched output at 50%, ss_cold (ns)
     - 1.48
     - 2.32
     - at most 10
   * - Read access at tt and ff_hot (ns)
     - 0.58, 0.47
     - 0.95, 0.78
     -
   * - Drop of a fresh 1 on the RWL edge, ss_cold (V)
     - 0.11
     - 0.11
     -
   * - Write time, first wordline edge at 50% to 90% of the swing, ss_cold (ns)
     - 0.67 (from WWL)
     - 1.43
     - at most 5
   * - Write time at tt and ff_hot (ns)
     - 0.24, 0.20 (from WWL)
     - 0.57, 0.48
     -
   * - Write time of the drawn column alone, tt, ss_cold, ff_hot (ns)
     -
     - 0.32, 0.85, 0.26
     - at most 5

Drawn figures: ``signoff sim signoff/coop.toml read_access write_time --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot`` and ``signoff run signoff/column.toml``. The schematic
figures are from the same benches on commit ee70b7d, with the estimated wire loads. Read
access integrates with gear (``doc/notes/integration_method.rst``). The write time now
starts at whichever wordline crosses mid-supply first, because a slow WWL lets the PMOS move
the node before WWL reaches 50%.

Retention
---------

The retention bench first finds the decision level of every cell of the column. It reads
all 16 rows three times and takes each level from the margin of the reads, RBL less the
sampled reference as SAE rises, where the line through a cell's reads on either side of
its flip meets the column's threshold (``doc/notes/level_search.rst``). Each level is the
node just before the cell's own read. The bench then writes 0s into every row through the
write port and holds for 4 ms with every WBL at vdd (the 0s decay), writes 1s and holds
with every WBL at ground (the 1s decay), and times each cell to its own level. The other
fifteen columns load the row and read buses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst cell (us)
     - Median of the columns' medians (us)
     - Decision levels (V)
     - Written levels (V)
   * - tt, 1.8 V, nominal
     - 2638
     - 2664
     - 1.049 to 1.053
     - 0.008 and 1.776
   * - ff_hot, 1.4 V, 40 samples
     - 202.9 (sample 5, cell 13)
     - 555
     - 0.73 to 1.11
     - -0.020 to -0.008 and 1.391 or more
   * - ff_hot, 1.8 V, 40 samples
     - 342.1 (sample 5, cell 13)
     - 867
     - 0.80 to 1.18
     - -0.012 to 0.005 and 1.769 or more

Run: the CI run of commit acb4acf (``signoff run signoff/coop.toml``). The written levels are
the highest 0 and the lowest 1 that the write port left. The search integrates with gear,
because the trapezoidal rule put the levels up to 27 mV high. The CI run of commit 7385ebc,
with that rule and a six-step halving search, gave 154.7, 266.7 and 2834 us. The two runs
also draw different mismatch samples, because the row selects of the bench no longer pass
kit buffers, so the figures are not a before and after of one set of cells. Sample 1's
levels changed throughout when the buffers went, since the kit draws mismatch device by
device in netlist order. The first cut, which timed every cell to cell 0's level on a
0.88 fF node, gave 53.5 us, 77 us and 562 us.

A 0 held against WBL at vdd never reached its level within 4 ms. A 1 held against WBL at
ground leaks mainly through the write PMOS, so it sets every figure, and sf at 70 C is the
worst process. With 40 samples at sf, 70 C and 1.4 V the worst cell held 139.6 us and the
median of 640 cells 399 us (``signoff sim benches/crossings.toml retention --corner
sf_70c_1v4 --at vdd=1.4``, a run made before the amplifier was redrawn and with the
trapezoidal rule, against 232.9 us at ff_hot in the same state of the design). The
crossings are in ``doc/crossings.rst``.

Sense amplifier
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Offset sigma, 40 samples, tt (mV)
     - 8.60
     - CI run of commit acb4acf (``signoff sim signoff/coop.toml sense_offset``), schematic
       amplifiers with the drawn RBL's wiring on each input
   * - Mean offset of the drawn amplifier, five corners (mV)
     - -3.0 to +4.7
     - ``signoff sim signoff/coop.toml column_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``
   * - Sampled reference against the vref bus at SAE (mV)
     - -0.5 to +10.0
     - same run, ``reference_error_mv``
   * - Resolution of 50 mV, SAE to output, ss_cold, rising and falling (ns)
     - 0.68, 0.77
     - ``signoff sim signoff/coop.toml sense_amp_speed --corner ss_cold``

The offset bench keeps the schematic amplifier, whose reference node lacks the drawn wiring,
so its own mean (-35 to -24 mV over the samples at tt) is not the drawn column's. The sigma
is set by the input pair and the latch and is taken from it.

**Noise, an estimate.** ngspice's transient is noiseless, so noise is estimated from a
``.noise`` run of the StrongARM's input pair and tail at the start of the integration
phase, integrated over the time to a 0.4 V split (``benches/sense_noise.sp``), and from
kT/C of the sampled reference, the RBL and the storage node. Added to the offset sigma by
root sum of squares, noise moves it by about 0.15 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifier (mV)
     - Reference kT/C (mV)
     - RBL kT/C (mV)
     - Node kT/C (mV)
     - Offset sigma (mV)
     - Total, estimate (mV)
   * - tt
     - 0.71
     - 0.36
     - 0.36
     - 1.25
     - 8.60
     - 8.73
   * - ss_cold
     - 0.55
     - 0.33
     - 0.35
     - 1.13
     - 6.19
     - 6.33
   * - ff_hot
     - 0.81
     - 0.40
     - 0.39
     - 1.37
     - 8.65
     - 8.81

The node's kT/C is counted one to one at the input, which overstates it. The sigmas at
ss_cold and ff_hot are from ``signoff sim signoff/coop.toml sense_offset --corner
ss_cold,ff_hot`` before the reference capacitor was resized.

Power
-----

Retention power from vdd with refresh every 250 cycles (5 us) and no port traffic, over one
whole refresh period, drawn column, ``signoff sim signoff/coop.toml retention_power --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Power (uW)
     - Read cycle (pJ)
     - Capture cycle (pJ)
     - Write-back cycle (pJ)
     - Idle cycle (pJ)
   * - tt
     - 33.7
     - 8.57
     - 0.86
     - 0.59
     - 0.002
   * - ss_cold
     - 20.0
     - 5.19
     - 0.49
     - 0.39
     - 0.0001
   * - ff_hot
     - 39.8
     - 8.82
     - 0.99
     - 0.70
     - 0.13
   * - sf_cold
     - 22.4
     - 5.87
     - 0.50
     - 0.36
     - 0.0001
   * - fs_hot
     - 20.2
     - 4.78
     - 0.52
     - 0.42
     - 0.02

The limit is 50 uW at tt. Before the read release the figure was 41.8 uW on the schematic,
and with it 22.4 uW on the schematic. The drawn column's wiring raises it to 33.7 uW, above
the 25 uW that we aimed at. In a read cycle at tt 0.30 pJ goes before the precharge
releases, 0.88 pJ up to SAE, 3.54 pJ from SAE to the release (sixteen latches regenerating,
the SAE wire and the last of the feeding current), 1.36 pJ from the release to the falling
edge (bitline and bus restore) and 2.39 pJ in the low half, most of it the reset of the
sixteen StrongARMs' internal nodes. Every read counts exactly one SAE pulse (rows
one_sae_per_read and one_sae_per_read_power).
