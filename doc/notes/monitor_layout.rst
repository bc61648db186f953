Monitor layout
==============

The monitor is drawn by ``layout/monitor.tcl`` from the kit's device generators, 5.2 um wide
and 11.8 um tall (61.4 um2), and sits on top of its column. Every write device is a finger of
0.42/0.5 um in the bitcell's model bin. Fingers stand in rows 0.69 um apart under gate
columns of common poly, so the contacts of every row line up in five li columns across the
cell (wbl, sn, wbl, sn, wbl, 0.79 um apart). The li columns run through all the rows they
serve, and one metal1 strap takes the three WBL columns to the WBL track.

From the bottom up:

- row 17's nmos finger and read device, with their gate contacts below the diffusion;
- one n-well with M0's six rows of two mirrored pmos fingers, each with its own 0.6 um node
  diffusion, then M1's pmos row of four and row of two;
- M1's nmos, three rows of four and a row of two;
- row 16's read device, with its gate contact above it, and a vss strap over the top.

Each group's gate columns are joined by a poly bar below its first row, and the bar's
contact climbs to its wordline. The short gate columns of the rows of four end under the
rows of two, which is what lets row 16's read device sit right of the last nmos row.

Pins
----

All y values are in the cell's own coordinates. Wordlines are metal3, 0.33 um tall, edge to
edge. The metal2 tracks reach the bottom edge at the column's x, and the shields run the full
height.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - wwl17, rwl17, wwlb17
     - metal3
     - y 0.33, 0.98, 1.63
   * - wwlb16, wwl16, rwl16
     - metal3
     - y 6.325, 8.26, 11.015
   * - wbl, vdd, rbl
     - metal2
     - x 0.66, 2.10, 4.50, from y 0 up to 7.0, 5.1 and 11.2
   * - vss
     - metal2
     - x 0 to 0.33 and 4.87 to 5.2, full height

rwl16 and rwl17 are 10.0 um apart, so the two rwl_driver cells beside them do not overlap.
The storage nodes are labelled sn16 and sn17 on li, so probes of the schematic's names
reach them in the extracted netlist. The n-well and the top vss strap run edge to edge and
join the neighbours'. Two monitors side by side over two columns are clean in Magic's full
rules within the monitor band.

What was matched
----------------

The schematic follows the drawing finger by finger. The generator puts 0.29 um of diffusion
between gates, not the 0.28 um of the first plan, and extraction gives each finger half of a
shared diffusion (0.0609 um2, 0.71 um) and an end finger the whole end (0.1218 um2, 1.42 um).
The node junctions grow by about 3.6% over the plan and WBL's by 1%. M0's node diffusions
are 0.252 um2 each, as planned.

The extracted wire capacitance, with the estimates it replaces:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Estimate (fF)
   * - sn16
     - 1.82
     - 2.0
   * - sn17
     - 1.63
     - 2.2
   * - wbl
     - 4.79
     - 5.3
   * - rbl
     - 2.26
     - 2.1

Of sn16's wire, 0.38 fF couples to wwl16 and 0.66 fF to WBL, and sn17 has 0.29 fF to
wwlb17 and 0.36 fF to WBL. For each device that is about what a bitcell's node has (0.024
fF to its WWL and 0.062 fF to WBL for two devices), but the estimate put all of it to
ground, and the monitor's node is small for twenty devices. Two kicks follow. When wwl16
closes, M1 drops further than in the schematic, and it is written at 1.71 V at tt and
1.69 V at ff_hot (1.36 V at ss_cold), before WBL moves. When WBL then falls for the hold,
M1 drops again, by about 0.15 V at 1.4 V. M0 is lifted the same way when WBL rises. Both
monitors start nearer their levels and trip sooner, so rho and track_ratio rise.

