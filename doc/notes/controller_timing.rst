Controller timing at the slow library corner
============================================

The first runs of the controller through the stock OpenROAD flow missed setup at the slow
library corner (ss_n40C_1v40) in two places.

What went wrong
---------------

The refresh phase adds 16 to a 17-bit count, compares the sum with the interval, subtracts
and updates the owed count, all in one cycle. Synthesis mapped the adders to the kit's full
and half adder cells, and that path took about 21 ns in a 20 ns cycle.

The controller also launches its own requests from falling-edge registers. With the host's
duty cycle at 55% the low half is 9 ns, and paths from those registers into the rising-edge
logic (``restore_request`` into the owed count, ``restore_row`` through the write select of
the read address into ``bypass``) missed by 0.5 to 1.2 ns. The four-input mux cells, at
2.7 ns each at this corner, sat on the bypass path.

What we changed
---------------

- The flow leaves the adders to the generic mapping (``ADDER_MAP_FILE`` empty) and does not
  use the mux4 cells.
- Synthesis maps to the slow library, where setup binds.
- The routed design is timed with both waveforms, a 9 ns high half and an 11 ns high half,
  so both the shortest high half and the shortest low half are covered.

The refresh-phase path still takes 18 to 19 ns at the slow corner. The refresh settings
are static pins and get two cycles, which the SDC states. Using the subtraction's borrow as
the compare would shorten the path, but the RTL was left as it is, because the flow closes
with margin.

Result
------

``flow/run.sh route`` (bench ``flow``) ends with 0.338 ns of worst slack at the slow corner
(hold, ``sense_data`` into the held word) and 0.191 ns at the fast corner (hold). The
violation count now adds the max slew, capacitance and fanout violators of both corners to
the router's DRC and antenna counts, and a log without one of those counts stops the
bench. All of them are 0 (``signoff sim signoff/coop.toml flow --corner tt`` on commit
32f4268).

Each bench routes the controller in its own run folder and keeps nothing after the run.
The flow bench (``flow/run.sh route``) runs the stock flow to the final step's report, which
writes ``6_final.odb`` and ``6_final.spef``, and times both corners from them. The GDS merge
of the finish target and the stages' metric reports feed no figure, so they are left out
(``SKIP_REPORT_METRICS``). The logic bench's reset test runs ``flow/run.sh netlist``, which
stops after the detailed route and writes the netlist from its database (``5_2_route.odb``)
with the physical-only cells left out, as the final step does. Fill cells and the final step
add no logic cell, and in the runs below that netlist is identical to the flow bench's
``6_final.v``.

Cost of a route
---------------

Most of a route's CPU time goes to the router. Pin access runs once in the global route
and again in the detailed route, at about 50 to 60 s each, and the detailed route's four
passes take about 70 to 80 s. The figures below are user plus system time of the whole
``signoff sim`` command, on a machine shared with other runs, where the same step's CPU time
varied by up to 35% between runs.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time (min)
     - Of which global and detailed route (min)
   * - Flow bench, to the final report and timing at both corners
     - 4.30
     - 3.30
   * - Logic bench, cocotb bench, detailed route and both reset tests
     - 4.95
     - 3.64
   * - Logic bench on a copy with the walker fault (failures 137)
     - 5.11
     - 3.35

The rest of the logic bench (the cocotb bench, the netlist's writing and both reset tests)
takes about 55 s. Runs: ``signoff sim signoff/coop.toml flow --corner tt`` and
``signoff sim signoff/coop.toml logic --corner tt`` on commit 32f4268, the second also in a
copy with ``tests/faults/walker_pointer_on_request.patch`` applied.
