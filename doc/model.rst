Retention model
===============

The model gives the probability that a bit is lost between two refreshes, as a function of
the refresh interval. A full mismatch population of 256 cells times 40 samples is too long
to simulate for every corner, so we simulate 128 cells once, fit their retention with a
log-normal distribution, and let the fit carry the tail. The code is in ``model/`` and runs
as two command benches of ``signoff/coop.toml``.

Simulation
----------

Each run places eight drawn columns (the extracted netlist, 128 cells) with their sixteen
row drivers, the sense timer and the replica in one deck (``benches/model_array.spice``).
The other eight columns load the row and read buses as capacitors. One seed draws the same
mismatch in every ngspice run of a command, device by device, so the search, the holds and
the reads below all see the same 128 cells.

1. The decision level of every cell is found by reading, with the same three-step search
   as the retention bench (``doc/notes/level_search.rst``). Each read gives the cell's
   margin, RBL less the sampled reference as SAE rises. Each cell ends with two reads that
   bracket its level, one read as 0 and one as 1, and each column with a bracket on the
   threshold that its amplifier applies to the margin.
2. Two holds time the decay of every cell. All rows are written with 0s and held with WBL
   at vdd, then written with 1s and held with WBL at ground. The hold lasts 4 ms at ff_hot
   and 8 ms at tt.
3. The sixteen amplifiers of the offset bench are simulated in their own deck, which gives
   the mean and spread of the input offset.

Equations
---------

A column's threshold :math:`\theta_c` is the dynamic threshold of an ideal amplifier plus
its own amplifier's offset, so the threshold of an amplifier with no offset is

.. math:: \theta_0 = \overline{\theta_c} - \mu_{os}

where :math:`\mu_{os}` is the mean offset of the sixteen amplifiers. Along the line through
its two bracket reads, cell *i* has margin slope :math:`s_i = \partial m / \partial V` (negative,
because a higher node pulls RBL further down) and reaches :math:`\theta_0` at its zero-offset
level :math:`V_i`. The cell's zero-offset retention :math:`t_i` is the time at which its node
crosses :math:`V_i`, taken at the weaker of its two states. A cell that holds past the end of
the hold is censored at that time.

The fit takes :math:`\ln t` as normal with mean :math:`\mu` and deviation :math:`\sigma`,
by maximum likelihood, where a censored cell contributes :math:`1 - \Phi` rather than the
density.

An amplifier offset :math:`v` moves the fail level by :math:`v / s_i`, and the decay turns that
into time through its local slope :math:`\dot V_i` at the crossing:

.. math:: k_i = \frac{\partial \ln t}{\partial v} = \frac{1}{s_i \, t_i \, \dot V_i}

With :math:`v` normal (:math:`\mu_{os}`, :math:`\sigma_{os}`), :math:`\ln t = \ln t_0 + k v` is
normal too, and over the simulated sensitivities the per-bit failure probability at refresh
interval :math:`T` is

.. math:: p(T) = \frac{1}{N} \sum_i \Phi\left(\frac{\ln T - \mu - k_i \mu_{os}}{\sqrt{\sigma^2 + k_i^2 \sigma_{os}^2}}\right)

To first order the mean offset cancels: it lowers :math:`\theta_0` and the levels built on it
as much as it shifts :math:`\ln t` back. The offset bench's schematic amplifiers have a
mean of about -35 mV that the drawn amplifiers do not share, so this matters, and the
spread is what the offset adds. The macro fails with probability :math:`1 - (1 - p)^{256}`. The model's median is the
interval at which :math:`p = 1/2`. The equations are in ``model/fit.py`` and
``model/failure.py``, with tests in ``tests/test_model.py``.

Check against transistors
-------------------------

``model_check`` builds the model at tt, 27 C and 1.8 V and then measures the median of the
same 128 cells by reading them. Every row is written with 1s and held with WBL at ground for
a time T, and then all rows are read, each cell by its own column's amplifier with the real
timer. The first read is at the model's median, and each later hold is placed where a
normal with the fitted spread, drawn through the count of cells that read 0, puts half of
them. Up to eight reads narrow the bracket around 64 failures to 6% in T, and the transistor
median is interpolated in ln T inside it. The bench prints the model's median, the transistors' median and the error in
percent. Only 1s are read, because the 1 is the weaker state of every cell at tt; the bench
prints how many cells' stored 0 crossed its level before the transistor median
(``zeros_before_median``), which must be 0 for that to hold.
