Model check on another draw
===========================

``model_check`` used to read the same 128 cells, with the same seed, that the model was
fitted to, so it showed the chain from decay to median but neither the fitted sigma nor the
log-normal shape. Its reads now include a copy of the mismatch header with the seed moved
by 100000, which draws the eight columns, their amplifiers, the drivers, the timer and the
replica afresh. At ff_hot and 1.4 V the ``model`` bench with ``--at quantile_check=1`` holds
128 cells for the model's 5% quantile and counts those that read 0.

.. list-table::
   :header-rows: 1

   * - Run
     - Sample 1
     - Sample 2
   * - tt, model median against the median of another draw (us)
     - 2882 and 2845 (1.3%)
     - 2893 and 2528 (14.5%)
   * - ff_hot, 1.4 V, cells of another draw read wrong at the 5% quantile
     - 15 of 128 (11.7%), 334 us
     - 20 of 128 (15.6%), 344 us
   * - ff_hot, 1.4 V, the fitted cells themselves read wrong at the 5% quantile
     - 8 of 128 (6.3%)
     - 9 of 128 (7.0%)

The fitted cells read wrong at about the model's 5%, within the 2.5 cells of binomial
spread, so the chain from levels and holds to the fit holds at the tail. Cells of another
draw fail two to three times as often. That is 2.8 and 4.4 standard deviations above 5%
once the fit's own error on its 5% point (about 1.4 points) is added to the binomial
spread, so it is more than the spread of 128 fresh cells. We think the rest is what one
draw of the shared blocks (timer, replica, drivers and the eight amplifiers' mean) adds
to every cell of a deck at once, which a fit to one deck cannot see, but that was not
isolated. The model therefore gives the failure probability of the macro it was fitted to,
and another draw of the same corner can sit 13 to 15% shorter in retention.

The last row came from a scratch copy with the seed offset set to 0, not committed. The
commands were ``signoff sim signoff/coop.toml model --corner ff_hot --at vdd=1.4 --at
quantile_check=1 --samples 2 -j 2`` and ``signoff sim signoff/coop.toml model_check
--corner tt --samples 2 -j 2`` on commit 7539f37.
