CPU time of the pattern and retention benches
=============================================

The pattern bench and the retention rows took most of the CPU time of CI, so we profiled
one pattern run at ss_cold and one retention run at ff_hot and 1.4 V, and looked for time
that buys no figure. Every run below is commit 0aee08f unless it says otherwise. The
single-setting runs are copies of the decks that ``signoff sim`` wrote, run with ngspice
under the start-up file that signoff writes (one thread, ``ngbehavior=hsa``), so the figures
are the bench's own. They were run three at a time on a machine shared with other work,
so the seconds scatter by about 20% and the iteration counts are the better measure of cost.

Where the pattern spends its time
---------------------------------

A pattern run at ss_cold solves 10002 equations at 14197 time points, of which 3868 are
rejected, with 3.8 Newton iterations a point. Of its 484 s of analysis, loading the devices
took 331 s, factoring 65 s, the truncation error 30 s and solving 11 s, which leaves at most
47 s (10%) for the event-driven part, the cosimulated controller included. The mean step is
0.11 ns against a ``maxstep`` of 5 ns, and the clock and bridge edges give a few hundred
breakpoints, so the time points are set by the truncation error.

The reason for the dense steps is in the log: ngspice prints "Reducing trtol to 1 for
xspice 'A' devices". Any XSPICE device in a circuit makes it cut ``trtol`` from 7, the value
every other bench runs at, to 1 for the whole deck, which allows a seventh of the usual
truncation error. The control variable ``xtrtol`` sets the value that ngspice uses instead.

We ran tt, ss_cold and ff_hot at their own supply with several values. The extremes are
node_high and node_low in V, and every run read 34 words with ``errors = 0`` and
``sae_miscount = 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - trtol
     - node_high
     - node_low
     - Iterations
     - Time points
   * - tt
     - 1 (before)
     - 1.8795
     - -0.1603
     - 51977
     - 13861
   * - tt
     - 2
     - 1.8795
     - -0.1666
     - 41378
     - 10545
   * - tt
     - 3
     - 1.8770
     - -0.1569
     - 35853
     - 8754
   * - tt
     - 4
     - 1.8772
     - -0.1468
     - 31452
     - 7560
   * - tt
     - 5
     - 1.8720
     - -0.1712
     - 29421
     - 6877
   * - tt
     - 7
     - 1.8687
     - -0.1662
     - 25480
     - 5886
   * - ss_cold
     - 1 (before)
     - 1.4512
     - -0.1278
     - 54627
     - 14197
   * - ss_cold
     - 2
     - 1.4522
     - -0.1242
     - 43227
     - 10635
   * - ss_cold
     - 3
     - 1.4506
     - -0.1168
     - 35503
     - 8480
   * - ss_cold
     - 7
     - 1.4493
     - -0.1306
     - 24368
     - 5271
   * - ff_hot
     - 1 (before)
     - 1.8819
     - -0.1704
     - 50527
     - 13525
   * - ff_hot
     - 2
     - 1.8823
     - -0.1673
     - 39197
     - 10134
   * - ff_hot
     - 3
     - 1.8811
     - -0.1536
     - 33736
     - 8301
   * - ff_hot
     - 7 (wordlines saved too)
     - 1.8683
     - -0.1652
     - 26059
     - 6070

A trtol of 7 halves the iterations, but it moves node_high by 14 mV at ff_hot and 11 mV at
tt, and a trtol of 3 moves node_low by 17 mV at ff_hot. The errors do not shrink steadily
with the tolerance (node_low at tt is 6 mV lower at 2, 4 mV higher at 3 and 14 mV higher
at 4), because the extremes are short kicks that each setting resolves differently. A run
at ff_hot that also saved the wordlines and write bitlines shows them. The highest level is
a written 1 in row 6 of column 15 at 1053 ns, lifted to 1.882 V for about 0.3 ns while its
WWL overshoots to 1.94 V, and the lowest a held 0 in row 4 of the same column at 592 ns,
pulled to -0.170 V for about 1.4 ns while that unselected row's WWL dips to -0.42 V. Both
fall 0.4 to 3 ns after a rising clock edge. At trtol 1 the steps there are 13 to 36 ps and
at 7 they are 85 to 126 ps. An idle source with breakpoints every 0.25 ns over 1.5 to 2.5 ns
after each falling edge (as the retention bench uses for its hold runs) did not help at 7
and tt (node_high 1.8687 V, node_low -0.1529 V),
because the kicks follow the rising edges and last longer than a few breakpoints.

The bench therefore sets ``xtrtol=2``. It moved no extreme by more than 6.3 mV at the three
corners, left the errors and the SAE count unchanged, and takes 20% fewer iterations.

Where the retention bench spends its time
-----------------------------------------

A retention run at ff_hot and 1.4 V (sample 5, the worst of the eight below) took 44 s of
CPU time. Its three search steps took 11.6, 9.6 and 9.5 s of analysis, each about 2700 time
points of which 26% are rejected, and its two hold runs 2.1 and 2.3 s (about 990 points
each). Reading the deck and the kit's models (98000 lines), the three resets and the
operating points take under 4 s in all. The bench has no XSPICE device, so it already runs
at trtol 7.

