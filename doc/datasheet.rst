Coop datasheet
==============

Coop is a 256-bit memory for a packet buffer: 16 words of 16 bits in 3T gain cells, with a
write port and a read port that work in the same cycle and a controller that refreshes the
rows itself. It runs from one 1.4 to 1.8 V supply over 0 to 70 C on SKY130 and needs no
boosted or negative wordline. A retention tracking mode refreshes only when a monitor on
each column says that a refresh is due. The core (sixteen columns of 16 bitcells, the write driver, the
precharge and the sense amplifier, their monitors, the wordline drivers, the sense timer,
the replica and the reference decoupling) is drawn in Magic, and the benches simulate the
extracted netlists (capacitance only), with each transistor's fingers merged into one
instance in the read-wordline driver and the core. The controller is synthesised to
sky130_fd_sc_hd.

Every figure names the run that made it. "CI run" is ``.ci/run`` on a clean clone of commit
84932c6 on 2026-12-25, with every block of the core drawn, whose ``signoff run`` ended SIGNOFF
PASS on the core's, the tracking mode's and each drawn leaf's configuration, SIGNOFF FAIL on
the column's, whose planted missing contact stopped in the build of the merged core's
netlist (rerun alone after ``make merged`` was set apart from ``make layout``: SIGNOFF
PASS), and SIGNOFF OPEN on the macro's, with every specification row met. "CI run of 9c74d8e" is the same on that commit of
2026-12-23, before the retention tracking mode and the drawn periphery.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - vdd, vss
     - supply
     -
     - array and periphery, 1.4 to 1.8 V
   * - vccd, vssd
     - supply
     -
     - controller cells, at the same voltage as vdd
   * - clk
     - in
     - 1
     - 50 MHz, high for 45 to 55% of the cycle
   * - reset_n
     - in
     - 1
     - asynchronous assert, synchronous release, low over at least one rising edge
   * - vref
     - analog in
     - 1
     - sense reference, vdd - 0.30 V at every corner
   * - write_enable, write_address, write_data
     - in
     - 1, 4, 16
     - write port, set up before the rising edge and held 0.5 ns after it
   * - read_enable, read_address
     - in
     - 1, 4
     - read port, timed as the write port
   * - read_data
     - out
     - 16
     - valid after the rising edge that follows the read, held until the next host read
   * - busy
     - out
     - 1
     - high from a refresh read of a row until its write back ends, and in tracking mode
       while a check read, a monitor rewrite or a sweep row is in flight
   * - refresh_enable, refresh_interval
     - static in
     - 1, 16
     - refresh on, and the cycles in which every row is refreshed once (values under 32
       act as 32)
   * - refresh_track
     - static in
     - 1
     - with refresh_enable, the retention tracking mode, in which refresh_interval is the
       check period (see Retention tracking mode)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd (and vccd)
     - 1.4 to 1.8 V, 1.3 V as a stretch
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 50 MHz, high half 9 to 11 ns
   * - Reference vref
     - vdd - 0.30 V, through about 10 kOhm, with ``vref_decap`` on the bus
   * - Refresh interval
     - 5 us (250 cycles) for the bit-failure figure below. At the specification's corners
       any interval keeps data while the host keeps the rules below; at sf, 70 C and 1.4 V
       they fail near their bound. Note that at 250 cycles a row's age reaches 269
       cycles (5.38 us) under steady traffic, a little over the interval of that figure.

Timing
------

Every access takes one cycle, and the analog core acts in the high half.

- **Write.** The word is driven onto the write bitlines at the rising edge and the row's
  transmission gates open for the high half. The storage node reaches 90% of its swing
  within 1.43 ns of the first wordline edge at ss_cold. Between writes every WBL is held
  at vdd.
- **Read.** The precharge releases about 1 ns after the rising edge and the row's read
  wordline falls. The replica fires the sense amplifiers, which latch within 2.32 ns of
  the read wordline at ss_cold. The controller captures the word at the next rising edge,
  so ``read_data`` is valid one cycle after the read.
- **Refresh.** The walker raises 16 requests in every ``refresh_interval`` cycles and
  counts up to 31 that wait. For each it reads the next row in turn when the read port is
  idle, captures the word at the next rising edge and writes it back in the next cycle
  whose write port is idle. It drops the write back if the host writes that row first.
  ``busy`` is high in every cycle from the refresh read of a row to its write back (or to
  the host write that drops it), and in no other cycle.
- **Same row.** A read and a write of one row in one cycle return the written word.
- **Reset.** ``reset_n`` must be low over at least one rising edge. It clears the walker's
  pointer, phase and backlog and drops the row in flight, so the walker starts again at
  row 0 with nothing owed, and ``busy`` and ``read_data`` go low at once. A select that is
  high when ``reset_n`` falls stays high to the end of its high half, and WBL holds its
  word until the next rising edge, so a write under way completes. The WBL register
  clears on the clock only, so from power-up to the first rising edge under reset the 16
  ``wbl_data`` bits are undefined. No select can rise in that time, so the array is not
  written.

Rules for the host
------------------

The rules keep every row's age (the time since it was last written, by the host or by a
refresh) within 6980 cycles (139.6 us), the worst of 40 samples at sf, 70 C and 1.4 V in a
run made before the sense amplifier was redrawn. At the specification's corners the worst
cell holds longer (178.5 us at ff_hot in the CI run). At sf, 70 C and 1.4 V a host that keeps these rules
with 6661-cycle bursts at an interval of 250 cycles fails, so there bursts and intervals
that bring a row's age near 6980 cycles lose data.

Take I as ``refresh_interval`` (32 for any value under 32), and number the cycles so that
cycle 1 ends at the first rising edge after ``reset_n`` rises (or after
``refresh_enable`` rises). The walker's k-th request falls due at the end of cycle
ceil(k I / 16), so 16 requests fall due in every I cycles. A pair is an idle read cycle
after a request has fallen due, followed at once by an idle write cycle.

