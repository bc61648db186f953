Mean offset of the first drawn amplifier
========================================

The first drawing of the column routed the StrongARM's two inputs differently. Its
extraction gave 2.25 fF from the sampled reference to the input pair's drain node x2 against
0.25 fF from RBL to x1, 0.82 fF from RBL to the reference, and 1.5 fF from o2 to x1. On the
drawn column the amplifier's mean offset came out at +65 mV at tt and ff_hot and -13 to
-25 mV at the 1.4 V corners (``benches/column_offset.sp``), where the schematic amplifier had
shown -16.5 to +15.5 mV. When SAE rises the drain nodes fall together, so unequal coupling
into the two gates is a systematic offset, and o2 pushing on x1 biased the latch.

The amplifier is now drawn as two mirror-image halves (RBL, x1 and o1 on one side, the
reference, x2 and o2 on the other, the tail in the middle), each input with a vdd shield on
its inner side and the vss edge shield on its outer side, and the MIM capacitor sits over
the pair. Each input now couples 0.12 to 0.16 fF to its own drain node, and the mean offset
is -3.0 to +4.7 mV at the five corners. What is left is the reference switch's charge (up to
+10 mV on the sampled node at ff_hot) and the kickback into input nodes that are not equal
at every corner, because the MIM follows its own corner while the bitline's wiring and
junctions do not. The row column_mean_offset holds the mean within 20 mV.
