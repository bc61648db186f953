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
bench. All of them are 0 (``signoff sim signoff/coop.toml flow --corner tt``).

The flow bench and the logic bench's reset test share one route for each state of the RTL,
this folder, the flow, the kit and the tools. ``flow/run.sh`` keeps it under
``build/routes``, named by a hash of those inputs, and a lock makes a second bench wait
for a route that the first has started. A route takes about 4 CPU minutes, the timing of
both corners from a kept route about 5 s.