1. Leave a pair for each request before the next request falls due.
2. A burst is a run of cycles that does not keep the first rule. Start one only when every
   request but one that fell due in the last cycle has had its pair, and only after the
   17th request since the last reset, or since ``refresh_enable`` rose, has fallen due.
3. After a burst in which n requests fell due, keep both ports idle for 2 min(n, 31) + 4
   cycles, which is at most 66 cycles.
4. With B the longest burst, a row's age stays within

   A = I + max(ceil(I / 16), B + 2 min(ceil(16 B / I), 31) + 4) + 3 cycles.

   Keep A within 6980 cycles.
5. A reset, or ``refresh_enable`` held low, lasting L cycles (counting the cycle in which
   it starts and the one in which it ends) adds L + I + ceil(I / 16) + 3 cycles to the age
   of every row whose age spans it, because the walker starts again with nothing owed and
   the last row of its round falls due a whole interval later. Keep A plus these costs
   within 6980 cycles.

.. list-table::
   :header-rows: 1

   * - Interval
     - A with no burst
     - Longest burst
     - Cost of a reset over one rising edge (L = 2)
   * - 32 cycles
     - 37 cycles
     - 6879 cycles (137.6 us)
     - 39 cycles
   * - 64 cycles
     - 71 cycles
     - 6847 cycles (136.9 us)
     - 73 cycles
   * - 250 cycles (5 us)
     - 269 cycles
     - 6661 cycles (133.2 us)
     - 271 cycles

For example, at an interval of 250 cycles a 240-cycle burst gives A = 529 cycles, and a
reset over one rising edge after it adds 271, so no row waits longer than 800 cycles
(16 us).

A reset clears the walker rather than keeping its pointer and backlog. Registers that kept
their state through reset would have no defined value at power-up: a simulation would show
unknown selects from the first request on, and silicon could start with a phase past the
interval and refresh back to back for up to 8192 cycles. Clearing them costs the one
interval of rule 5.

A host that breaks the rules, for example with alternating 125-cycle write and read bursts
at an interval of 250 cycles, can leave a row unrefreshed for several intervals, because a
word that waits for its write back stops further refresh reads. The logic bench runs that
traffic and reports its oldest row without judging it: 3500 cycles (70 us) against the 269
that the rules give for that interval with no burst.

Figures
-------

Every row of the specification, with its limit, its figure and where the figure comes from.
"Drawn" means the extracted netlist of the drawn layout (capacitance only): the whole core in
the whole-macro benches, and each drawn block wherever a bench places it alone (the core and
the read driver with their fingers merged). "Model" is the Python model fitted to simulations of the drawn columns. Margins are against the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 12 10 18

   * - Row
     - Limit
     - Figure
     - Margin
     - Source
     - Run
   * - Checkerboard and inverse, errors, every corner (pattern, pattern_typical)
     - 0
     - 0
     -
     - drawn
     - CI run
   * - Checkerboard at 1.3 V, every corner (stretch)
     - 0
     - 0
     -
     - drawn
     - CI run
   * - Highest storage node over the pattern (node_high)
     - at most 1.95 V
     - 1.863 V (ff_hot)
     - 87 mV
     - drawn
     - CI run
   * - Lowest storage node over the pattern (node_low)
     - at least -0.3 V
     - -0.176 V (ff_hot)
     - 124 mV
     - drawn
     - CI run
   * - SAE pulses against reads (one_sae_per_read, one_sae_per_read_power)
     - 0 miscounted
     - 0
     -
     - drawn
     - CI run
   * - Worst retention, 40 samples, ff_hot 1.4 V
     - at least 10 us
     - 178.5 us
     - 18 times
     - drawn
     - CI run
   * - Worst retention, 40 samples, ff_hot 1.8 V
     - at least 10 us
     - 309.3 us
     - 31 times
     - drawn
     - CI run
   * - Worst retention (stretch)
     - at least 40 us
     - 178.5 us
     - 4.5 times
     - drawn
     - CI run
   * - Median retention, tt, nominal column
     - at least 200 us
     - 2540 us
     - 13 times
     - drawn
     - CI run
   * - Read access, ss_cold
     - at most 10 ns
     - 2.32 ns
     - 7.7 ns
     - drawn
     - CI run
   * - Write time, ss_cold
     - at most 5 ns
     - 1.49 ns
     - 3.5 ns
     - drawn
     - CI run
   * - Write time of the column alone, tt, ss_cold, ff_hot
     - at most 5 ns
     - 0.85 ns (ss_cold)
     - 4.2 ns
     - drawn
     - CI run, column configuration
   * - Sense offset sigma, 40 samples, tt
     - at most 15 mV
     - 8.75 mV
     - 6.2 mV
     - schematic amplifiers on drawn bitline loads
     - CI run
   * - Mean offset of the drawn amplifier (column_mean_offset)
     - within 20 mV
     - -5.1 to +5.9 mV
     - 14 mV
     - drawn
     - CI run
   * - Replica bitline over the drawn RBL (replica_ratio)
     - 1.8 to 2.2
     - 1.93 to 2.10
     - 0.10
     - drawn
     - CI run
   * - Retention power, tt, refresh every 5 us, all ones held (the worst data)
     - at most 50 uW
     - 45.2 uW
     - 4.8 uW
     - drawn
     - CI run
   * - Bit-failure probability, ff_hot 1.4 V, 5 us refresh, worse of 2 samples
     - at most 1e-6
     - 8.9e-61
     - 54 decades
     - model
     - CI run
   * - Model median against transistors, tt, worse of 2 samples
     - at most 25%
     - 13.0%
     - 12 points
     - model and drawn
     - CI run
   * - Controller bench failures (logic_bench)
     - 0
     - 0
     -
     - RTL
     - CI run
   * - Unknown outputs in and after reset (logic_reset)
     - 0
     - 0
     -
     - RTL and routed netlist
     - CI run
   * - Worst slack, slow library corner, 5% derate
     - at least 0 ns
     - 0.191 ns (hold)
     - 0.191 ns
     - routed controller
     - CI run
   * - Worst slack, fast library corner, 5% derate
     - at least 0 ns
     - 0.191 ns (hold)
     - 0.191 ns
     - routed controller
     - CI run
   * - Routing, antenna, max slew, capacitance and fanout violations, both library corners
     - 0
     - 0
     -
     - routed controller
     - CI run

