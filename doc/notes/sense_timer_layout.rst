Drawn sense timer and replica
=============================

The sense timer and the replica column are two leaves, drawn by ``layout/sense_timer.tcl``
and ``layout/replica.tcl`` and signed off together by ``signoff/sense_timer.toml``. They sit
below the read wordline drivers, right of the column periphery, and are placed as one group.

Floorplan
---------

Both cells have their origin at the lower-left corner, level with the bottom of the columns
(macro y -71.165). The replica is placed 1.0 um right of the timer, and the four pins they
share meet across that gap at equal y, so the core draws four short metal3 straps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - sense_timer
     - 12.64
     - 70.95
     - 897
   * - replica
     - 20.4
     - 129.95
     - 2652

The replica's bitcell rows sit at macro y 3.6 r like the array's, so its upper part
(macro y 0 to 58.8) lies right of the read wordline drivers. Those must end at least 1.3 um
left of the replica, which is 14.6 um right of the timer's left edge.

Pins
----

Every pin is metal3, 0.33 um tall. The timer's pins that go to the array sit at the y of the
column's own buses, so their straps run straight.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Edge
     - y in the cell (um)
     - Macro y (um)
   * - sense_timer
     - read_go
     - left
     - 70.765
     - -0.4
   * - sense_timer
     - pre
     - left
     - 51.315
     - -19.85
   * - sense_timer
     - vdd
     - left and right
     - 49.615
     - -21.55
   * - sense_timer
     - vss
     - left and right
     - 44.06
     - -27.105
   * - sense_timer
     - sae
     - left
     - 33.2
     - -37.965
   * - sense_timer
     - pre_replica
     - right
     - 51.315
     - -19.85
   * - sense_timer
     - rbl_replica
     - right
     - 66.145
     - -5.02
   * - replica
     - pre
     - left
     - 51.315
     - -19.85
   * - replica
     - vdd
     - left
     - 49.615
     - -21.55
   * - replica
     - vss
     - left
     - 44.06
     - -27.105
   * - replica
     - rbl_replica
     - left
     - 66.145
     - -5.02

The replica's vref, sae, second vss and second vdd buses also reach its left edge. They are
not pins, and the timer keeps its own metal3 away from its right edge at those levels.

Replica
-------

The replica must load its bitline twice as the column loads RBL, at every corner. We get
that by construction: it holds two stacks of sixteen rows, drawn with the column's own
bitcell rows, tracks and periphery (the same code in ``layout/tracks.tcl`` and
``layout/periphery.tcl``), and joined on metal3 just above the top row. Each stack keeps the column's precharge and
amplifier, so the replica's two precharges and two idle amplifiers are the column's
drawing. The write driver is left out, but its rows stay empty so that the periphery keeps
the column's levels and each RBL the column's length. The rbl_replica pin leaves through
those empty rows.

Every write gate is open, with wwl on vdd and wwlb on vss. WBL is on vss in both stacks,
except in row 7 of the second stack, whose WBL takes vdd from its own rail, so that cell
holds the 1. Rows 0 to 7 of both stacks are the sixteen read cells on the replica's RWL.
Rows 8 to 15 have RWL on vdd and hold 0, so they stay idle.

The first drawing had eighteen rows a stack, standing for a column with its monitor's two
read devices as the schematic's estimate did. In the CI run of commit 0100461 its bitline
measured 2.08 to 2.27 times the drawn RBL (2.27 at fs_hot and 2.26 at ss_cold), over the row
replica_ratio's 2.2, because the join and the pin run add wire that a column does not have.
Seventeen rows a stack gave 2.01 to 2.18 and sixteen 1.93 to 2.10 (``signoff sim
signoff/coop.toml bitline_char`` at the five corners), so the stacks have sixteen rows.

The replica's RWL comes from its own copy of the rwl_driver circuit, with sel on vdd, drawn
right of the second stack below the array. Its tracks run up beside the stack to the eight
read rows. The amplifiers' vref and sae buses are tied to vdd and vss there.

Where the stacks meet, the dummies' vss straps end 0.07 um apart on metal1 and the vss
bus's shield vias 0.05 um apart. The column has the same gaps against a neighbour, so the
replica joins them across the seam.

Sense timer
-----------

Each transistor has a row of its own, with its gate across the cell, and every net has a
metal2 track of its own, as in the column periphery. Each stage's PMOS and NMOS are in
adjacent rows, and the stages alternate between PMOS first and NMOS first, so that two PMOS
rows share one n-well. A tap sits on the supply track beside each source row.

The first drawing put all PMOS above all NMOS. Each stage's output then ran about 35 um
of metal2, and the four slow stages of 0.42/0.5 um devices slowed down about four times:
at ss_cold SAE did not rise within 12 ns of read_go. Adjacent rows fixed that. Two n-wells
without a tap near their ends also failed the latch-up rule (15 um to a tap), which the
taps beside the source rows removed.

Figures
-------

Both cells are clean in DRC (KLayout and Magic) and LVS. The row of
``signoff/sense_timer.toml`` is the time from SAE to the release of the read wordlines
(pre falling), which must leave the latches the 0.8 ns that they need at ss_cold. The bench
loads pre and sae with the array as one extracted column gives it, sixteen times over, plus
the read drivers' gates. Figures from ``signoff run signoff/sense_timer.toml`` on the
extracted cells, commit b97bc08:

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Release after SAE
     - 1.11
     - 2.87
     - 0.96
     - at least 0.8
   * - SAE after pre rises
     - 0.72
     - 1.81
     - 0.58
     -
   * - Release after read_go rises
     - 3.87
     - 9.97
     - 3.31
     -

At ss_cold the timer's own release comes after read_go has fallen in the shortest (9 ns)
high half, so there the controller's read_go ends the read, about 1.9 ns after SAE in this
bench. The release waits two slow stages after SAE, not more, because every unselected 1
of a column that reads a 1 feeds its bitline until then
(``doc/notes/retention_power_data.rst``).

A first row asked for SAE 1.5 to 6 ns after the array's RWL falls. The drawn timer gave
0.62, 1.53 and 0.49 ns and the schematic 0.12, 0.32 and 0.09 ns, because the replica's
fresh 1 crosses vdd/2 on twice the RBL's load within about 0.3 ns at tt. Nothing in this
design needs that much RBL development before SAE: the weakest readable 1 is set by the
retention rows, which run the whole read path. The row was replaced by the latch time,
which the timer alone must hold.

With both cells' layout keys in the macro's configuration, the macro benches that they bear
on were run at tt with ``signoff sim signoff/coop.toml BENCH --corner tt``. The pattern read
the checkerboard with no error at 1.8 and 1.3 V, with one SAE a read (44 of 44) and the
storage nodes between -0.164 and 1.877 V. read_access gave 1.11 ns and bitline_char a
replica ratio of 2.09 (eighteen rows a stack, before the change above). sense_offset (8.74 mV sigma over 40 samples) holds neither cell, so it
does not move. No other corner was run.

The drawn timer is slower than its schematic, because each slow stage now drives about
4 fF of wire besides the next gate. The array's RWL falls 2.06 ns after read_go at tt
(1.10 ns on the schematic) and 5.38 ns at ss_cold (2.63 ns).
