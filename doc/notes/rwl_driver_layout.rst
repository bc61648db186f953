Read-wordline driver layout
===========================

The driver is drawn in one bitcell row, 22.93 um wide and 3.6 um tall (82.5 um2), stacked
at 3.6 um without mirroring. From the left (the array side) it holds a substrate tie, the
output nmos as sixteen 2.3 um fingers over nearly the full height, the pmos in one well
(the output pmos, the buffer's pmos and the NAND's pull-ups), the NAND's pull-downs with
the buffer's nmos, and the pre, vss and vdd tracks.

The output nmos has its sources on a metal1 band along the bottom and its drains on a metal1
strap, with a via stack to RWL's metal3 on every drain finger. Its gate contacts alternate
above and below the fingers, as the kit's generator draws them at L = 0.15 um, and both rows
of contacts are joined at the right end of the device, where RWLB arrives.

.. list-table:: Pins (cell um)
   :header-rows: 1

   * - Pin
     - Layer
     - Position
   * - rwl
     - metal3
     - y 1.15, reaching the left edge
   * - sel
     - metal3
     - y 2.4, reaching the right edge
   * - pre
     - metal2 track, 0.3 um
     - x 21.38, full height
   * - vss
     - metal2 track, 0.3 um
     - x 21.98, full height
   * - vdd
     - metal2 track, 0.3 um
     - x 22.58, full height

The well starts 9.2 um from the left edge, clear of the column's well across the gap.
Three stacked copies are DRC-clean in Magic, and so is a trial of three rows placed 0.5 um
right of the drawn column with metal3 straps across the gap.

Holding row and the change of size
----------------------------------

``signoff/rwl_driver.toml`` runs ``benches/rwl_driver_hold.sp`` on the extracted driver.
Sixteen cells hold 1 and their read devices conduct into bitlines held at vdd, which is a
precharged bitline that never droops and so the largest read current. The cells' devices
are written out in the deck as in the bitcell's schematic, and RWL is a pi section a
column with the 1.28 fF that the drawn column's extraction gives its RWL and 0.74 ohm of
metal3. The row takes RWL's highest level at the far cell from 1 ns after its fall on.

With the 6 um output nmos RWL rose to 258 mV at tt and 328 mV at ff_hot (schematic),
because sixteen 1s draw 1.6 to 1.8 mA. A run with 22.4 fF precharged bitlines instead of
held ones gave 0.24 to 0.27 V at tt while the bitlines fell through the sense window, so the
held bitline is not much harsher. The output nmos is now 36.8 um (sixteen fingers) and the
buffer's pmos 4 um, which keeps RWL's fall near 0.2 ns after sel.

.. list-table:: Highest RWL at the far cell (signoff run, extracted driver)
   :header-rows: 1

   * - Corner
     - RWL (mV)
     - Read current (mA)
   * - tt
     - 66.3
     - 2.28
   * - ss_cold
     - 32.9
     - 0.89
   * - ff_hot
     - 79.5
     - 2.71

The limit is 100 mV, and the row passes at every corner.

The price is read energy. With the three drawn drivers, ``signoff sim`` of retention_power
at tt gave 40.5 uW (read cycle 10.34 pJ) against 35.3 uW (8.73 pJ) on the schematic drivers
with the 6 um output nmos, within the 50 uW limit. The wider gate's own charge is only
about 0.2 pJ by estimate, so most of the difference should be read current, as sixteen cells
conduct harder into an RWL held nearer ground. The read access at tt is 0.89 ns.