Curves
------

The figures below are drawn by ``doc/figures/plot.py`` (``make figures``) from the run
folders of the CI run of 9c74d8e, before the periphery was drawn, and were not redrawn from
the CI run.

.. image:: figures/decay.png

Storage-node decay of a stored 0 (WBL at vdd) and a stored 1 (WBL at ground) at tt and at
ff_hot 1.4 V, from the holds of the model benches, with each cell's decision level dashed.

.. image:: figures/retention_probability.png

Retention of all 128 cells of sample 1 of each model bench on a log-normal probability
plot, with the fitted line.

.. image:: figures/bit_failure.png

Bit-failure probability against refresh interval, per bit and for the 256-bit macro.

.. image:: figures/read_ss_cold.png

A read of a fresh 1 at ss_cold (read_access bench).

.. image:: figures/pattern.png

The pattern over corner and supply.

Retention model
---------------

The model (``doc/model.rst``) is fitted to 128 cells of eight drawn columns simulated in one
deck at its corner, each timed at its own decision level in both states, and takes the
spread of the offset from the sixteen amplifiers of the offset bench. The figures below
come from ``signoff sim signoff/coop.toml model --corner ff_hot --at vdd=1.4 --samples 2``
and ``signoff sim signoff/coop.toml model_check --corner tt --samples 2`` on commit 7539f37.
The CI run of 9c74d8e printed the same bit-failure probabilities, medians and errors. The CI
run, on the drawn core, gave 8.9e-61 at worst and a median error of 13.0%.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot, 1.4 V, samples 1 and 2
     - tt, 1.8 V, samples 1 and 2
   * - Fitted median at the eight columns' mean threshold (us)
     - 542, 549
     - 2882, 2893
   * - Sigma of ln t
     - 0.293, 0.284
     - 0.327, 0.305
   * - Cells held past the hold (censored)
     - 0, 0
     - 1, 0
   * - Failed cells
     - 0, 0
     - 0, 0
   * - Shortest cell (us)
     - 258, 215
     - 1437, 1661
   * - Offset sigma of the sixteen amplifiers (mV)
     - 6.4, 8.5
     - 10.2, 10.9
   * - Median sensitivity d(ln t)/dv (1/V)
     - 1.83, 1.59
     - 2.47, 2.40
   * - Bit-failure probability at 5 us
     - 1.2e-57, 1.2e-61
     -
   * - Model median, and median of 128 cells of another draw read after holds (us)
     -
     - 2882 and 2845 (sample 1), 2893 and 2528 (sample 2)

The fitted median is the median at the mean threshold of the eight drawn amplifiers, whose
mean offset is within a few millivolts of none, so it lies within about 2% of the median of
an amplifier with no offset. The model's median is the same figure, because an offset
about that mean widens the spread of ln t without moving its centre. Every fitted cell's
weaker state is the 1 held against WBL at ground, apart from the censored cell at tt, which
held both states for the whole 8 ms hold. No stored 0 of the fitted cells crossed its level
before the transistor median at tt. The amplifier offset adds little, because a 10 mV shift
of the fail level moves ln t by only 0.016 to 0.025.

The check cells of sample 2 at tt had a median 12.6% below the fitted cells'. At ff_hot and
1.4 V, 11.7 and 15.6% of 128 cells of another draw read wrong after a hold at the model's 5%
quantile, while the fitted cells themselves gave 6.3 and 7.0% (crossing table,
``doc/crossings.rst``, and ``doc/notes/model_check_draw.rst``). The model holds the spread
of the cells of the macro it was fitted to, but not what another draw of the shared blocks
adds, and for another draw its tail is optimistic by a factor of 2 to 3 at the 5% point.
What that does to the figure at 5 us, which lies more than 50 decades inside the limit, was
not measured.

Controller
----------

``coop_ctrl`` is synthesised and routed by the stock OpenROAD flow (``flow/run.sh``) on
sky130_fd_sc_hd: about 884 cells on 8842 um2 at 41% utilisation, timed after routing at the
slow (ss_n40C_1v40) and fast (ff_n40C_1v95) library corners with a 5% derate, with both a
9 ns and an 11 ns high half. ``doc/notes/controller_timing.rst`` tells how it closed. The
flow's violation count adds the max slew, capacitance and fanout violators at both library
corners to the router's DRC and antenna counts.

The cocotb bench (``benches/logic``) judges what this datasheet describes rather than a
copy of the walker. Every host access must drive exactly its own select and word, every
other select must be a refresh read or the write back of a row in flight with that row's
word, ``busy`` must be high exactly while a refresh row is in flight, every read must
return its word and the array must hold every word at the end. Each row's age is held to
the bound of the rules for the host, carried across every reset and pause of refresh. Its
legal traffic runs at intervals of 32, 64, 100 and 250 cycles, first with no burst and then
with bursts that reach the rules' longest, and it resets between two such bursts.

