Monitor write gates
===================

The monitor's figure is rho, the bitcell's time from a fresh write to 0.9 V over the
monitor's, for the same state at the same corner. The level is the middle of the decision
levels that the retention bench finds at ff_hot (0.73 to 1.11 V at 1.4 V, 0.80 to 1.18 V at
1.8 V), and the lone-cell decks of the plan's review used it too. monitor_char writes a 1
into row 0 of the drawn column and into M1 with WBL then held at ground, and a 0 into row 0
and M0 with WBL then held at vdd, and times all four nodes over a 1000 s hold with gmin cut
to 1e-18 S (see the gmin note).

Final design
------------

M1 has fourteen nmos and six pmos copies on shared diffusions, M0 one nmos and twelve pmos
copies, each pmos with a 0.6 um node diffusion of its own. Results from
``signoff sim signoff/coop.toml monitor_char --corner tt,ss_cold,ff_hot,sf_cold,fs_hot`` and
``signoff sim benches/crossings.toml monitor_char`` at the crossings (the two passive
crossings give the same figures as their transistor corners):

.. list-table::
   :header-rows: 1

   * - Corner
     - Bitcell 1
     - M1
     - rho_one
     - Bitcell 0
     - M0
     - rho_zero
     - WBL load
   * - tt
     - 30.5 ms
     - 4 ms
     - 7.63
     - 2.46 s
     - 170 ms
     - 14.5
     - 1.462
   * - ss_cold
     - 250 ms
     - 31.5 ms
     - 7.93
     - 301 s
     - 11.5 s
     - 26.2
     - 1.467
   * - ff_hot
     - 1.36 ms
     - 176 us
     - 7.74
     - 36.5 ms
     - 3.53 ms
     - 10.3
     - 1.445
   * - sf_cold
     - 25.5 ms
     - 3.48 ms
     - 7.31
     - 1e+03 s or more
     - 14.1 s
     - 71.0
     - 1.463
   * - fs_hot
     - 5.98 ms
     - 657 us
     - 9.11
     - 25.5 ms
     - 2.91 ms
     - 8.8
     - 1.453
   * - ff_70c_1v4
     - 822 us
     - 107 us
     - 7.67
     - 44.9 ms
     - 4.38 ms
     - 10.3
     - 1.454
   * - sf_0c_1v8
     - 42.4 ms
     - 5.55 ms
     - 7.64
     - 29.7 s
     - 2.18 s
     - 13.6
     - 1.456
   * - sf_70c_1v4
     - 419 us
     - 54.1 us
     - 7.74
     - 57.4 ms
     - 5.21 ms
     - 11.0
     - 1.453
   * - sf_70c_1v8
     - 700 us
     - 88.7 us
     - 7.89
     - 45.3 ms
     - 4.1 ms
     - 11.1
     - 1.452
   * - fs_0c_1v4
     - 667 ms
     - 85.1 ms
     - 7.84
     - 26.3 s
     - 3.35 s
     - 7.8
     - 1.464
   * - fs_0c_1v8
     - 1.1 s
     - 146 ms
     - 7.52
     - 6.18 s
     - 848 ms
     - 7.3
     - 1.463
   * - fs_70c_1v8
     - 10.3 ms
     - 1.14 ms
     - 9.00
     - 20.5 ms
     - 2.3 ms
     - 8.9
     - 1.465

Where the bitcell's 0 never reached 0.9 V, its time is the run's end and rho_zero is a lower
bound. M1 is written to at least 97% of vdd and M0 to at most 0.06 V below ground, within
0.45 ns of WWL at ss_cold, and the four monitor nodes stay between -0.16 and 1.90 V at every
corner. The monitor adds 8% to RBL. Each run costs 10 to 13 CPU seconds. No mismatch was run.

Stored 1
--------

A 1 held against WBL at ground leaks through the nmos channel, and the p+ junctions hold it
up, so M1 needs more nmos than pmos copies. The ratio also sets the written level, because
the nmos overlap kick (down) and the pmos channel charge (up) meet when the gate closes.
These runs were made at tt with the default gmin and earlier wire estimates, so rho_one is
high, but the written levels hold:

.. list-table::
   :header-rows: 1

   * - nmos, pmos
     - Written 1 (V)
     - Highest node (V)
     - rho_one
   * - 16, 16
     - 2.04
     - 2.07
     - 6.2
   * - 2, 16
     - 2.16
     - 2.17
     - none (held at 1.59 V)
   * - 16, 2
     - 1.34
     -
     - 38
   * - 16, 4
     - 1.54
     - 1.86
     - 25
   * - 10, 4
     - 1.72
     - 1.89
     - 16
   * - 14, 6
     - 1.77
     - 1.90
     - 16
   * - 16, 8
     - 1.85
     - 1.93
     - 15

Stored 0
--------

A 0 held against WBL at vdd is raised by the pmos channel, which counts at 0 C and at fs,
and by the p+ junction, which counts at 70 C. The n+ junction pulls it down. In the bitcell
the long n+ and p+ node diffusions nearly cancel, so its 0 creeps for tens of ms at 70 C
and for seconds when cold. Copies on shared minimum diffusions add channel but little
junction, and fell short at sf and 70 C. The bitcell's own 2.85 um p+ diffusion on each copy
fixed the hot corners and added so much capacitance that the cold fs corner, where the
channel leads, fell short. A 0.6 um diffusion on each of twelve copies serves both. These
runs were made with gmin at 1e-18 S and M1 at 14 and 6 (10 and 4 where marked):

.. list-table::
   :header-rows: 1

   * - nmos, pmos, node diffusion
     - sf, 70 C, 1.8 V
     - sf, 70 C, 1.4 V
     - fs, 0 C, 1.8 V
     - WBL load
   * - 1, 8, shared
     - 2.98
     -
     -
     - 1.33
   * - 1, 16, shared
     - 5.02
     -
     -
     - 1.40
   * - 1, 24, shared
     - 5.99
     -
     -
     - 1.48
   * - 2, 20, shared (M1 10, 4)
     - 5.71
     - 4.68
     -
     - 1.39
   * - 4, 20, shared (M1 10, 4)
     - 4.64
     - 3.82
     -
     - 1.40
   * - 2, 4, 2.85 um
     - 13.8
     - 15.4
     - 3.79
     - 1.31
   * - 1, 8, 1.5 um
     -
     - 14.9
     - 5.71
     - 1.35
   * - 1, 12, 1.0 um
     -
     - 14.6
     - 7.23
     - 1.38
   * - 1, 12, 0.6 um
     -
     - 12.9
     - 8.71
     - 1.38

More nmos copies on M0 lower rho_zero, since each brings n+ junction. The last row had
smaller wire estimates than the final cell, which gives 11.0 and 7.28 at the same corners.