Over a search step's 12 ns read cycle the accepted points fall on the circuit's own events:
200 in the first 0.5 ns (the rising read_go and row select), 400 over 1.5 to 2.5 ns (the
precharge release and the falling RWL), 150 over 4 to 4.5 ns (SAE) and about 600 over
7 to 10 ns (read_go falling, the read release and the precharge). Only 107 steps of the
2007 are at ``maxstep``, so a longer one would save under 3%. With ``itl4=40`` the run was
identical to the point, so every rejected point is rejected for truncation error and not
for a Newton iteration that failed. The idle data and write-select sources put their
breakpoints on the read edges, which have them anyway. What is left is the tolerance, and
the note on the level search shows that a looser ``reltol`` moved the levels by up to
31 mV, so the retention bench is unchanged.

Cost
----

Before the change the pattern runs took 418 to 542 s each (CI: 87 CPU minutes for the
ten), and a retention run about 45 s (398 s of user and 5 s of system time for the nine
runs at ff_hot and 1.4 V, eight samples and the nominal column).

With ``xtrtol=2`` (commit b3c56e2, whose deck differs from the one committed after it only
in a comment) the ten runs of ``signoff sim signoff/coop.toml pattern --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --out build/sim-pat-all -j 3`` took 3863 s of user and 24 s
of system time, 64.8 CPU minutes, against about 80 for the same ten runs at the cost per run
measured before. Every run read 34 words with no error and counted 44 SAE pulses for
44 reads. The extremes in V, with the run before the change where there is one:

.. list-table::
   :header-rows: 1

   * - Run
     - node_high
     - node_low
     - Before
     - CPU time (s)
     - Before (s)
   * - tt
     - 1.8795
     - -0.1666
     - 1.8795, -0.1603
     - 402
     - 495
   * - ss_cold
     - 1.4522
     - -0.1242
     - 1.4512, -0.1278
     - 418
     - 491
   * - ff_hot
     - 1.8823
     - -0.1673
     - 1.8819, -0.1704
     - 384
     - 508
   * - sf_cold
     - 1.4604
     - -0.1233
     -
     - 395
     -
   * - fs_hot
     - 1.4540
     - -0.1335
     -
     - 359
     -
   * - tt at 1.3 V
     - 1.3503
     - -0.1114
     - 1.3507, -0.1136
     - 366
     - 418
   * - ss_cold at 1.3 V
     - 1.3569
     - -0.1142
     - 1.3537, -0.1067
     - 385
     - 421
   * - ff_hot at 1.3 V
     - 1.3538
     - -0.1113
     - 1.3545, -0.1191
     - 372
     - 542
   * - sf_cold at 1.3 V
     - 1.3546
     - -0.1159
     -
     - 402
     -
   * - fs_hot at 1.3 V
     - 1.3491
     - -0.1234
     -
     - 397
     -

The largest move is 7.8 mV (node_low, ff_hot at 1.3 V). The CPU time of each run is the
elapsed time that ngspice reports for its single thread.

The power bench
---------------

The power bench cosimulates the controller too, so it ran at trtol 1 as well. We ran it
at tt (its only corner) on commit b30488a as it was and with ``set xtrtol=2`` before
``run``, side by side.

.. list-table::
   :header-rows: 1

   * - trtol
     - power_uw
     - read_cycle_pj
     - capture_cycle_pj
     - writeback_cycle_pj
     - sae_miscount
     - CPU (s)
   * - 1 (before)
     - 33.731
     - 8.961
     - 0.8647
     - 0.5890
     - 0
     - 524
   * - 2
     - 33.836
     - 9.003
     - 0.8421
     - 0.5957
     - 0
     - 453

The power moved by 0.3% and no cycle's energy by more than 3%, and 17 SAE pulses came for
17 reads in both, so the power bench sets ``xtrtol=2`` too.

Commands
--------

.. code-block:: sh

   signoff sim signoff/coop.toml pattern --corner tt --out build/base/pat-tt -j 1
   signoff sim signoff/coop.toml pattern --corner ss_cold --out build/base/pat-ss -j 1
   signoff sim signoff/coop.toml pattern --corner ff_hot --out build/base/pat-ff -j 1
   signoff sim signoff/coop.toml retention --corner ff_hot --samples 8 --at vdd=1.4 --out build/base/ret-ff14 -j 1

Each trial copied the folder ``build/base/pat-tt/spec/pattern/tt`` (and its ss_cold and
ff_hot twins), put ``set xtrtol=N`` before ``run`` in ``run.sp``, and ran
``SPICE_USERINIT_DIR=build/base/pat-tt/spice OMP_NUM_THREADS=1 ngspice -b run.sp`` in it.
The retention profile added ``rusage all`` after each ``tran`` of the sample 5 deck.
