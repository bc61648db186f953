CPU time of the model benches
=============================

CI spent about 25 CPU minutes on ``model_check`` (two samples at tt) and 10 on ``model``
(two samples at ff_hot and 1.4 V), against an aim of 12 and 10. Every deck of the model
places the whole array (eight extracted columns, about 1500 transistors with mismatch), and
a deck costs far more than its analysis suggests.

.. list-table::
   :header-rows: 1

   * - Deck (tt, sample 1, one run each)
     - CPU time (s)
   * - Parse only, the analysis removed
     - 26.5
   * - Parse and operating point (dynamic gmin stepping)
     - 34.8
   * - Parse, operating point, a 2 us hold and sixteen reads
     - 59.2

These were timed with ``/usr/bin/time`` on the decks of a ``model_check`` run while other
jobs shared the machine, so they are high, but the split holds: about half of each deck is
parsing and the operating point, and a read of sixteen rows is most of the rest. A hold of
8 ms costs less than the reads that follow it. Nodesets on every amplifier's latch nodes did
not take the operating point off gmin stepping (32.7 s), so they were not kept.

What was changed is the number of decks. The check's reads stop at a bracket of 10% in T
instead of 6%, which on the same seeds took the check from 4 and 3 reads to 2 and 3. The
interpolated median moves by far less than the bracket (0.2 and 0.7% on the two samples of
the run on commit 0aee08f, read back from its first two reads). Over two samples the bench
now runs 16 array decks instead of 18. The model is unchanged at 10 decks. Under the WWLB
fault the model runs one search step a sample and stops there.

.. list-table::
   :header-rows: 1

   * - Run, two samples
     - Commit
     - Array decks
     - CPU time (s)
   * - ``model_check``, tt
     - 0aee08f
     - 18
     - 882
   * - ``model_check``, tt
     - 7539f37
     - 16
     - 1147
   * - ``model``, ff_hot, 1.4 V
     - 0aee08f
     - 10
     - 388
   * - ``model``, ff_hot, 1.4 V
     - 7539f37
     - 10
     - 603
   * - ``model`` under the WWLB fault
     - 7539f37
     - 2
     - 158

The later runs met a busier machine, where the same search step took 80 s of wall time
instead of 50, so their CPU times are not comparable with the earlier ones. The aim of 12
CPU minutes for the check is not met. The next steps would take the parse out of the count:
several reads in one hold transient (a 3T read does not touch the node, but that has still
to be shown against single reads), both holds in one transient, and a search whose steps run
in one ngspice session.