.. list-table::
   :header-rows: 1

   * - Traffic
     - Oldest row (cycles)
     - Bound of the rules (cycles)
   * - Interval 64, no burst
     - 66
     - 71
   * - Interval 250, no burst
     - 255
     - 269
   * - Interval 250, bursts up to 6661 cycles
     - 6893
     - 6980
   * - Interval 32, bursts up to 6879 cycles
     - 6908
     - 6980
   * - Interval 64, two bursts of 6773 cycles with a reset between them
     - 6884
     - 6980

The reset test (``benches/logic/reset_tb.sv``) judges each of the six outputs by name,
twice a cycle, through 16 resets asserted at eight points of the cycle and the cycles
after them: under reset every select low (but a pulse that was open when reset fell, which
must run on unchanged), ``busy`` and ``read_data`` low and WBL at all ones after its first
edge, and after reset single selects, the host's own rows, WBL at all ones with no write,
every read word right and every word kept. It runs on the RTL and on the routed netlist,
which the logic bench takes from its own route of the controller, written from the detailed
route's database (``5_2_route.odb``). That netlist is identical to the flow's ``6_final.v``,
because the later steps add only physical-only cells. It found no unknown bit and no wrong
value on either. The 16 ``wbl_data`` bits that are unknown from power-up to the first rising
edge are printed and not counted, because the reset rule asks for that edge, and every other
output is judged at that time. Run: ``signoff sim signoff/coop.toml logic --corner tt`` on
commit 32f4268.

Bitcell
-------

The write port is a transmission gate of nfet_01v8 and pfet_01v8, both 0.42/0.5 um, and the
storage and read device is an nfet_01v8 of 0.42/0.15 um. The storage-node diffusions of the
two write devices are drawn long (0.80 um2 of n+ and 1.20 um2 of p+). Their junctions add
capacitance at zero bias in the state that needs it, so a gate that closes and an RWL that
steps move the node less, and the node holds more charge against the same leakage.

.. list-table::
   :header-rows: 1

   * - Figure (schematic bitcell)
     - tt, 1.8 V
     - ff_hot, 1.8 V
     - ff_hot, 1.4 V
   * - Node capacitance in hold, node near ground (fF)
     - 2.67
     - 2.45
     - 2.53
   * - Node capacitance in a read, RWL at ground (fF)
     - 2.89
     - 2.70
     - 2.74
   * - Leakage into a stored 0, WBL at vdd (pA)
     - 2.10
     - 3.54
     - 2.98

Run: ``signoff sim signoff/coop.toml bitcell_char --corner tt,ff_hot,ss_cold --at
vdd=1.4,1.8``. On the drawn column the node adds 0.81 fF of wiring, of which 0.37 fF goes to
vss and 0.18 fF to vdd (``signoff extract signoff/column.toml column``).

The write wordline driver opens fast and closes slowly: WWL falls through a 0.42/4 NMOS
and WWLB rises through a 0.42/1 PMOS, so most of the conducting device's channel charge
drains back into the driven WBL. The two closing edges are not matched over the corners.
At the far cell of a row they cross mid-supply 0.3 ns (tt) and 0.7 ns (ff_hot) apart with
WWLB first, and at ss_cold WWLB trails by 3.5 ns, where the weak PMOS loses most drive.
What the match was for holds: after the closing the near and far nodes stay between -0.07
and 1.85 V on the drawn driver's own bench, and over the whole-macro pattern the storage
nodes stay inside the range of the kit's 1.8 V models at every corner (rows node_low and
node_high).

Drawn column
------------

The column is 5.2 um wide and 128.8 um tall (669.6 um2), with the bitcells on a 3.6 um pitch
and the periphery below them. Wordlines and buses cross it from edge to edge so that sixteen
columns abut. vss shields run between RBL and WBL and along both edges. The StrongARM input
pair is split ABBA with dummies at the ends, its two halves are drawn as mirror images, and
the sampled-reference MIM capacitor (3.15 x 3.15 um) sits over the pair.

.. image:: column_layout.png
   :width: 100%

