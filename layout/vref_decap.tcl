# vref decoupling: one kit MIM, run from the project root

source layout/draw.tcl
start_layout vref_decap

set side 22.2

# The generator centres the bottom plate on the box, 24.06 by 22.6 um.
load mim
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $side
dict set p l $side
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
save mim
load $top
box [um 12.03] [um 11.3] [um 12.03] [um 11.3]
getcell mim child 0 0
select clear

# top plate up over the bottom plate's edge to a metal3 pin on the right
# The pad keeps 1.34 um from the MIM and 1.2 um from its bottom plate.
rect metal4 1.0 21.0 2.0 24.35
via3 1.5 24.1
rect metal3 1.25 23.935 24.06 24.265
label_at metal3 23.9 24.1 vref

# the bottom plate is the vss pin
rect metal3 23.4 10.8 24.06 11.8
label_at metal3 23.8 11.3 vss

finish_layout vref_decap
