Core layout
===========

The core is assembled by ``layout/core.tcl`` from the drawn leaves' GDS. It places them by
abutment where they were drawn to abut and joins the rest with straps on fixed tracks.
There is no router. ``layout/pins.py`` reads each leaf's bounding box and pin labels from
its GDS first, because Magic's ``findlabel`` needs a window, so the script follows a leaf
whose pins move. The GDS keeps the leaves as subcells, so every leaf's own labels stay
local to it, and the top cell carries only the core's ports.

Floorplan
---------

The sixteen columns abut left to right from x = 0, with bitcell row r at y = 3.6 r and the
column periphery below y = 0. Everything else is placed around them.

.. list-table::
   :header-rows: 1

   * - Block
     - Place
     - Joined by
   * - monitor, one a column
     - above the array, at the height that puts rwl17 level with a read driver stacked on
       row 15's (0.17 um above the array)
     - metal2 straps that continue WBL, RBL, vdd and the edge shields across the gap;
       the monitors abut one another
   * - wwl_driver, rows 0 to 15
     - left of the array with a 0.6 um gap, one a row at the row's y
     - metal3 straps across the gap at the wordlines' y
   * - rwl_driver, rows 0 to 17
     - right of the array with a 0.6 um gap; rows 16 and 17 at the monitor's rwl16 and
       rwl17
     - metal3 straps across the gap; their pre, vdd and vss tracks abut up the stack and
       metal2 straps carry them over the gap to row 16
   * - monitor_wwl_driver, rows 16 and 17
     - stacked left of the monitor band, 4.4 um further out than the row drivers
     - four doglegs in the channel (metal3, a metal4 vertical, metal3); their supply
       tracks reach the row drivers' on metal1 jogs above row 15
   * - sense_timer and replica
     - right of the read drivers, level with the column's bottom edge, the replica 1.0 um
       right of the timer
     - the column buses pre, vdd, vss and sae run straight on to the timer's pins, and
       the timer's four pins toward the replica meet its pins across the gap
   * - vref_decap
     - left of the column periphery, level with the column's bottom edge
     - a dogleg from the vref bus, and its vss pin to the left vss rail

The leaves' supply tracks come down below row 0 and meet three straps on metal3: vss at
-0.65 um (the column's own top vss bus, run on outwards), pre at -1.45 um and vdd at
-2.25 um. Metal4 rails in the two side channels join these straps to the column buses at
-21.55 and -48.275 (vdd) and -27.105 (vss), and the right channel's pre rail joins the read
drivers' pre to the pre bus. The straps are 0.8 um apart so that the via pads on the rails
keep the metal3 spacing.

Ports
-----

Every port of ``cells/core.spice`` is labelled in the top cell on a patch of its pin's
metal: wsel and rsel at the drivers' outer edges, data and out on metal2 at the columns'
own pins, read_go at the timer's pin, vref on the reference bus's extension, and vdd and
vss on the left rails.

Figures
-------

The core is 25,608 um2 by signoff's area figure, of which the 256 bitcells take 4,792 um2.
The read drivers, 22.9 um wide for their 36.8 um pull-downs, and the replica, which must
sit clear of them, set the width on the right. ``signoff run signoff/core.toml`` passes DRC
(KLayout and Magic), LVS (netgen: circuits match uniquely, 2,874 devices) and extraction
(9,889 capacitors before the replica lost its two idle rows). Wiring capacitance by net class, from ``layout/core_caps.py`` on the
extracted core (every capacitor on the net, to ground or to another net):

.. list-table::
   :header-rows: 1

   * - Class
     - Nets
     - Mean (fF)
     - Largest (fF)
   * - bitcell storage nodes
     - 256
     - 0.81
     - 0.82
   * - monitor nodes
     - 32
     - 1.75
     - 1.83
   * - write wordlines (WWL, WWLB)
     - 36
     - 26.26
     - 50.38
   * - read wordlines (RWL)
     - 18
     - 26.58
     - 31.43
   * - write bitlines (WBL)
     - 16
     - 23.50
     - 23.52
   * - read bitlines (RBL)
     - 16
     - 25.33
     - 25.36
   * - replica bitline
     - 1
     - 51.04
     - 51.04
   * - pre and sae
     - 2
     - 138.43
     - 143.95
   * - vref
     - 1
     - 113.25
     - 113.25

The largest write wordlines are the monitor rows', which cross sixteen monitors and the
doglegs. The replica bitline carries 2.01 times an RBL's wiring.

What went wrong on the way
--------------------------

- A trial core with stand-in leaves failed DRC at every column boundary: the dummies'
  vss straps in the amplifier ended 0.035 um from the column's edges (m1.2 across the
  edge) and the vss bus had a shield via2 at both edges (via2.2 across the edge). The
  straps now run edge to edge and merge with the next column's, and the bus keeps the left
  via only. The column's own configuration passed again.
- The first right channel put the pre and vdd straps 0.65 um below the vss strap, where
  the rails' via3 pads came within 0.235 um of the next strap (m3.2). The straps are now
  0.8 um apart.
- The replica's own read driver kept the first rwl_driver's sizes after the leaf's
  pull-down grew from 6 to 36.8 um, and LVS of the merged tree refused it. It now draws
  the same sizes, as eight rows of 4.6 um.
