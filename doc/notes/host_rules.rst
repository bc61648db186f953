Rules for the host and the logic bench's age bound
==================================================

The logic bench used to bound a row's age by the interval plus the longest stall it saw,
and reset restarted every row's age. It now takes its bound from the rules for the host
in the datasheet and carries each row's age across every reset and every pause of
refresh. Three failures came up while the rules and the bench were being written.

A write during a pause of refresh
---------------------------------

The cost of a pause (its length plus one interval) was added to the rows' bounds when
refresh came back on. A host write during the pause closed a row's window first, and was
judged against the bound without the pause, so ``refresh_off_and_on`` failed four rows
(146 cycles against 71). A row judged while the walker is stopped now has the stop so far
in its bound.

A pair counted a cycle early
----------------------------

The host's model counted an idle read cycle followed by an idle write cycle as a pair for
a request that fell due at the end of that read cycle. The walker can read for a request
only in the cycle after it falls due, so the host believed the round after a reset was
complete one request early and started its next burst, and row 15 went 13082 cycles
without a refresh. A pair now starts after its request, which is how the datasheet states
it.

A burst straight after a reset
------------------------------

A reset clears the walker's backlog, so the rule "start a burst only when every request
has had its pair" let a burst start right after the release, before the walker had
refreshed the rows after its pointer. Row 15 then waited through both bursts (9885 and
13656 cycles against 6980). The rules now hold bursts back until the 17th request since
the reset, or since ``refresh_enable`` rose, has fallen due, and the datasheet states
what a reset costs. At an interval of 32 every cycle pair has a request in it, so a burst
may start with one request that fell due in the last cycle still unserved, which the
bound already allows for.
