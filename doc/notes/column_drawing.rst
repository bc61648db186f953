Traps met while drawing the column
==================================

The kit's ``*_draw`` procedures paint at the origin of whatever cell is loaded and ignore
the box. A via3 meant for the column landed inside the MIM capacitor's cell this way. Each
device is now drawn in a cell of its own, placed with ``getcell``, and the top cell is
loaded again after each device is made.

The first routing merged metal2 segments of one net across sections of the periphery, which
shorted x1 to vdd. LVS found it. Segments now continue only while consecutive sections keep
the net on the same track.

Magic in batch exits 0 even when its script fails. The script deletes the old GDS first,
and the Makefile checks with ``test -s`` that a new one was written.

The edge shields were on metal2 only, so each RBL contact faced the next column's WBL
contact on metal1 and local interconnect, 0.32 fF in the three-column extraction. A vss pad
on the shield beside each RBL contact brought it to 0.046 fF.

Design rules that bit: capm needs 1.34 um to unrelated metal3 (capm.11), via3 pads need
0.24 um2 of metal3 and metal4, the pfet generator draws its own nwell past the painted band
(diff/tap.11 against a nearby substrate tap), and two PMOS wells closer than 1.27 um
(nwell.2a) were merged into one across the vdd bus.
