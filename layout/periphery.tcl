# The read path below a column's cells, drawn at the cursor: precharge and reference
# sample, StrongARM with its reference MIM, latch and output driver. The column and the
# replica both source this at the top level after their WBL rows, so that the replica's
# bitline sees exactly the column's loads. It leaves cy at the MIM's vss strap.

# precharge and reference sample, with the RBL loads first to keep RBL short
# The reference node takes the left edge, next to the vss shield and the vref
# track, so that pre and preb stay a track away from it. A vdd shield at 4.02
# does the same for RBL.
set_tracks [dict create vss 2.58 ref 0.66 vref 1.14 vdd 2.10 pre 3.06 preb 3.54 vddr 4.02 rbl 4.50]
on_track vddr 4.02 $cursor
set wtop $cursor
mos p 1.0 0.15 rbl pre vdd
mos p 0.84 0.15 preb pre vdd
mos p 1.0 0.15 vref pre ref
tap_row n vdd
well [expr {$wtop + 0.1}] [expr {$cursor + 0.05}]
set cursor [expr {$cursor - 0.3}]
mos n 0.42 0.15 rbl preb rbl
mos n 0.42 0.15 preb pre vss
mos n 0.84 0.15 vref preb ref
tap_row p vss
bus pre
bus vref
bus vdd 0 {1.14 4.02}
on_track vddr 4.02 [expr {$cursor + 0.5}]

# StrongARM, drawn as mirror images about the tail track: RBL, x1 and o1 on
# the right, the reference, x2 and o2 on the left. Each half has a vdd shield
# next to its input and the vss shield at its edge. Where one half's x or o
# track would end a row earlier, it is drawn on to match the other.
set centre 2.58
set_tracks [dict create vss 0.165 ref 0.66 vdd 1.14 x2 2.10 tail 2.58 x1 3.06 vddr 4.02 rbl 4.50]

# input pair in halves, ABBA between dummies
set pair_top $cursor
dummy 1.5 0.4
mos n 1.5 0.4 x1 rbl tail right
set x1_top [lindex $levels 1]
mos n 1.5 0.4 x2 ref tail left
on_track x2 2.10 $x1_top
mos n 1.5 0.4 tail ref x2 left
mos n 1.5 0.4 tail rbl x1 right
on_track ref 0.66 [last_via rbl 4.50]
dummy 1.5 0.4

# The reference capacitor sits over the pair, which keeps RBL no longer than
# the pair needs. Its bottom plate spans the column and covers the two halves
# alike. The generator puts the capacitor left of the cell's origin, so its
# strap reaches the right edge shield only, away from the via2 keep-out.
set cap [device cap_mim_m3_1 $cref $cref {}]
load $top
set cy [expr {($pair_top + $cursor) / 2.0}]
set yref [expr {$cy + $cref / 2.0 + 1.85}]
via2 0.66 $yref
via3 0.66 $yref
box [um $centre] [um $cy] [um $centre] [um $cy]
getcell $cap child 0 0
select clear
rect metal4 [expr {$centre - 0.4}] $cy $centre $yref
rect metal4 0.41 [expr {$yref - 0.25}] $centre [expr {$yref + 0.25}]
rect metal3 0 [expr {$cy - 0.3}] $width [expr {$cy + 0.3}]
via2 [expr {$width - 0.165}] $cy

# latch pair, tail switch and resets
# The tail switch has one gate contact, so its sae strap crosses o2 alone. The
# right-hand sae track starts at the same level as the left one.
set_tracks [dict create vss 0.165 sae 0.66 vdd 1.14 o2 1.62 x2 2.10 tail 2.58 x1 3.06 o1 3.54 vddr 4.02 saer 4.50]
mos n 2.0 0.3 o1 o2 x1 left
on_track o1 3.54 [lindex $levels 0]
mos n 2.0 0.3 o2 o1 x2 right
mos n 1.5 0.15 tail sae vss
on_track saer 4.50 [last_via sae 0.66]
tap_row p vss
bus sae 0 4.50
on_track saer 4.50 [expr {$cursor + 0.5}]
set wtop $cursor
mos p 0.42 0.15 o1 saer vddr right
mos p 0.42 0.15 o2 sae vdd left
mos p 1.0 0.15 o1 o2 vddr left
mos p 1.0 0.15 o2 o1 vdd right
mos p 0.42 0.15 x1 saer vddr right
mos p 0.42 0.15 x2 sae vdd left
on_track x1 3.06 [last_via x2 2.10]
tap_row n vdd
well [expr {$wtop + 0.1}] [expr {$cursor + 0.05}]
bus vdd 0 {4.02 2.58}
on_track vddr 4.02 [expr {$cursor + 0.5}]

# output buffers, NOR latch and driver
# o1 and o2 keep their tracks, with each buffer's output and latch node beside
# its own input as a mirror image. The well runs on from the StrongARM's across
# the vdd bus, as the two would otherwise sit closer than the well spacing.
set_tracks [dict create vss 0.165 nq 0.66 nqb 0.66 s 1.14 o2 1.62 qb 2.10 vdd 2.58 q 3.06 o1 3.54 r 4.02 out 4.50]
mos p 1.26 0.15 r o1 vdd right
mos p 1.26 0.15 s o2 vdd
mos p 2.0 0.15 q qb nq
mos p 2.0 0.15 nq r vdd
mos p 2.0 0.15 qb q nqb
mos p 2.0 0.15 nqb s vdd
mos p 1.68 0.15 out qb vdd
tap_row n vdd
well [expr {$wtop + 0.1}] [expr {$cursor + 0.05}]
set cursor [expr {$cursor - 0.3}]
mos n 0.64 0.15 r o1 vss right
mos n 0.64 0.15 s o2 vss
on_track o1 3.54 [last_via o2 1.62]
mos n 0.64 0.15 q r vss
mos n 0.64 0.15 q qb vss
mos n 0.64 0.15 qb s vss
mos n 0.64 0.15 qb q vss
mos n 0.84 0.15 out qb vss
tap_row p vss
