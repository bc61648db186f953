Storage node kicked past the rails
==================================

On the first cut a written 1 reached 2.54 V and a written 0 -0.42 V at tt, well outside
the range where the kit's 1.8 V models hold (|VDS| and |VGS| up to 1.95 V, VBS down to
+0.3 V of forward bias, SkyWater PDK device details). Two things added up. At a rail only
one device of the write gate conducts, so its channel charge and its overlap kick went into
a 0.88 fF node when the gate closed, and WWLB led WWL by one inverter, so nothing
cancelled. A row that was read and written in the same cycle also took the RWL step on its
way back to vdd after the gate had closed.

We first gave the WWL driver slow, matched closing edges (WWL falls through a 0.42/4 NMOS,
WWLB rises through a 0.42/1 PMOS, both about 1.4 ns at tt) and kept the opening edges fast.
In a scratch bench of one cell with its drivers that brought a written 1 to 1.92 V and a
written 0 to -0.18 V at tt and ff_hot, but a read of that 0 pulled it on to -0.33 V through
the read device's overlap, still outside the range.

The fix that stands adds node capacitance where each state needs it. The storage-node
diffusions of the two write devices are drawn long (about 0.8 um2 of n+ and 1.2 um2 of p+),
and their junctions are at zero bias in the state they serve (the n+ one for a 0, the p+
one for a 1). With the matched edges, the same scratch bench gave 1.87 V and -0.16 V over
tt, ss_cold, ff_hot, sf_cold and fs_hot, read included. The read release also returns RWL
before the write gate of a same-row write closes, so the RWL step lands on a driven node.
The pattern bench now prints the highest and lowest storage-node level of its run at every
corner, and the rows node_high and node_low of the macro's configuration hold them.
