Retention power with a word of 1s
=================================

The retention-power bench used to start the array at the checkerboard and measured nothing
else. Held at all ones, the whole macro drew 54.99 uW at tt against the specification's
50 uW (``signoff sim signoff/coop.toml retention_power --corner tt`` on commit a788813,
read cycle 17.94 pJ). The CI run of commit 26fae6e gave 47.4 uW for the checkerboard.

Cause
-----

A read of a 1 pulls RBL well below vdd - Vt. Every unselected cell of that column that
holds 1 then conducts from its own RWL, which sits at vdd, into RBL and on through the
selected cell into the selected RWL. RBL settles near 0.8 V at tt and each column carries
about 125 uA until the one-shot release returns RWL to vdd and restores the precharge. With
all ones every column reads a 1 and has fifteen cells feeding it, against eight columns
with seven each for the checkerboard. The release came four slow stages after SAE, 1.88 ns
at tt, and 9.53 pJ of the read cycle fell between SAE and the release.

Fix
---

The release now comes two slow stages after SAE, and the timer's pull-down on ``pre`` is
6 um instead of 3 um, so that ``pre`` falls sharply and the read drivers return RWL sooner.
The row release_after_sae of ``signoff/sense_timer.toml`` still holds the latches' 0.8 ns
at every corner. On the extracted timer (``signoff run signoff/sense_timer.toml``):

.. list-table::
   :header-rows: 1

   * - Release after SAE (ns)
     - tt
     - ss_cold
     - ff_hot
   * - Four slow stages, 3 um pull-down
     - 1.89
     - 4.89
     - 1.64
   * - Two slow stages, 3 um pull-down
     - 1.17
     - 2.93
     - 1.02
   * - Two slow stages, 6 um pull-down (built)
     - 1.11
     - 2.87
     - 0.96

Two slow stages of 0.42/0.35 um came to 0.84 ns at ff_hot, and 0.78 ns with the 6 um
pull-down, too close to or below the 0.8 ns that the latches need, so the stages keep their
0.5 um gates. With the built timer the macro draws 45.2 uW at tt with all ones, 42.4 uW with
the checkerboard and 32.9 uW with all zeros (``signoff sim signoff/coop.toml
retention_power --corner tt`` with ``--at held_data=1``, ``2`` and ``0``, on commit b97bc08). The bench now holds
all ones, the worst data, and prints the release after SAE and the energy between them.

Not tried: a faster RWL release inside the read driver. Its buffer pulls rwlb down through a
1 um NMOS, so RWL returns about 0.45 ns after ``pre`` falls at tt, and the feeding goes on
for that time.
