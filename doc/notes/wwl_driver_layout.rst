Write-wordline driver layout
============================

The driver is drawn in one bitcell row, 8.97 um wide and 3.6 um tall (32.3 um2), and is
stacked sixteen times at 3.6 um without mirroring. The nmos stand in a row along the bottom
and the pmos in a well above them. Each of the three stages (the local inverse, the WWLB
stage and the WWL stage) is a column with its nmos and pmos gates facing each other across
the middle, where the gates of a stage are joined on local interconnect. WWL's long pull-down
(0.42/4 um) lies along the bottom with the WWL pmos over its drain end, so that both drains
meet on one metal2 run.

Supply rails are on local interconnect along the bottom (vss) and the top (vdd) of the cell,
kept 0.1 um in from the edges, and each joins its metal2 track once.

.. list-table:: Pins (cell um)
   :header-rows: 1

   * - Pin
     - Layer
     - Position
   * - sel
     - metal3
     - y 1.6, reaching the left edge
   * - wwl
     - metal3
     - y 0.265, reaching the right edge
   * - wwlb
     - metal3
     - y 2.88, reaching the right edge
   * - vss
     - metal2 track, 0.3 um
     - x 6.95 (2.02 um from the right edge), full height
   * - vdd
     - metal2 track, 0.3 um
     - x 7.75 (1.22 um from the right edge), full height

The n-well stays 0.7 um from the top and bottom edges and 3.1 um from the right edge, so it
keeps the 1.27 um well spacing to the column's well across the 0.5 um gap. WWL's via2 sits
0.085 um above the pin's centre on a widened piece of metal3, which keeps metal2 0.1 um from
the bottom edge. Three stacked copies are DRC-clean in Magic, and so is a trial of three
rows placed 0.5 um left of the drawn column with metal3 straps across the gap.

What was matched
----------------

The closing edges are set by the devices, not the wire. WWL and WWLB each leave the cell on
a short metal2 run and a metal3 pin to the right edge, so the two nets carry similar wire
(both below 2 fF in the extraction), and the matched pair keeps the schematic's sizes.

Closing rows
------------

The configuration's gating rows are the storage nodes after the closing: the highest 1 and
the lowest 0 of the near and far cells from the closing on must stay inside the models'
range (at most 1.95 V, at least -0.3 V). On the extracted driver they are 1.844, 1.424 and
1.846 V and -0.068, -0.056 and -0.070 V at tt, ss_cold and ff_hot. The closing skew below,
which the match of the two slow edges was meant to hold, is printed as a stretch row and
listed in ``signoff/pending``.

``signoff/wwl_driver.toml`` runs ``benches/wwl_driver_close.sp`` on the extracted driver.
The load is the row's sixteen bitcells, their three devices written out in the deck as in
the bitcell's schematic, with the metal3 wordline as a pi section a column: 1.53 fF on WWL
and 1.40 fF on WWLB a column, the totals that the drawn column's extraction gives each of
its wordlines, and 0.74 ohm of metal3 a column. Cells were chosen over sixteen extracted
columns because the wordline's load is the write gates and the wire, and a bench of sixteen
columns would cost minutes a corner. Data alternates from column to column.

The stretch row asks that WWLB's rise and WWL's fall cross mid-supply within 100 ps of
each other at the far cell. The drawn driver misses it at every corner, as the schematic does:

.. list-table:: WWLB's rise less WWL's fall at mid-supply, far cell (signoff run, extracted driver)
   :header-rows: 1

   * - Corner
     - WWL falls (ns after sel)
     - WWLB rises (ns after sel)
     - Skew (ps)
   * - tt
     - 3.68
     - 3.37
     - -310
   * - ss_cold
     - 6.38
     - 9.86
     - +3477
   * - ff_hot
     - 3.62
     - 2.90
     - -722

The schematic gave -265, above +2000 (WWLB had not crossed within 8 ns) and -678 ps. The
pmos that makes WWLB's slow rise loses far more drive than the long nmos at 1.4 V and 0 C,
so no single pair of sizes holds both edges within 100 ps from ss_cold to ff_hot. A
schematic sweep of the two lengths (the WWLB pull-up from 0.5 to 1.5 um, the WWL pull-down
from 2 to 4 um) never brought ss_cold within 1.3 ns of ff_hot, and at every pair the skew
at ss_cold was at least 0.8 ns from zero or another corner was. With this
row's load both edges also take 3 to 10 ns, not the 1.4 to 2.5 ns that the schematic's
comment gives.

Macro figures
-------------

With the three drawn drivers in the macro's configuration, ``signoff sim`` at tt gave a
write time of 0.58 ns (1.48 ns at ss_cold, limit 5 ns), a read access of 0.89 ns, the
checkerboard with no error at 1.8 and 1.3 V with storage nodes between -0.141 and 1.858 V,
and the controller smoke bench with no mismatch.
