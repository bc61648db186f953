Decision level search
=====================

The retention bench finds the level at which each cell's read flips, then times the hold
decay of every cell to its own level. Until commit cc9c09d the level came from six halvings
of 0.25 to 0.95 of vdd, one transient of sixteen reads for each halving, integrated with the
trapezoidal rule. One retention run took about 120 s and the 81 runs of CI took 161 CPU
minutes, most of it in the search.

What went wrong
---------------

Two things came out while we tried to make the search cheaper.

First, the trapezoidal rule put the levels up to 27 mV too high. We extended the halving
search to eight steps (3.8 mV brackets at 1.4 V) and ran mismatch samples at ff_hot and
1.4 V under several integration settings. On sample 1, gear at ``reltol=1e-3`` and the
trapezoidal rule at ``reltol=2.5e-4`` agree within one bracket on all 16 cells, while the
trapezoidal rule at the default ``reltol=1e-3`` sits 8 to 27 mV above them. Gear at
``reltol=2e-3`` agreed on sample 1 but was up to 31 mV off on samples 2 and 3, so the
tolerance stays at its default. We think the level is this sensitive because RBL falls
at 0.1 to 0.3 V/ns when SAE fires, so a few tens of picoseconds of integration error in
the timer's slow stages move it by that much, but that was not isolated. The earlier check
in the note on the integration method (7.6 mV at ss_cold on a nominal cell) did not show it.

Second, an analog level search that read every cell at one fixed spread of levels did not
converge under the trapezoidal rule, because the margin of a cell at a fixed node level
moved by up to 28 mV from one step to the next. Under gear the same kind of search
converged, so that scatter was probably numerical as well. The read-order dependence of up
to 60 mV that we saw at sf, 70 C and 1.4 V in the crossings may be the same effect. It was
not run again.

What we changed
---------------

- The bench integrates with gear and sets ``bypass=1``. Bypass skips devices whose
  terminal voltages have not moved, which makes a search step about a third cheaper. On
  sample 2 it moved no level by more than 4.2 mV against gear without bypass, and the
  hold decay of the worst cell of sample 1 changed from 310.7 us (trapezoidal) to
  312.3 us (gear with bypass) for the same levels.
- The sixteen read selects come from sources through 500 Ohm instead of kit buffers. The
  buffers took about a quarter of each step, and the RWL driver shapes RWL itself.
- The search reads every cell three times and uses the margin of each read, RBL less the
  sampled reference as SAE rises. The amplifier decides every read of one column against
  one threshold in that margin, so the threshold is bracketed by the reads on either side,
  and each cell's level is where the line through its two bracket reads meets it. The
  bench comment gives the steps.

Validation
----------

The search was compared with the eight-step halving search under gear, both run on decks
built from the sample folders of the CI run on commit 7385ebc, with the new stimulus and
control spliced in (ten decks, 160 cells). The reference carries its own bracket of plus
or minus 1.9 mV.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest error of the bench's three steps (mV)
     - Four steps, tried and not kept (mV)
   * - ff_hot, 1.4 V, samples 1 to 5
     - 4.2, 6.9, 7.0, 3.8, 4.0
     - 3.6, 5.2, 6.2, 3.8, 3.0
   * - ff_hot, 1.8 V, samples 1 to 4
     - 4.8, 2.7, 7.1, 5.1
     - 5.5, 2.7, 7.6, 5.1
   * - tt, nominal
     - 7.9
     - 6.0

Three steps stay within 8 mV of the reference on every cell, and a fourth step gains
little, so the bench stops at three. A fourth runs only when some cell has been read on
one side alone, which none of the ten decks needed. The log prints the threshold bracket
and the widest cell bracket, and a cell still read on one side gets no level, which fails
the run.

Cost
----

A search step takes about 14 s of CPU time, against 15 s for a trapezoidal step with the
kit buffers, and the bench takes three steps instead of six. A whole retention run at
ff_hot and 1.8 V took 45 s on a quiet machine
(``signoff sim signoff/coop.toml retention --corner ff_hot --samples 0``), against about
120 s before.
