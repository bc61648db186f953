Sense latch mismatch seen at the input
======================================

The first sense amplifier fed its NAND SR latch straight from the StrongARM's output
nodes. In the offset bench at tt the latch's own mismatch, loading the two outputs
unequally and differently for each previous state, appeared as 23 mV of input-referred
offset spread.

The output nodes now drive a pair of small inverters, and the SR latch hangs on those.
The spread that the latch adds fell to 0.4 mV. The amplifier's offset sigma over 40
samples at tt is 8.2 mV against the 15 mV limit (``signoff run`` in the CI run of commit
ef93793).
