Retention model
===============

The model gives the probability that a bit is lost between two refreshes, as a function of
the refresh interval. A full mismatch population of 256 cells times 40 samples is too long
to simulate for every corner, so we simulate 128 cells once, fit their retention with a
log-normal distribution, and let the fit carry the tail. The code is in ``model/`` and runs
as two command benches of ``signoff/coop.toml``.

Simulation
----------

Each run places eight drawn columns (the extracted netlist, 128 cells, each with its own
drawn amplifier) with their monitors, eighteen row drivers, the sense timer and the replica in one deck
(``benches/model_array.spice``). The other eight columns load the row and read buses as
capacitors. One seed draws the same mismatch in every ngspice run of a command, device by
device, so the search and the holds below see the same 128 cells.

1. The decision level of every cell is found by reading, with the same three-step search
   as the retention bench (``doc/notes/level_search.rst``). Each read gives the cell's
   margin, RBL less the sampled reference as SAE rises. Each cell ends with two reads that
   bracket its level, one read as 0 and one as 1, and each column with a bracket on the
   threshold that its amplifier applies to the margin.
2. Two holds time the decay of every cell. All rows are written with 0s and held with WBL
   at vdd, then written with 1s and held with WBL at ground. The hold lasts 4 ms in the
   ``model`` bench (ff_hot) and 8 ms in ``model_check`` (tt).
3. The sixteen amplifiers of the offset bench are simulated in their own deck, which gives
   the spread of the input offset.

Equations
---------

A column's threshold :math:`\theta_c` holds the offset of its own drawn amplifier, and the
model takes the mean over the eight columns, :math:`\bar\theta`, as its reference. Along the
line through its two bracket reads, cell *i* has margin slope
:math:`s_i = \partial m / \partial V` (negative, because a higher node pulls RBL further
down) and reaches :math:`\bar\theta` at its level :math:`V_i`. The cell's retention
:math:`t_i` is the time at which its node crosses :math:`V_i`, taken at the weaker of its two
states. A cell that holds past the end of the hold is censored at that time.

The offset bench uses schematic amplifiers, whose mean offset (about -35 mV) the drawn
amplifiers do not share: the drawn amplifier's mean offset is -3.0 to +4.7 mV at the five
corners (row column_mean_offset). So only the bench's spread :math:`\sigma_{os}` enters the
model, as the offset of an amplifier about the mean of the drawn ones. The bench's mean is
printed (``offset_mean_mv``) but not used. Subtracting it from :math:`\bar\theta`, as an
earlier version did, put the fitted median 6 to 12% above that of the columns' mean
threshold (``doc/notes/model_offset_reference.rst``). The fitted median is therefore the median at the eight drawn amplifiers' mean
threshold. Their mean offset differs from that of an amplifier with no offset by the drawn
amplifier's own few millivolts plus about :math:`\sigma_{os}/\sqrt{8} \approx 3` mV of
mismatch, which moves ln t by 0.01 to 0.03.

The fit takes :math:`\ln t` as normal with mean :math:`\mu` and deviation :math:`\sigma`.
When every cell crossed its level these are the mean and the n - 1 standard deviation of
:math:`\ln t`. When some are censored they are the maximum-likelihood estimates, where a
censored cell contributes :math:`1 - \Phi` rather than the density.

An amplifier offset :math:`v` moves the fail level by :math:`v / s_i`, and the decay turns that
into time through its local slope :math:`\dot V_i` at the crossing:

.. math:: k_i = \frac{\partial \ln t}{\partial v} = \frac{1}{s_i \, t_i \, \dot V_i}

A positive offset raises the threshold, so a falling 1 fails later (:math:`k_i > 0`) and a
rising 0 earlier. With :math:`v` normal with zero mean and deviation :math:`\sigma_{os}`,
:math:`\ln t = \ln t_i + k v` is normal too, and over the simulated sensitivities the
failure probability of the fitted cells at refresh interval :math:`T` is

.. math:: p_{fit}(T) = \frac{1}{N} \sum_i \Phi\left(\frac{\ln T - \mu}{\sqrt{\sigma^2 + k_i^2 \sigma_{os}^2}}\right)

The macro fails with probability :math:`1 - (1 - p)^{256}`. The model's median is the
interval at which :math:`p = 1/2`.

Failed cells
------------

A cell can lose its data faster than the bench can time it. The search marks a cell failed
when its node moves more than 100 mV before a read (normal cells move about 10 mV), when it
is still read on one side only after the last step, or when its margin does not fall with
its node. A cell whose node is already past its level when a hold starts fails too. A failed
cell has retention 0 (``cells.csv`` shows it with no level and ``retention_s`` 0). The reads
of a cell that runs away are left out of its column's threshold from that step on. The fit takes the other cells, and with a
failed fraction :math:`f`

.. math:: p(T) = f + (1 - f) \, p_{fit}(T)

When fewer than 32 cells are left, :math:`p = f`. When fewer than 32 are left after the
search, the holds and the offset run are skipped, because they cannot change
:math:`p`. A single failed cell gives :math:`p \ge 1/128`, far above the specification's
limit. A simulator error, a missing raw file or vector, a read without exactly one SAE
rise and an output between the rails still stop the bench with an error.

