Junction gmin in the retention runs
===================================

ngspice's BSIM4 puts gmin (1e-12 S unless the deck sets it) across each source and drain
junction. A node at 0.9 V therefore sees 0.9 pA into its n+ junction and 0.9 pA out of its
p+ junction whatever its size, the temperature or the corner. We found this when the
bitcell's stored 1 levelled off at 0.855 V at tt and its stored 0 at 0.900 V, near the
mid-supply divider of its two junctions' gmin.

One write device of each kind (0.42/0.5 um, a 0.0588 um2 node diffusion), node at 0.9 V,
was solved at its operating point with the kit's models:

.. list-table::
   :header-rows: 1

   * - Current (fA)
     - tt, 27 C, gmin 1e-12
     - tt, 27 C, gmin 1e-18
     - sf, 70 C, gmin 1e-18
   * - n+ node junction
     - 900
     - 0.23
     - 25
   * - p+ node junction
     - 900
     - 0.16
     - 18
   * - nmos channel, WBL at ground
     - 91
     - 91
     - 3990
   * - pmos channel, WBL at vdd
     - 0.15
     - 0.15
     - 1.3

At 27 C and below, gmin outweighs every real path out of a held node, and at 70 C it is
still a fifth to a half of the nmos channel. In monitor_char at tt the bitcell's 1 took
5.1 ms to reach 0.9 V with the default gmin and 30.5 ms with 1e-18 S, and its 0 stopped at
0.900 V with the default and reached 0.9 V after 2.5 s without it, rising on towards vdd.
The stored 0 that creeps to an equilibrium near 0.9 V at sf, 70 C and 1.8 V in the lone-cell
decks of the plan's review is most likely this divider as well. With gmin cut it crossed
0.9 V after 45 ms and went on rising.

monitor_char sets gmin to 1e-18 S, so its times come from the devices. Its operating point
and the 1000 s transient converge at every corner with it. The retention bench and the
model's decks run with the default gmin, so their times at tt and at 0 C are set mostly by
gmin, and their figures at 70 C are shifted by it. Those decks were not rerun here.
