A close bracket with crossed margins in the model's search
============================================================

What went wrong
---------------

With the read driver's fingers merged (``doc/notes/merged_fingers.rst``) every mismatch
sample is a new draw. In ``signoff sim signoff/coop.toml model --corner ff_hot --samples 2
--at vdd=1.4`` sample 2 gave a bit-failure probability of 7.8e-3 (one cell of 128 with no
level, retention 0) against 1e-6, and sample 1 gave 2.7e-74.

The cell, column 2 row 9, was read as a 0 at 0.9487 V with a margin of 92.3 mV and as a 1
at 0.9512 V with a margin of 93.2 mV. Its level lies in that 2.5 mV bracket, but the 0's
margin sat 0.9 mV below the 1's, and the model's search failed every cell whose margin does
not fall across its bracket. The amplifier's threshold moves by up to 8.7 mV from read to
read with its history (``doc/notes/threshold_history.rst``), so two reads this close can
cross. The retention bench's own search already takes the middle of such a bracket.

What we changed
---------------

A cell read on both sides whose margins cross over a bracket no wider than 10 mV (the
search's overlap allowance) gets its two margins on its column's first-step slope through
the bracket's middle at the column's threshold, so its level is the bracket's middle and its
sensitivity comes from the column's slope. A crossed bracket wider than that still fails the
cell. ``tests/test_model.py`` holds the case. The same ``signoff sim`` run again gave 8.9e-61
on sample 2, with no cell failed, and 2.7e-74 on sample 1 as before.