The bench prints how far the nodes moved before their first read (``drift_largest_mv``,
``drift_median_mv``), which shows the mismatch acting even when every cell fails.

Tracking mode
-------------

In the tracking mode the controller refreshes when a column's monitor trips, so what a bit
must survive is set by the monitors, not by a fixed interval. Each drawn column of the model
deck carries its monitor (M1 on row 16, kept at 1, and M0 on row 17, kept at 0) with a
write-wordline and a read-wordline driver for each monitor row, so one seed draws cells and
monitors together. The search reads the two monitor rows after the array and places each
monitor on its own margin line at the columns' mean threshold, as it does a cell. The
monitors take no part in a column's threshold or slope, so the array's levels are those of
the array alone. Both holds write the monitors with the array's word, and M1 is timed in the
hold with WBL at ground, M0 in the hold with WBL at vdd.

A bit of state *s* goes unrefreshed for at most :math:`W_s = T_m + P_s + B + S` after it
was written, where :math:`T_m` is the trip time of its column's monitor of that state. The
other terms are the controller's (``model/tracking.py``):

.. list-table::
   :header-rows: 1

   * - Term
     - Cycles
     - Time at 20 ns
   * - Check period :math:`P_1 = P`, under traffic
     - 250
     - 5 us
   * - Check period :math:`P_0`, standby (16 P)
     - 4000
     - 80 us
   * - Longest host burst :math:`B`
     - 500
     - 10 us
   * - Sweep :math:`S`
     - 40
     - 0.8 us

A 0 decays only while WBL is high, which is standby, so it waits the standby period. Each
state gets its own fit of the cells, as in the equations above but with the times and
sensitivities of that state, which gives :math:`p_{cell,s}(T)`. The monitors' trip times
are log-normal too:

.. math:: \ln T_m \sim N(\nu_s, \tau_s^2), \qquad \tau_s^2 = \mathrm{var}(\ln T_m) + \overline{k_m^2}\,\sigma_{os}^2

with the mean and the n - 1 variance over the eight drawn monitors and :math:`k_m` their own
sensitivities. A cell and its monitor are drawn independently, so with :math:`z` standard
normal

.. math:: p_s = \int \varphi(z)\, p_{cell,s}\!\left(e^{\nu_s + \tau_s z} + P_s + B + S\right) dz

and ``track_bfp`` is the larger of :math:`p_0` and :math:`p_1`, because a bit may hold
either state. The failed fraction enters :math:`p_{cell,s}` as in the static model. A
column's amplifier offset moves a cell's level and its monitor's level the same way, so the
two times are in fact positively correlated. Taking them as independent overstates the
spread of :math:`t - W_s`, which errs towards failure. Note that :math:`\tau_s` rests on
eight monitors a sample.

The ``model`` bench prints, for each state (``one``, ``zero``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``t_m_one_median_us``, ``t_m_one_sigma_ln``
     - median and spread of the monitors' trip time
   * - ``track_fit_one_median_us``, ``track_fit_one_sigma_ln``
     - the cells' fit in that state
   * - ``track_bfp_one``
     - :math:`p_s`
   * - ``track_bfp``
     - the larger of the two, judged by row track_bfp

A state whose monitor has no level, starts its hold past its level or never reaches it
within the hold, or whose cells cannot be fitted, prints no figure and a line starting
``no track_bfp`` that says why. ``track_bfp`` is then left out, so its row fails. The
static figures do not depend on the monitors and print as before.

Check against transistors
-------------------------

``model_check`` builds the model at tt, 27 C and 1.8 V and then measures the median
retention of 128 cells of another draw by reading them. Its read decks include a copy of the
mismatch header with the seed moved by 100000, so the eight columns, their amplifiers and
the drivers are drawn afresh, and the check sees neither the fitted cells nor their
amplifiers. Every row is written with 1s and held with WBL at ground for a time T, and then
all rows are read, each cell by its own column's amplifier with the real timer. The first
read is at the model's median, and each later hold is placed where a normal with the fitted
spread, drawn through the count of cells that read 0, puts half of them. The reads stop when
two of them bracket 64 failures within 10% in T, and the transistor median is interpolated
in ln T inside that bracket. The bench prints the model's median, the transistors' median
and the error in percent.

Only 1s are read, because the 1 is the weaker state of every fitted cell at tt. The bench
counts the fitted cells whose stored 0 crossed its level before the transistor median
(``zeros_before_median``) and stops with an error when there is any, because reading 1s
alone would then miss cells that fail.

A run outside CI checks the tail of the fit at the corner where the bit-failure row is
judged. With the parameter ``quantile_check`` set, the ``model`` bench also holds 128 cells
of another draw for the model's 5% quantile and counts the cells that read 0:

::

   signoff sim signoff/coop.toml model --corner ff_hot --at vdd=1.4 --at quantile_check=1 --samples 2

The figures are in the crossing table (``doc/crossings.rst``).
