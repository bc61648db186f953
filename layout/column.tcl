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
    lassign [bitcell $y0] yn yp gn gp gr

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

source $root/layout/periphery.tcl
label_at metal3 0.2 $cy vss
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
