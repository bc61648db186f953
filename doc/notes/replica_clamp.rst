Replica bitline clamped by idle 1s
==================================

The first replica column held all of its cells at 1, as the array's cells would be. In the
read-path scratch run at tt the replica bitline stopped at 1.05 V and SAE never fired.

An idle cell keeps RWL at vdd. When it holds 1, its read device has its gate near vdd and,
once RBL falls below about vdd - Vt, that RBL end becomes the source, so the cell feeds
current from RWL into the bitline. Fifteen such cells clamp the line a little below
vdd - Vt, which at tt is above the detector's trip point near vdd/2.

The replica's idle cells now hold 0 through a write gate that is always open (their WWL at
vdd, WWLB and WBL at ground), and only the one read cell is rewritten to 1. In the array the
same clamp sets the lowest level that a 1 can pull RBL to. The sense reference at
vdd - 0.30 V stays above that level at every corner, and ``benches/read_access.sp`` holds
1 in every unselected row of the read column so that it reads against the clamp.
