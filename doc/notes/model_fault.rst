A planted fault for the retention model
=======================================

We wanted a slip in a block that moves the model's bit-failure probability past its limit
of 1e-6 at a 5 us refresh interval (ff_hot, 1.4 V), so that the row bit_failure catches it.
The slip that stands in ``signoff/coop.toml`` is ``tests/faults/wwl_driver_wwlb_gate.patch``,
the WWLB pull-up's gate on ``selb``. WWLB then floats between writes, the write PMOS of every
cell is left partly on, and the nodes move 490 to 630 mV before their first read.

What went wrong
---------------

Until the search learnt to mark failed cells, the fault gave no figure. The search stopped
with an error on the first node that ran away, so bit_failure had no value, and signoff
does not count a row without a value as a caught fault. The macro whose cells cannot hold
is exactly the case the model exists to flag.

The first run with failed cells then gave bfp = 1 on both samples, and signoff refused the
row, because two samples that print the same figures show no sign that mismatch acts. The
bench now also prints how far the nodes moved before their first read, which differs from
sample to sample.

Under the fault every cell is marked failed in the first search step, the holds and the
offset run are skipped, and the bench prints bfp = 1:

``signoff sim signoff/coop.toml model --corner ff_hot --at vdd=1.4 --samples 2 -j 2`` on a
copy of commit 7539f37 with the patch applied gave cells_failed = 128, drift_median_mv = 490 and 559,
bfp = 1 on both samples, and "row bit_failure, missed", in 158 s of CPU time for both.

Why a subtler slip is hard
--------------------------

The model's median at ff_hot and 1.4 V is about 540 us with a sigma of ln t near 0.29, so
5 us lies more than 16 sigma below it. To reach 1e-6 (4.75 sigma) the median must drop to
about 20 us, which needs some 30 times the hold leakage. The 1 leaks through the write gate
against WBL at ground, so that means holding a write wordline about 120 mV into conduction.
Digital slips in the wordline drivers give a rail, a floating line or a fight, and each of
those either changes nothing or leaks so hard that the cells lose their level within one
read.

.. list-table::
   :header-rows: 1

   * - Slip
     - Result
   * - WWLB pull-up gate on ``selb``, copied from the WWL pull-up (the fault that stands)
     - Every cell runs away before its first read and is marked failed, so bfp = 1.
   * - Write PMOS at minimum length, in the bitcell and in the drawn column
     - The redrawn column no longer extracted with its storage nodes, so nothing ran.
   * - Bulk pin of each of six WWL-driver devices on the other supply (operating point,
       ff_hot, 1.4 V, sel low)
     - Three left WWL at 0.72 or 1.33 V or WWLB at 0.69 V, as drastic as the first slip.
       Three moved no line by more than 2 mV.
   * - WWLB pull-up ten times too long (operating point as above)
     - WWLB stays within 4 uV of vdd.