Note that the WBL kick reverses when WBL goes high again. A check that reads M1 while WBL
is high sees it up to about 0.2 V above where it decays with WBL low. We timed M1's hold
with WBL low down to 0.2 V below its level as a bound. At ff_hot, sample 2, 1.4 V it takes
96.9 us against 59.2 us to the level itself, and the schematic monitor took 83.6 us to the
level from the same record (136.8 against 131.9 us at 1.8 V, sample 1). So in that case
the drawn monitor tracks about as the schematic one did, and in every other case sooner.

Results
-------

``signoff run signoff/monitor.toml`` ends SIGNOFF PASS (DRC in KLayout and Magic, LVS,
extraction and the row at three corners, 22 CPU seconds). Its bench,
``benches/monitor_rho.sp``, is the write and hold of ``monitor_char`` on the extracted
monitor and column, with the wordline drivers as schematics of its own. The macro's
``monitor_char`` on the extracted monitor (``signoff sim signoff/coop.toml monitor_char``):

.. list-table::
   :header-rows: 1

   * - Corner
     - rho, leaf row
     - rho_one
     - rho_zero
     - wbl_load_ratio
     - M1 written (V)
     - Monitor nodes (V)
   * - tt
     - 10.85
     - 10.79
     - 15.8
     - 1.440
     - 1.709
     - -0.17 to 1.87
   * - ss_cold
     - 12.05
     - 11.73
     - 47.8
     - 1.447
     - 1.361
     - -0.05 to 1.43
   * - ff_hot
     - 11.30
     - 11.23
     - 12.1
     - 1.422
     - 1.689
     - -0.14 to 1.87

rho_one and rho_zero are from ``monitor_char``, and RBL's load ratio there is 1.079. Each
``monitor_char`` run costs 8 to 27 CPU seconds. No mismatch was run in either.

The retention bench at ff_hot with two samples (``signoff sim signoff/coop.toml retention
--corner ff_hot --samples 2``, 278 CPU seconds), against the same run with the schematic
monitor and its wire estimates on the tree before the drawing:

.. list-table::
   :header-rows: 1

   * - Supply, sample
     - M1 trip, drawn (us)
     - M1 trip, schematic (us)
     - Weakest 1, drawn (us)
     - track_ratio, drawn
     - track_ratio, schematic
   * - 1.4 V, 1
     - 62.6
     - 98.8
     - 253.6
     - 2.17
     - 1.49
   * - 1.4 V, 2
     - 59.2
     - 89.5
     - 223.1
     - 1.99
     - 1.44
   * - 1.8 V, 1
     - 97.4
     - 140.3
     - 420.4
     - 2.48
     - 1.80
   * - 1.8 V, 2
     - 93.7
     - 129.0
     - 391.0
     - 2.39
     - 1.80

M1 starts its hold at 1.20 V at 1.4 V and 1.52 V at 1.8 V (1.41 and 1.81 V with the
schematic), and M0 at 0.10 to 0.11 V (-0.03 to -0.05 V). The 0 state's track_ratio is 4.70
to 6.46 (4.21 to 6.36). The weakest cells move by less than 2%, because the bitlines carry a
little less load.

RBL grows by 0.16 fF over its estimate. ``bitline_char`` gives replica_ratio 1.984, 2.078 and
2.016 at tt, ss_cold and ff_hot (5 CPU seconds each), inside 1.8 to 2.2.

The whole-macro tracking bench at tt (630 CPU seconds) ends with no failure, 0.237 uW in
standby, 5.90 times below the static interval, and the monitor nodes between -0.258 and
1.895 V. The low end was -0.22 V with the schematic monitor. It comes nearer the -0.3 V of
the models' range because WBL's kick now reaches the nodes that the bench pulls to ground.

Traps met
---------

The pfet generator draws its own n-well 0.52 um past the diffusion, below the band we had
painted, and the notch failed nwell.2a. The band now starts 0.52 um below the first pmos
row. A poly contact needs 0.235 um to p+ diffusion (licon.9 with psdm.5a), not the 0.19 um
that holds for n+, so the pmos rows sit 0.045 um further from their gate bars. The vss
strap over the top first ended short of the edges, and its corners faced the next
monitor's at 0.07 um on metal1. It now runs edge to edge and covers the via pads.