The picture shows the column cut into six strips, array at the top left
(``make layout picture``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic estimate
     - Drawn, extracted
   * - RBL capacitance, devices and wiring, tt (fF)
     - 17.6
     - 32.6
   * - RBL wiring alone (fF)
     - 8.8
     - 22.6
   * - WBL wiring (fF)
     - 9.0
     - 18.1 (19.1 between neighbours)
   * - RBL to its own WBL (fF)
     - 0.09
     - 0.010
   * - RBL to the next column's WBL (fF)
     - 0.09
     - 0.046
   * - RBL to each neighbour's RBL (fF)
     - none
     - 0.039
   * - Sampled-reference node over RBL, tt, ss_cold, ff_hot
     - 1.05
     - 1.01, 1.13, 0.92
   * - Replica bitline over RBL, tt, ss_cold, ff_hot
     - 2
     - 1.99, 2.08, 2.03

The capacitances come from charge injection on the extracted netlist (``signoff sim
signoff/coop.toml bitline_char --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``), the wiring and
couplings from the column's own extraction and from one extraction of three abutted columns
(``make abutted``). A lone column's extraction sees nothing beyond its edge, but the
whole-macro benches simulate the extracted core, where every column has its neighbours.
The rows replica_ratio and column_mean_offset hold the drawn replica's ratio and the drawn
amplifier's mean offset at every corner.

Drawn core
----------

Every block of the core is drawn in Magic from the kit's device generators, each by a short
script of its own under ``layout/``, and each is signed off alone by a configuration of its
own (DRC in KLayout and Magic, LVS, extraction and one or more rows on that block).
``layout/core.tcl`` then places the sixteen columns with their monitors on top, the write
drivers on the left, the read drivers on the right, the sense timer and its replica right of
the read drivers and the vref decap left of the column periphery, and joins them with
straps on fixed tracks (``doc/notes/core_layout.rst``). The whole-macro benches simulate the
extracted core, so the checkerboard at every corner runs on it.

.. image:: core_layout.png
   :width: 100%

The core is 25,608 um2, of which the bitcells take 4,792 um2 (``make picture`` redraws the
picture). Its own configuration (``signoff/core.toml``) passes DRC, LVS (2,874 devices) and
extraction, and reads the checkerboard back with no error at tt.

.. list-table:: Drawn leaves and their own rows (CI run; the replica row from ``signoff sim`` at the five corners, the timer's row from ``signoff run signoff/sense_timer.toml`` at commit b97bc08)
   :header-rows: 1

   * - Block
     - Size (um)
     - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - wwl_driver
     - 8.97 x 3.6
     - nodes after the closing (V)
     - -0.07 to 1.84
     - -0.06 to 1.42
     - -0.07 to 1.85
     - -0.3 to 1.95
   * - monitor_wwl_driver
     - 26.7 x 7.0
     - monitor nodes after the closing (V)
     - -0.06 to 1.91
     - -0.06 to 1.42
     - -0.04 to 1.92
     - -0.3 to 1.95
   * - rwl_driver
     - 22.93 x 3.6
     - RWL with sixteen 1s reading (mV)
     - 66.3
     - 32.9
     - 79.5
     - at most 100
   * - sense_timer with replica
     - 12.64 x 70.95, 20.4 x 129.95
     - release after SAE (ns)
     - 1.11
     - 2.87
     - 0.96
     - at least 0.8
   * - monitor
     - 5.2 x 11.8
     - rho
     - 10.85
     - 12.05
     - 11.30
     - at least 6
   * - vref_decap
     - 24.06 x 24.35
     - capacitance (pF)
     - 1.048
     - 1.172
     - 0.930
     - at least 0.9

The write drivers' closing skew is printed beside their rows and not met: 310 ps (tt),
3.5 ns (ss_cold) and 0.7 ns (ff_hot) against 100 ps, and 0.8 to 3.3 ns for the monitor
rows' driver (``signoff/pending``, wwl_close_skew). The read driver's pull-down is 36.8 um,
six times the first estimate, because sixteen 1s lifted RWL to 0.26 to 0.33 V through
6 um. Its larger read energy raises the retention power by about 5 uW.

Wiring capacitance of the extracted core by net class, counting every capacitor on a net
(``layout/core_caps.py``):

.. list-table::
   :header-rows: 1

   * - Nets
     - Count
     - Mean (fF)
     - Largest (fF)
   * - bitcell storage nodes
     - 256
     - 0.81
     - 0.82
   * - monitor nodes
     - 32
     - 1.75
     - 1.83
   * - write wordlines (WWL, WWLB)
     - 36
     - 26.3
     - 50.4
   * - read wordlines
     - 18
     - 26.6
     - 31.4
   * - write bitlines
     - 16
     - 23.5
     - 23.5
   * - read bitlines
     - 16
     - 25.3
     - 25.4
   * - replica bitline
     - 1
     - 51.2
     - 51.2
   * - pre and sae
     - 2
     - 138.9
     - 145.0
   * - vref
     - 1
     - 113.3
     - 113.3

Read and write
--------------

A read releases the precharge about 1 ns after ``read_go`` rises and pulls the row's RWL
low. The replica, whose read cell is held at 1, fires SAE when its bitline crosses about
vdd/2. Two slow stages after SAE (1.1 ns at tt) a one-shot release returns the array's RWL
to vdd and restores the precharge and the reference switches, so the unselected 1s stop
feeding the bitline once the latches have captured. The release is cleared only when ``read_go`` falls,
and the replica stays on ``read_go``, so SAE fires once a read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic column
     - Drawn column
     - Limit
   * - Read access, RWL at 50% to the latched output at 50%, ss_cold (ns)
     - 1.48
     - 2.32
     - at most 10
   * - Read access at tt and ff_hot (ns)
     - 0.58, 0.47
     - 0.95, 0.78
     -
   * - Drop of a fresh 1 on the RWL edge, ss_cold (V)
     - 0.11
     - 0.11
     -
   * - Write time, first wordline edge at 50% to 90% of the swing, ss_cold (ns)
     - 0.67 (from WWL)
     - 1.43
     - at most 5
   * - Write time at tt and ff_hot (ns)
     - 0.24, 0.20 (from WWL)
     - 0.57, 0.48
     -
   * - Write time of the drawn column alone, tt, ss_cold, ff_hot (ns)
     -
     - 0.32, 0.85, 0.26
     - at most 5

Drawn figures: ``signoff sim signoff/coop.toml read_access write_time --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot`` and ``signoff run signoff/column.toml``. The schematic
figures are from the same benches on commit ee70b7d, with the estimated wire loads. Read
access integrates with gear (``doc/notes/integration_method.rst``). The write time now
starts at whichever wordline crosses mid-supply first, because a slow WWL lets the PMOS move
the node before WWL reaches 50%.

Retention
---------

The retention bench first finds the decision level of every cell of the column. It reads
all 16 rows three times and takes each level from the margin of the reads, RBL less the
sampled reference as SAE rises, where the line through a cell's reads on either side of
its flip meets the column's threshold (``doc/notes/level_search.rst``). Each level is the
node just before the cell's own read. The bench then writes 0s into every row through the
write port and holds for 4 ms with every WBL at vdd (the 0s decay), writes 1s and holds
with every WBL at ground (the 1s decay), and times each cell to its own level. The other
fifteen columns load the row and read buses.

Each level is found with the other fifteen cells of the read row loading RWL as
capacitance, as they do holding 0. Cells that hold 1 lift RWL and raise a 1's level, so a
cell in a word of 1s holds for less than these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst cell (us)
     - Median of the columns' medians (us)
     - Decision levels (V)
     - Written levels (V)
   * - tt, 1.8 V, nominal
     - 2638
     - 2664
     - 1.049 to 1.053
     - 0.008 and 1.776
   * - ff_hot, 1.4 V, 40 samples
     - 202.9 (sample 5, cell 13)
     - 555
     - 0.73 to 1.11
     - -0.020 to -0.008 and 1.391 or more
   * - ff_hot, 1.8 V, 40 samples
     - 342.1 (sample 5, cell 13)
     - 867
     - 0.80 to 1.18
     - -0.012 to 0.005 and 1.769 or more

Run: the CI run of commit acb4acf (``signoff run signoff/coop.toml``). The written levels are
the highest 0 and the lowest 1 that the write port left. The search integrates with gear,
because the trapezoidal rule put the levels up to 27 mV high. The CI run of commit 7385ebc,
with that rule and a six-step halving search, gave 154.7, 266.7 and 2834 us. The two runs
also draw different mismatch samples, because the row selects of the bench no longer pass
kit buffers, so the figures are not a before and after of one set of cells. Sample 1's
levels changed throughout when the buffers went, since the kit draws mismatch device by
device in netlist order. The first cut, which timed every cell to cell 0's level on a
0.88 fF node, gave 53.5 us, 77 us and 562 us.

A 0 held against WBL at vdd never reached its level within 4 ms. A 1 held against WBL at
ground leaks mainly through the write NMOS's channel (the PMOS turns off once the node has
dropped a little), so it sets every figure, and sf at 70 C is the worst process. Note that
these runs keep ngspice's default gmin of 1 pS across every junction, which is a fifth to a
half of that channel current at 70 C and outweighs it at 27 C, so the figures are
pessimistic for the 1 and hold a 0 near mid-supply (``doc/notes/monitor_gmin.rst``). With 40 samples at sf, 70 C and 1.4 V the worst cell held 139.6 us and the
median of 640 cells 399 us (``signoff sim benches/crossings.toml retention --corner
sf_70c_1v4 --at vdd=1.4``, a run made before the amplifier was redrawn and with the
trapezoidal rule, against 232.9 us at ff_hot in the same state of the design). The
crossings are in ``doc/crossings.rst``.

Sense amplifier
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Offset sigma, 40 samples, tt (mV)
     - 8.60
     - CI run of commit acb4acf (``signoff sim signoff/coop.toml sense_offset``), schematic
       amplifiers with the drawn RBL's wiring on each input
   * - Mean offset of the drawn amplifier, five corners (mV)
     - -3.0 to +4.7
     - ``signoff sim signoff/coop.toml column_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``
   * - Sampled reference against the vref bus at SAE (mV)
     - -0.5 to +10.0
     - same run, ``reference_error_mv``
   * - Resolution of 50 mV, SAE to output, ss_cold, rising and falling (ns)
     - 0.68, 0.77
     - ``signoff sim signoff/coop.toml sense_amp_speed --corner ss_cold``

The offset bench keeps the schematic amplifier, whose reference node lacks the drawn wiring,
so its own mean (-35 to -24 mV over the samples at tt) is not the drawn column's. The sigma
is set by the input pair and the latch and is taken from it.

**Noise, an estimate.** ngspice's transient is noiseless, so noise is estimated from a
``.noise`` run of the StrongARM's input pair and tail at the start of the integration
phase, integrated over the time to a 0.4 V split (``benches/sense_noise.sp``), and from
kT/C of the sampled reference, the RBL and the storage node. Added to the offset sigma by
root sum of squares, noise moves it by about 0.15 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifier (mV)
     - Reference kT/C (mV)
     - RBL kT/C (mV)
     - Node kT/C (mV)
     - Offset sigma (mV)
     - Total, estimate (mV)
   * - tt
     - 0.71
     - 0.36
     - 0.36
     - 1.25
     - 8.60
     - 8.73
   * - ss_cold
     - 0.55
     - 0.33
     - 0.35
     - 1.13
     - 6.19
     - 6.33
   * - ff_hot
     - 0.81
     - 0.40
     - 0.39
     - 1.37
     - 8.65
     - 8.81

The node's kT/C is counted one to one at the input, which overstates it. The sigmas at
ss_cold and ff_hot are from ``signoff sim signoff/coop.toml sense_offset --corner
ss_cold,ff_hot`` before the reference capacitor was resized.

Power
-----

Retention power is drawn from vdd with refresh every 250 cycles (5 us) and no port traffic,
averaged over one whole refresh period on the extracted core with the controller
cosimulated. It depends on the data held. A read of a 1 pulls RBL below vdd - Vt, and every
unselected cell of that column that holds 1 then conducts from its RWL at vdd into RBL and
on through the selected cell, until the release returns RWL to vdd two slow stages after
SAE. A word of 1s therefore costs the most, and the row retention_power is judged with
every cell holding 1. At tt (``signoff sim signoff/coop.toml retention_power --corner tt``
with ``--at held_data=1``, ``2`` and ``0``, commit b97bc08):

.. list-table::
   :header-rows: 1

   * - Data held
     - Power (uW)
     - Read cycle (pJ)
     - SAE to release (pJ)
     - Capture cycle (pJ)
     - Write-back cycle (pJ)
   * - All ones
     - 45.2
     - 14.88
     - 6.74
     - 0.33
     - 0.01
   * - Checkerboard
     - 42.4
     - 10.98
     - 4.19
     - 1.07
     - 0.76
   * - All zeros
     - 32.9
     - 7.67
     - 2.42
     - 1.78
     - 1.52

The limit is 50 uW at tt, so the worst data leaves 4.8 uW. With all zeros no column feeds
its bitline, and the 2.42 pJ from SAE to the release is the sixteen latches regenerating
and the SAE wire. A 0 costs its write back instead, since its WBL is driven to ground and
back to vdd, which shows in the two cycles after the read.

With all ones at the other corners (the same command, commit b97bc08):

.. list-table::
   :header-rows: 1

   * - Corner
     - Power (uW)
     - Read cycle (pJ)
     - Release after SAE (ns)
     - Idle cycle (pJ)
   * - tt
     - 45.2
     - 14.88
     - 1.11
     - 0.003
   * - ss_cold
     - 26.5
     - 8.23
     - 2.85
     - 0.0001
   * - ff_hot
     - 53.9
     - 14.07
     - 0.97
     - 0.170
   * - sf_cold
     - 35.3
     - 11.53
     - 2.75
     - 0.0001
   * - fs_hot
     - 25.4
     - 7.28
     - 1.92
     - 0.037

The specification holds the power at tt only. At ff_hot, 1.8 V and 70 C the leakage of idle
cycles alone comes to 8.5 uW, and the macro draws 53.9 uW holding all ones. Every read
counts exactly one SAE pulse at each of these corners (rows one_sae_per_read and
one_sae_per_read_power).

Retention tracking mode
-----------------------

In standby the radio holds a frame, so the macro's power is refresh energy, and a fixed
interval has to cover the worst crossing. The tracking mode refreshes only when it has to.
Each column carries a monitor on its own WBL and RBL: M1 on row 16 is kept at 1 and M0 on
row 17 at 0. Each monitor node decays several times faster than a bitcell of the same state
in the same column, under the same supply, temperature and write traffic, and the
column's own amplifier reads it against the same sampled reference. The controller reads
the monitors every check period and refreshes the whole array once a monitor reads wrong.

Operation
~~~~~~~~~

Tie ``refresh_track`` high with ``refresh_enable`` to use the mode. ``refresh_interval``
then sets the check period P in cycles (values under 32 act as 32), and the walker stops.

- **Checks.** A 1 decays only while its WBL is low, so a check falls due within P of any
  cycle that drove a WBL low (a host write or a write back with a 0 in its word) and reads
  rows 16 and 17. With no WBL low since the last check, the next falls due 16 P after it
  and reads row 17 alone. Check reads use the read port and yield to host reads as a
  refresh read does. The word is captured at the next rising edge, and row 16 must read all
  ones and row 17 all zeros.
- **Trip.** Any wrong bit trips. Both monitor rows are rewritten first (row 16 with ones,
  row 17 with zeros, on the write port, yielding to host writes), so a monitor is never
  younger than a row. Then rows 0 to 15 are refreshed back to back through the walker's
  read, capture and write back, yielding to the host on either port, and checks resume.
  With an idle host a trip takes S = 21 cycles from the first check read that can see it
  to the last write back, and the first check after the sweep comes P + 1 cycles after its
  last read.
- **Forced trips.** A trip also runs at reset release and whenever tracking is switched on
  (``refresh_track`` or ``refresh_enable`` rising with the other high), so the monitors
  start fresh.
- ``busy`` is high while a check read, a monitor rewrite or a sweep row is in flight.
- The host cannot address rows 16 and 17.

Rule for the host
~~~~~~~~~~~~~~~~~

In the mode a row's age is bounded by its column's monitor rather than by the walker. With
T_m the monitor's time from its rewrite to its level and B the longest run of cycles in
which the host keeps a port busy, no row waits longer than

   T_m + P_eff + B + S + 3 cycles,

where P_eff is P for a 1 (which decays under traffic) and 16 P for a 0 (which decays in
standby), and the 3 cycles cover the check period restarting one cycle after a sweep's last
read. The host keeps B by using a port in at most B of any B + 21 consecutive cycles. A
cell keeps its data while 1.5 (T_m + P_eff + B + S) stays below its own retention, in the
same state, so that the monitor's and the cell's spread over mismatch, and the slower
corners inside the range, leave margin.

The mode is specified at the figures below, which hold over the whole supply and
temperature range:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Check period P (``refresh_interval``)
     - 250 cycles (5 us at 50 MHz)
   * - Standby check, fixed in the controller
     - every 16 P, 4000 cycles (80 us)
   * - Longest host burst B
     - 500 cycles (10 us) in any 521
   * - Sweep S, with the 3 cycles of slack
     - 24 cycles

``track_ratio`` is each column's weakest cell over 1.5 (T_m + P_eff + B + S) of the same
state and sample, the smaller of the two states, from the retention bench, which carries
the column's monitor and times it to its own decision level in the same deck:

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - track_ratio, worst
     - State and sample
     - M1 trip, that sample (us)
     - Weakest 1, that sample (us)
     - Run
   * - ff_hot, 1.4 V
     - 2
     - 1.44
     - 1, sample 2
     - 89.5
     - 227.3
     - A
   * - ff_hot, 1.8 V
     - 2
     - 1.79
     - 1, sample 1
     -
     -
     - A
   * - sf, 70 C, 1.4 V
     - 20
     - 1.37
     - 1, sample 2
     - 58.1
     - 150.9
     - B
   * - sf, 70 C, 1.8 V
     - 20
     - 1.69
     - 1, sample 1
     - 87.3
     - 260.7
     - B
   * - fs, 70 C, 1.8 V
     - 20
     - 2.45
     - 1, sample 2
     - 247.8
     - 966.5
     - B

The 0 state gave 3.78 to 6.48 over the 64 samples of runs A and B. No stored 0 of the array reached its level
within the 4 ms hold, so its figure rests on the end of the hold, a lower bound. The CI
run holds ``track_ratio`` at ff_hot with 40 samples at each supply.

Run A: ``signoff sim signoff/coop.toml retention --corner ff_hot --samples 2`` on the tree
of commit 7f639f9 with S at 40 cycles, 16 more than now. Run B: ``signoff sim
benches/crossings.toml retention --corner CORNER --at vdd=SUPPLY --samples 20`` on commit
7f639f9, one command for each crossing (65 CPU minutes for the 60 runs).

Note that the retention bench keeps ngspice's default gmin of 1 pS across every junction
(see Retention), as the locked rows' figures do. The monitor bench below cuts it.

The model gives the mode's bit-failure probability at ff_hot and 1.4 V from the 128 cells
and eight monitors of each model deck, fitted in one simulation (``doc/model.rst``): for
the 1 state it is 1.8e-7 in sample 1 and 7.9e-10 in sample 2, against 1e-6, with the monitors' trips log-normal around a median
of 82.4 us in sample 1 (sigma 0.155 in ln). The 0 state gives no figure, because none of the 128 cells
crossed its level within the 4 ms hold, so row ``track_bfp`` is not met and stands in
``signoff/pending``. Run: ``signoff sim signoff/coop.toml model --corner ff_hot --samples
2`` on commit 4aa3d22,
where the locked bit-failure figure is 9.4e-52 and 2.2e-55.

Monitor
~~~~~~~

Each write gate of the monitor is built from separate copies of the bitcell's own
0.42/0.5 um devices, so every device sits in the bitcell's model bin and follows it over
process, and the read device is the bitcell's. M1 has 14 NMOS and 6 PMOS copies, because a
1 held against WBL at ground leaks through the NMOS channel. M0 has 12 PMOS copies and one
NMOS, because a 0 held against WBL at vdd is raised by the PMOS and pulled down by its n+
junction. The copies share their diffusions in rows of four or two fingers, and the drawn monitor is
5.2 by 11.8 um, one a column above its array (``cells/monitor.spice``,
``doc/notes/monitor_write_gates.rst``, ``doc/notes/monitor_layout.rst``).

rho, the bitcell's time from a fresh write to 0.9 V over the monitor's in the same state,
from the monitor bench (``benches/monitor_char.sp``, lone cells with ngspice's gmin cut to
1e-18 S), on the schematic monitor with its estimated wire, before it was drawn (the drawn
monitor's figures follow the table):

.. list-table::
   :header-rows: 1

   * - Corner
     - rho of the 1
     - rho of the 0
   * - tt
     - 7.63
     - 14.5
   * - ss_cold
     - 7.93
     - 26.2
   * - ff_hot
     - 7.74
     - 10.3
   * - sf_cold
     - 7.31
     - at least 71
   * - fs_hot
     - 9.11
     - 8.77
   * - sf, 70 C, 1.4 V
     - 7.74
     - 11.0
   * - sf, 70 C, 1.8 V
     - 7.89
     - 11.1
   * - fs, 70 C, 1.8 V
     - 9.00
     - 8.93
   * - all twelve corners and crossings
     - 7.31 to 9.11
     - 7.28 to at least 71

On the drawn monitor rho is 10.23 to 12.03 over the five corners and the WBL load 1.42 to 1.45
times (CI run). The drawn node couples 0.66 fF to WBL, which shortens M1's hold after
a WBL-low cycle and lifts it by up to 0.2 V when WBL returns to vdd (``signoff/pending``,
monitor_wbl_coupling). The paragraph below is the schematic monitor's.

The monitors raise WBL's load 1.46 times and RBL's by 8%, and the replica (four more idle
cells and 52.2 fF in place of 48 fF) and the sampled reference (a 3.35 um MIM in place of
3.15 um) follow the longer RBL. Write time at ss_cold is 1.49 ns (1.43 ns without the monitors) against the 2 ns aim, and read access 2.41 ns (2.32 ns).
The monitor nodes stay between -0.16 and 1.90 V in the monitor bench at every corner, and between -0.22 and 1.91 V over the tracking bench at tt. Runs: ``signoff sim
signoff/coop.toml monitor_char`` at the five corners and ``signoff sim
benches/crossings.toml monitor_char`` at the crossings, commit 48cd289's monitor.

Each monitor row has its own driver, ``monitor_wwl_driver``, which is wwl_driver with every
width sixteen times. A single wwl_driver for the row closed over more than 30 ns under the
sixteen monitors, and the next cycle's WBL overwrote them
(``doc/notes/monitor_row_driver.rst``).

Whole-macro tracking bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

``measure.tracking`` runs the whole macro at tt with the controller cosimulated, tracking
on and P = 32. After the trip at reset release the host writes the checkerboard, and a
switch of the bench (not of the macro) pulls every M1 node to ground and every M0 node to
vdd through 10 kOhm for 20 ns, past their levels. The next check trips, the monitors are
rewritten, the 16 rows are refreshed, the host reads the checkerboard back intact, and the
check on the fresh monitors that follows does not trip. The run ends with 0 failures (row ``tracking``), in 10.7 CPU minutes.

Standby power at tt, 27 C, 1.8 V with no traffic is the sum of the idle power, one read of
row 17 with its capture cycle every 16 P, and one sweep every M0 trip, each measured in
that run, with the M0 trip time from the monitor bench's deck run at the same corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Idle power
     - 0.153 uW
   * - Read of row 17 and its capture cycle
     - 6.48 pJ
   * - Trip: check, rewrites and sweep
     - 197 pJ
   * - M0 trip time, lone monitor
     - 170 ms
   * - Standby power at P = 250 cycles (row ``track_power``, at most 0.5 uW)
     - 0.235 uW
   * - Walker at the static interval safe at the worst crossing, 139.6 us
     - 1.40 uW
   * - Ratio (row ``track_power_ratio``, at least 4)
     - 5.95

Note that the figure is assembled from those energies rather than simulated over a whole
standby period of 16 P (80 us of the whole macro, about six CPU hours), and that the M0 trip
at tt comes from a deck without gmin while the sweep's weight in the sum is small.

.. image:: figures/track_power.png
   :alt: Standby power of the tracking mode against check period

Run: ``signoff sim signoff/coop.toml tracking --corner tt`` on commit 35e4c6b.
