Coop datasheet
==============

Coop stores 16 words of 16 bits in 3T gain cells and refreshes them itself. This sheet
gives the figures of its blocks on transistors. Every figure comes from ngspice on the
schematic netlists with junction areas and estimated wire loads (no extracted layout yet),
and names the command that made it on 2026-12-22.

Bitcell
-------

The write port is a transmission gate of nfet_01v8 and pfet_01v8, both 0.42/0.5 um, and the
storage and read device is an nfet_01v8 of 0.42/0.15 um. The long write gates keep the
leakage into a stored 0 near 2 pA, and the small read device keeps its channel a small part
of the node in a read.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.8 V, 27 C
     - ff_hot, 1.8 V, 70 C
     - ff_hot, 1.4 V, 70 C
   * - Node capacitance in hold (fF)
     - 0.88
     - 0.85
     - 0.87
   * - Node capacitance in a read, RWL at ground (fF)
     - 1.13
     - 1.11
     - 1.11
   * - Leakage into a stored 0, WBL at vdd (pA)
     - 1.9
     - 2.6
     - 2.2

Run: ``signoff sim signoff/coop.toml bitcell_char --corner tt`` (and ``--corner ff_hot``,
with ``--at vdd=1.4``). The read device's channel adds 0.25 fF, about 22% of the node in a
read. The plan's target was a node of 1.5 fF. We kept the three devices alone because the
leakage came out at half the plan's budget, so the retention rows hold with a wide margin
at 0.88 fF. The drop of a fresh 1 as RWL falls is in the read access figures below.

Read and write
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - Read access, RWL at 50% to the latched output at 50%, fresh 1 (ns)
     - 1.90
     - at most 10
     - ``signoff sim signoff/coop.toml read_access --corner ss_cold``
   * - Drop of a fresh 1 on the RWL edge, ss_cold (V)
     - 0.36
     -
     - same run, ``node_drop_v``
   * - RBL under the read of a fresh 1 at SAE, ss_cold (V)
     - 0.36
     -
     - same run, ``rbl_read``
   * - Write time, WWL at 50% to 90% of the swing, worse edge (ns)
     - 0.34
     - at most 5
     - ``signoff sim signoff/coop.toml write_time --corner ss_cold``

The write bench opens row 5 at the same edge at which both write bitlines switch, so the
driver's edge counts in the write time. Note that when the gates close, WWLB leads WWL by
one inverter, so a written 1 is kicked about 0.15 V above vdd and a written 0 slightly
below ground. The swing is taken to the written rail, before that kick.

Retention
---------

The retention bench first finds the decision level of the storage node by reading cell 0
with the real timer and sense amplifier, bisecting its starting level. It then holds the
checkerboard and its inverse for 4 ms, first with every WBL at vdd (the 0s decay) and then
with every WBL at ground (the 1s decay), and times each cell to the decision level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision level (V)
     - Worst 1, WBL at ground (us)
     - Worst 0, WBL at vdd (us)
   * - tt, 1.8 V, nominal
     - 1.11
     - 562
     - over 4000
   * - ff_hot, 1.8 V, 40 samples
     - 0.97 to 1.26
     - 77 (worst of 640 cells)
     - over 4000
   * - ff_hot, 1.4 V, 40 samples
     - 0.86 to 1.12
     - 53 (worst of 640 cells)
     - over 4000

Run: ``signoff sim signoff/coop.toml retention``. A 0 that rises by leakage slows as its
write gates see less voltage, and it never reaches a decision level this high within the
run. A 1 held against WBL at ground has only vdd minus the decision level of margin, so it
sets the figure. The decision level moves with each sample because the sense amplifier's
offset and the read cell's own threshold move it.

Sense amplifier
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Offset sigma, 40 samples, tt (mV)
     - 8.2
     - ``signoff run signoff/coop.toml`` in the CI run of commit ef93793
   * - Mean offset over the corners, no mismatch (mV)
     - -16.5 (ff_hot) to +15.5 (ss_cold)
     - ``signoff sim signoff/coop.toml sense_offset --samples 0``
   * - Resolution of 50 mV, SAE to output, ss_cold (ns)
     - 0.83
     - ``signoff sim signoff/coop.toml sense_amp_speed --corner ss_cold``

Power
-----

Retention power from vdd at tt with refresh every 250 cycles and no port traffic is
41.8 uW (``signoff run signoff/coop.toml`` in the CI run of commit ef93793), against the
limit of 50 uW. The plan estimated 13 uW from the energy of each row refresh. Where the
rest goes has not been broken down by simulation yet.
