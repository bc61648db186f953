A planted fault for the retention model
=======================================

We wanted a slip in a block that moves the model's bit-failure probability past its limit
of 1e-6 at a 5 us refresh interval (ff_hot, 1.4 V), so that the row bit_failure catches it.
None of the slips we tried does that, and the one that stands in ``signoff/coop.toml``
(``tests/faults/wwl_driver_wwlb_gate.patch``) is listed in ``signoff/pending`` as a miss.

Why it is hard
--------------

The model's median at ff_hot and 1.4 V is about 580 us with a sigma of ln t near 0.29, so
5 us lies more than 16 sigma below it. To reach 1e-6 (4.75 sigma) the median must drop to
about 20 us, which needs some 30 times the hold leakage. The 1 leaks through the write gate
against WBL at ground, so that means holding a write wordline about 120 mV into conduction.
Digital slips in the wordline drivers give a rail, a floating line or a fight, and each of
those either changes nothing or leaks so hard that the cells lose their level within one
read, so the level search finds no level and the model gives no figure.

What was tried
--------------

.. list-table::
   :header-rows: 1

   * - Slip
     - Result
   * - WWLB pull-up gate on ``selb``, copied from the WWL pull-up (the fault that stands)
     - WWLB floats between writes. Every cell reads 1 at every trial level, so the search
       stops and bit_failure gives no value. Signoff does not count that as caught.
   * - Write PMOS at minimum length, in the bitcell and in the drawn column
     - The redrawn column no longer extracted with its storage nodes, so nothing ran.
   * - Bulk pin of each of six WWL-driver devices on the other supply (operating point,
       ff_hot, 1.4 V, sel low)
     - Three left WWL at 0.72 or 1.33 V or WWLB at 0.69 V, as drastic as the first slip.
       Three moved no line by more than 2 mV.
   * - WWLB pull-up ten times too long (operating point as above)
     - WWLB stays within 4 uV of vdd.

The search now stops as soon as a node moves more than 100 mV before its read (normal cells
move about 10 mV), so the fault costs one search step a sample instead of four.
