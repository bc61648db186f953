# Coop column from the kit's device generators, run from the project root

# side of the square MIM that holds the sampled reference
set cref 3.35

set width 5.2
set pitch 3.6
set rows 16

source layout/draw.tcl
source layout/tracks.tcl
start_layout column

# A dummy NMOS with its gate and stripes strapped across to both edge shields,
# so that the straps cross the tracks of both halves alike. The straps run edge
# to edge and merge with the next column's.
proc dummy {w l} {
    global levels width
    mos n $w $l vss vss vss
    foreach y $levels {
        rect metal1 0 [expr {$y - 0.13}] $width [expr {$y + 0.13}]
        via1 [expr {$width - 0.195}] $y
    }
}

proc bus {net {shields 0} {extra {}}} {
    global cursor width track
    set y [expr {$cursor - 0.35}]
    rect metal3 0 [expr {$y - 0.165}] $width [expr {$y + 0.165}]
    set xs $extra
    if {[dict exists $track $net] && [dict get $track $net] > 0.3} {
        lappend xs [dict get $track $net]
    }
    foreach x $xs {
        via2 $x $y
        on_track $net $x $y
    }
    # one shield via only, as the next column's would sit too close across the edge
    if {$shields} {
        via2 0.165 $y
    }
    label_at metal3 0 $y $net
    set cursor [expr {$y - 0.5}]
}

# Wells are painted over a run of PMOS rows once the run is placed.
proc well {top bottom} {
    global width
    rect nwell 0 $bottom $width $top
}

# gain cell rows
set wn [device nfet_01v8 0.42 0.5 {topc 0}]
set wp [device pfet_01v8 0.42 0.5 {botc 0}]
set rd [device nfet_01v8 0.42 0.15 {botc 0}]
set rail_track 2.10
set shield_track 2.58
set rbl_track 4.50
set wbl_track 0.66
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $pitch}]
    set yn [expr {$y0 + 0.75}]
    set yp [expr {$y0 + 2.35}]

    # write pair and read device
    set gn [place $wn 0 1.055 $yn]
    set gp [place $wp 0 1.055 $yp]
    set gr [place $rd 0 4.28 $yn]

    # storage node: long n+ and p+ sources, joined on li to the read gate
    rect ndiff 1.305 [expr {$yn - 0.21}] 3.205 [expr {$yn + 0.21}]
    rect pdiff 1.305 [expr {$yp - 0.21}] 4.155 [expr {$yp + 0.21}]
    rect locali 1.36 $yn 1.53 $yp
    rect locali 1.36 [expr {$yn + $gr - 0.085}] 4.365 [expr {$yn + $gr + 0.085}]

    # bitlines
    mcon $wbl_track $yn
    via1 $wbl_track $yn
    mcon $wbl_track $yp
    via1 $wbl_track $yp
    mcon $rbl_track $yn
    via1 $rbl_track $yn 1

    # wordlines on metal3
    set ywwl [expr {$yn + $gn}]
    set ywwlb [expr {$yp + $gp}]
    set yrwl [expr {$y0 + 1.15}]
    foreach {y net} [list $ywwl wwl$row $ywwlb wwlb$row] {
        mcon 1.1 $y
        via1 1.1 $y
        via2 1.1 $y
        rect metal3 0 [expr {$y - 0.165}] $width [expr {$y + 0.165}]
        label_at metal3 0.1 $y $net
    }
    mcon 4.06 $yn
    via1 4.06 $yn 1
    rect metal2 3.93 $yn 4.19 $yrwl
    via2 4.06 $yrwl
    rect metal3 0 [expr {$yrwl - 0.165}] $width [expr {$yrwl + 0.165}]
    label_at metal3 0.1 $yrwl rwl$row

    # ties: substrate to the left shield, well to the vdd rail
    tap p 0.4 [expr {$y0 + 1.45}]
    rect metal1 0.035 [expr {$y0 + 1.32}] 0.4 [expr {$y0 + 1.58}]
    via1 0.165 [expr {$y0 + 1.45}] 1
    tap n 4.67 $yp
    rect metal1 4.525 $yp 4.815 [expr {$y0 + 3.35}]

    # RBL's contact would face the next column's WBL contact across the edge
    # on metal1 and li, as the shields are on metal2. A vss pad on the right
    # shield sits between them on both layers.
    set xs [expr {$width - 0.165}]
    rect locali [expr {$xs - 0.085}] [expr {$yn - 0.165}] [expr {$xs + 0.085}] [expr {$yn + 0.165}]
    mcon $xs $yn
    via1 $xs $yn 1

    # The vdd rail is on metal1, as metal2 carries the bitlines and metal3 the
    # wordlines. The vdd track drops onto it in every row.
    rect metal1 0 [expr {$y0 + 3.2}] $width [expr {$y0 + 3.5}]
    via1 $rail_track [expr {$y0 + 3.35}]
    rect nwell 0 [expr {$y0 + 1.94}] $width [expr {$y0 + 2.9}]
}
set array_top [expr {$rows * $pitch}]

# array tracks: WBL, vdd, the middle shield and RBL
set_tracks [dict create wbl $wbl_track vdd $rail_track vss $shield_track rbl $rbl_track]
on_track wbl $wbl_track 0.75
on_track wbl $wbl_track [expr {$array_top - $pitch + 2.35}]
on_track vdd $rail_track [expr {$array_top - 0.3}]
on_track vss $shield_track [expr {$array_top - 0.2}]
on_track rbl $rbl_track [expr {$array_top - $pitch + 0.75}]
label_at metal2 $wbl_track 1.5 wbl
label_at metal2 $rbl_track 1.5 rbl

# write driver
set cursor -0.3
set_tracks [dict create vss 2.58 wbl 0.66 data 1.14 datab 1.62 vdd 2.10 rbl 4.50]
bus vss 1
set wtop $cursor
mos p 3.0 0.15 wbl datab vdd
mos p 1.0 0.15 datab data vdd
tap_row n vdd
well [expr {$wtop + 0.1}] [expr {$cursor + 0.05}]
set cursor [expr {$cursor - 0.3}]
mos n 1.5 0.15 wbl datab vss
mos n 0.5 0.15 datab data vss
tap_row p vss
label_at metal2 1.14 [last_via data 1.14] data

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
label_at metal3 0.2 $cy vss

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
label_at metal2 4.50 [last_via out 4.50] out
set bottom [expr {$cursor - 0.3}]

# tracks and shields
load $top
foreach id [array names runs] {
    set x [lindex $runs($id) 0]
    set ys [lsort -real [lrange $runs($id) 1 end]]
    rect metal2 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
}
rect metal2 0 $bottom 0.33 $array_top
rect metal2 [expr {$width - 0.33}] $bottom $width $array_top

# one flat cell is written and signed off
finish_layout column
