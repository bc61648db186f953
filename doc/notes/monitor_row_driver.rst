Monitor rows on one shared driver
=================================

The first monitor bench drove row 16 and row 17 as the plan has it, one WWL driver for the
whole row, with the other fifteen columns' monitors on it as lumped gate and wire. The cut
then had sixteen copies of each device on M1 and two nmos and sixteen pmos on M0, so row 16
carried 510 fF on WWL and on WWLB, and row 17 70 fF on WWL and 510 fF on WWLB, against about
55 fF for a bitcell row. The driver's closing edges are slow on purpose. At tt, row 17's WWL
was still at 1.0 V and its WWLB at 0.11 V 5 ns after the falling edge, and WWLB had only
reached 0.66 V 29 ns after it. The next cycle's WBL wrote through the half-open gate, so M0,
written 0 in one cycle, sat at 1.80 V after the following cycle wrote M1 with WBL at vdd.

The bench now gives each monitor row a WWL driver of its own in every column, fed from the
row's select. Each driver then carries one monitor (14 and 6 gates on row 16's WWL and
WWLB, 1 and 12 on row 17's), lighter than a bitcell row. The node written in the first
cycle keeps its level through the second, which drives WBL the other way, at every corner
(M0 at -0.05 to -0.01 V, M1 within 3% of vdd). The
macro needs the same arrangement, or a row driver scaled to sixteen monitors with closing
edges matched as the bitcell rows' are.

The lighter load also makes the closing edges faster than a bitcell row's, so the kick
into the node is larger. The node range that monitor_char prints covers it (1.90 V highest
and -0.16 V lowest over all corners and crossings).

In the core each monitor row now has one ``monitor_wwl_driver``, wwl_driver with every width
sixteen times, so each monitor sees the edges of its own wwl_driver with 240 fewer devices
in every whole-macro deck than sixteen drivers a row. The single-column benches keep one
wwl_driver a monitor, the same sizes as the core's share. The tracking bench at tt wrote and
rewrote the monitors with it (row tracking, no failure).
