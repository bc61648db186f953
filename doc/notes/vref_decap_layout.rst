vref decap layout
=================

The decap is one kit MIM capacitor, 22.2 um square, drawn by the kit's generator in
``layout/vref_decap.tcl``. Its bottom plate (metal3) is vss and its top plate (metal4)
is vref. The top plate is brought up past the bottom plate's edge on metal4 and down onto
a metal3 pad, which keeps 1.34 um from the MIM and 1.2 um from the bottom plate as the
kit's rules ask. Both pins reach the cell's right edge on metal3, at y 11.3 um (vss) and
24.1 um (vref), so the core can strap them across to the reference bus.

The cell is 24.06 by 24.35 um (585.9 um2 as signed off).

================  ===========  =====  ==============
Corner            capacitance  unit   run
================  ===========  =====  ==============
tt                1.048        pF     signoff/vref_decap.toml, first passing run
ss_cold           1.172        pF     same
ff_hot            0.930        pF     same
================  ===========  =====  ==============

The row ``vref_decap_cap`` asks for at least 0.9 pF, measured as the slope of vref under a
1 uA ramp over 80 ns on the extracted netlist. The spread is the kit's MIM corner spread.

The first drawing put the vref pad 0.4 um above the bottom plate, which both DRC decks
refused (capm.2b and capm.11). The pad now sits 1.35 um above it.
