Monitor-row WWL driver layout
=============================

The driver is wwl_driver with every width sixteen times, drawn as fingers in a block
26.7 um wide and 7.0 um tall (186.9 um2). Two of them are stacked in the monitor band, one
for row 16 and one for row 17. As in the bitcell row's driver, the nmos stand on a common
edge along the bottom and the pmos in one well above, and each stage is a column whose nmos
and pmos gates are joined on local interconnect across the middle.

.. list-table:: Devices as drawn
   :header-rows: 1

   * - Device
     - Schematic W/L (um)
     - Fingers
   * - local inverse, pmos
     - 13.44/0.15
     - 8 x 1.68
   * - local inverse, nmos
     - 6.72/0.15
     - 4 x 1.68
   * - WWLB pull-up
     - 6.72/1
     - 4 x 1.68
   * - WWLB pull-down
     - 8/0.15
     - 4 x 2.0
   * - WWL pull-up
     - 16/0.15
     - 10 x 1.6
   * - WWL pull-down
     - 6.72/4
     - 3 x 2.24

Sources go to a vss band of metal1 along the bottom and a vdd band along the top, drains to
metal1 straps, and WWL and WWLB leave on metal2 to metal3 pins. The fingers are wider than
the bitcell row's devices (0.42 um), so the two drivers' devices fall in different model
bins.

.. list-table:: Pins (cell um)
   :header-rows: 1

   * - Pin
     - Layer
     - Position
   * - sel
     - metal3
     - y 3.25, reaching the left edge
   * - wwl
     - metal3
     - y 2.2, reaching the right edge
   * - wwlb
     - metal3
     - y 5.2, reaching the right edge
   * - vss
     - metal2 track, 0.3 um
     - x 24.68 (2.02 um from the right edge), full height
   * - vdd
     - metal2 track, 0.3 um
     - x 25.48 (1.22 um from the right edge), full height

Substrate ties sit at both ends of the nmos row and well ties at both ends of the pmos row,
so that no diffusion is more than 15 um from a tie. Two copies stacked at 7.0 um are
DRC-clean in Magic.

Closing rows
------------

The configuration's gating rows are the monitor nodes after the closing, in the states that
the controller writes (M1 a 1, M0 a 0): the highest M1 and the lowest M0 of the near and far
monitors from the closing on must stay inside the models' range (at most 1.95 V, at least
-0.3 V). On the extracted driver they are 1.913, 1.424 and 1.915 V and -0.056, -0.058 and
-0.045 V at tt, ss_cold and ff_hot. An M0 written to 1, which the controller never does,
reached 2.03 V in the first version of these rows, so the rows leave that state out. The
closing skew below is printed as a stretch row.

``signoff/monitor_wwl_driver.toml`` runs ``benches/monitor_wwl_driver_close.sp``: two
extracted drivers, one on row 16 and one on row 17, each loading sixteen monitors' write
devices written out in the deck as in the monitor's schematic (fourteen nmos and six pmos
gates on row 16, one nmos and twelve pmos on row 17), with the drawn column's wordline
capacitance a column standing in for a monitor's wire. The row takes WWLB's rise less WWL's
fall at mid-supply at the far monitor, on the row further from a match.

The row misses at every corner, as on the schematic. The two rows' loads differ by far more
than the driver's fixed ratio of pull-up to pull-down can follow: row 17 carries twelve
pmos gates on WWLB against one nmos gate on WWL, so its WWLB rises well after its WWL falls.

.. list-table:: WWLB's rise less WWL's fall at mid-supply, far monitor (signoff run, extracted drivers)
   :header-rows: 1

   * - Corner
     - Row 16 (ps)
     - Row 17 (ps)
   * - tt
     - -615
     - +900
   * - ss_cold
     - +376
     - +3293
   * - ff_hot
     - -811
     - +781

On the schematic the row gave -459 and +1029 ps at tt, +992 and +4018 ps at ss_cold and
-664 and +934 ps at ff_hot.
