# Coop replica column, run from the project root
#
# Two stacks of sixteen bitcell rows, each drawn as the column is with its
# precharge and amplifier below, side by side with their RBLs joined at the top.
# Eighteen rows a stack, as a column with its monitor's two read devices, gave
# 2.08 to 2.27 times the drawn RBL over the corners, and seventeen 2.01 to 2.18,
# so the stacks leave the monitor's rows out and the spread sits around 2.
# The stacks keep the column's y, and the cell is moved up at the end so that
# its corner sits at the origin.

set cref 3.35

set width 5.2
set pitch 3.6
set rows 16
set read_rows 8
set one_row 7

source layout/draw.tcl
source layout/tracks.tcl
start_layout replica
set draft $top

set dummy_levels {}
proc dummy {w l} {
    global levels width dummy_levels
    mos n $w $l vss vss vss
    lappend dummy_levels {*}$levels
    foreach y $levels {
        rect metal1 0.035 [expr {$y - 0.13}] [expr {$width - 0.035}] [expr {$y + 0.13}]
        via1 [expr {$width - 0.195}] $y
    }
}

# Buses as the column's, unlabelled: the replica's own pins are labelled in
# the top cell. Each bus's y is kept for the top cell.
proc bus {net {shields 0} {extra {}}} {
    global cursor width track bus_y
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
    if {$shields} {
        via2 0.165 $y
        via2 [expr {$width - 0.165}] $y
    }
    lappend bus_y($net) $y
    set cursor [expr {$y - 0.5}]
}

proc well {top bottom {left 0} {right {}}} {
    global width
    if {$right eq ""} { set right $width }
    rect nwell $left $bottom $right $top
}

# one stack, drawn once and placed twice
set top replica_stack
load $top

# Gain cell rows as the column's, with the wordlines tied instead of labelled:
# every write gate open (wwl on vdd, wwlb on vss), the rows above the read rows
# idle with RWL on vdd. WBL is drawn in the top cell, as one row of the second
# stack writes a 1.
set wn [device nfet_01v8 0.42 0.5 {topc 0}]
set wp [device pfet_01v8 0.42 0.5 {botc 0}]
set rd [device nfet_01v8 0.42 0.15 {botc 0}]
load $top
set rail_track 2.10
set shield_track 2.58
set rbl_track 4.50
set wbl_track 0.66
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $pitch}]
    lassign [bitcell $y0] yn yp gn gp gr
    set row_yn($row) $yn
    set row_yp($row) $yp

    # wordlines, tied to the vdd and vss tracks
    set ywwl [expr {$yn + $gn}]
    set ywwlb [expr {$yp + $gp}]
    set yrwl [expr {$y0 + 1.15}]
    set row_rwl($row) $yrwl
    foreach y [list $ywwl $ywwlb] {
        mcon 1.1 $y
        via1 1.1 $y
        via2 1.1 $y
        rect metal3 0 [expr {$y - 0.165}] $width [expr {$y + 0.165}]
    }
    via2 $rail_track $ywwl
    via2 $shield_track $ywwlb
    mcon 4.06 $yn
    via1 4.06 $yn 1
    rect metal2 3.93 $yn 4.19 $yrwl
    via2 4.06 $yrwl
    rect metal3 0 [expr {$yrwl - 0.165}] $width [expr {$yrwl + 0.165}]
    if {$row >= $read_rows} {
        via2 $rail_track $yrwl
    }

    # ties
    tap p 0.4 [expr {$y0 + 1.45}]
    rect metal1 0.035 [expr {$y0 + 1.32}] 0.4 [expr {$y0 + 1.58}]
    via1 0.165 [expr {$y0 + 1.45}] 1
    tap n 4.67 $yp
    rect metal1 4.525 $yp 4.815 [expr {$y0 + 3.35}]

    # vss pad between RBL's contact and the next column's WBL contact
    set xs [expr {$width - 0.165}]
    rect locali [expr {$xs - 0.085}] [expr {$yn - 0.165}] [expr {$xs + 0.085}] [expr {$yn + 0.165}]
    mcon $xs $yn
    via1 $xs $yn 1

    # vdd rail
    rect metal1 0 [expr {$y0 + 3.2}] $width [expr {$y0 + 3.5}]
    via1 $rail_track [expr {$y0 + 3.35}]
    rect nwell 0 [expr {$y0 + 1.94}] $width [expr {$y0 + 2.9}]
}
set array_top [expr {$rows * $pitch}]

# Above the top row, WBL meets the vss track on metal3, and RBL rises to the
# level where the two stacks join.
set wbl_tie [expr {$array_top + 0.3}]
set rbl_join [expr {$array_top + 1.0}]
set_tracks [dict create vdd $rail_track vss $shield_track rbl $rbl_track]
on_track vdd $rail_track [expr {$array_top - 0.3}]
on_track vss $shield_track $wbl_tie
on_track rbl $rbl_track [expr {$array_top - $pitch + 0.75}]
on_track rbl $rbl_track $rbl_join
via2 $wbl_track $wbl_tie
via2 $shield_track $wbl_tie
rect metal3 [expr {$wbl_track - 0.165}] [expr {$wbl_tie - 0.165}] [expr {$shield_track + 0.165}] [expr {$wbl_tie + 0.165}]
via2 $rbl_track $rbl_join

# No write driver: its rows are left empty, so that the periphery keeps the
# column's levels and RBL its length. WBL ends on the vss bus.
set cursor -0.3
set_tracks [dict create vss 2.58 vdd 2.10 rbl 4.50]
bus vss 1
via2 $wbl_track [lindex $bus_y(vss) 0]
set wbl_bottom [lindex $bus_y(vss) 0]
set gap_top $cursor
set cursor [expr {$cursor - 4 * 1.435 - 2 * 0.85 - 0.3}]
set gap_bottom $cursor

source $root/layout/periphery.tcl
lappend bus_y(vss) $cy
set bottom [expr {$cursor - 0.3}]

load $top
draw_runs
rect metal2 0 $bottom 0.33 $array_top
rect metal2 [expr {$width - 0.33}] $bottom $width $array_top
save $top

# the two stacks
set top $draft
load $top
foreach x0 [list 0 $width] {
    box [um $x0] 0um [um $x0] 0um
    getcell replica_stack child 0 0
    select clear
}
set right_stack [expr {2 * $width}]

# Where the stacks meet, the dummies' vss straps end 0.07 apart on metal1 and
# the vss bus's shield vias 0.05 apart, so both are joined across the seam.
foreach y $dummy_levels {
    rect metal1 [expr {$width - 0.2}] [expr {$y - 0.13}] [expr {$width + 0.2}] [expr {$y + 0.13}]
}
set y [lindex $bus_y(vss) 0]
rect via2 [expr {$width - 0.2}] [expr {$y - 0.14}] [expr {$width + 0.2}] [expr {$y + 0.14}]

# WBL: on vss in the first stack, and in the second but for the row that holds
# the 1, whose write gate takes vdd from its own rail
proc wbl_run {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
set x [expr {$wbl_track}]
wbl_run $x [expr {$wbl_bottom - 0.185}] [expr {$wbl_tie + 0.185}]
set x [expr {$width + $wbl_track}]
set r $one_row
wbl_run $x [expr {$wbl_bottom - 0.185}] [expr {$row_yp([expr {$r - 1}]) + 0.16}]
set rail [expr {$r * $pitch + 3.35}]
wbl_run $x [expr {$row_yn($r) - 0.16}] [expr {$rail + 0.16}]
via1 $x $rail
wbl_run $x [expr {$row_yn([expr {$r + 1}]) - 0.16}] [expr {$wbl_tie + 0.185}]

# RBLs joined above the stacks
rect metal3 [expr {$rbl_track - 0.165}] [expr {$rbl_join - 0.165}] [expr {$width + $rbl_track + 0.165}] [expr {$rbl_join + 0.165}]

# rbl_replica leaves on metal3 through the empty driver rows
set rbl_pin [expr {($gap_top + $gap_bottom) / 2.0}]
via2 $rbl_track $rbl_pin
rect metal3 0 [expr {$rbl_pin - 0.165}] [expr {$rbl_track + 0.165}] [expr {$rbl_pin + 0.165}]

# Read wordline driver beside the second stack, the rwl_driver's circuit with
# sel on vdd. Its tracks stay right of the stack and its well keeps the well
# spacing from the stack's.
set x0 [expr {$right_stack + 0.8}]
set tracks [dict create vss $x0 pre [expr {$x0 + 0.48}] rwl [expr {$x0 + 0.96}] vdd [expr {$x0 + 1.68}] rwln [expr {$x0 + 2.16}] mid [expr {$x0 + 2.64}] rwlb [expr {$x0 + 3.12}]]
set_tracks $tracks
set centre [expr {$x0 + 5.2}]
set edge [expr {$centre + 3.0 + 0.18 + 0.8}]
set well_left [expr {$right_stack + 1.3}]
set cursor [expr {$gap_top - 0.4}]
set wtop $cursor
mos p 0.84 0.15 rwln vdd vdd
mos p 0.84 0.15 rwln pre vdd
mos p 4 0.15 rwlb rwln vdd
mos p 3 0.15 rwl rwlb vdd
tap_row n vdd
well [expr {$wtop + 0.1}] [expr {$cursor + 0.05}] $well_left [expr {$edge - 0.75}]
set cursor [expr {$cursor - 0.3}]
mos n 0.84 0.15 rwln vdd mid
mos n 0.84 0.15 mid pre vss
mos n 1 0.15 rwlb rwln vss

# the 36.8 um pull-down as eight rows of 4.6 um
for {set finger 0} {$finger < 8} {incr finger} {
    mos n 4.6 0.15 rwl rwlb vss
}
tap_row p vss

# The stack's buses run on to the driver's tracks: vss, pre and vdd to the
# right edge, and vref and sae, which the replica's amplifiers hold at vdd and
# vss, to their supply tracks.
proc extend {y xend} {
    global right_stack
    rect metal3 $right_stack [expr {$y - 0.165}] $xend [expr {$y + 0.165}]
}
set vss_x [dict get $tracks vss]
set vdd_x [dict get $tracks vdd]
set pre_x [dict get $tracks pre]
foreach y $bus_y(vss) {
    extend $y $edge
    via2 $vss_x $y
    on_track vss $vss_x $y
}
foreach y $bus_y(vdd) {
    extend $y $edge
    via2 $vdd_x $y
    on_track vdd $vdd_x $y
}
set y [lindex $bus_y(pre) 0]
extend $y $edge
via2 $pre_x $y
on_track pre $pre_x $y
set y [lindex $bus_y(vref) 0]
extend $y [expr {$vdd_x + 0.165}]
via2 $vdd_x $y
on_track vdd $vdd_x $y
set y [lindex $bus_y(sae) 0]
extend $y [expr {$vss_x + 0.165}]
via2 $vss_x $y
on_track vss $vss_x $y

# read rows' RWL out to the driver
set rwl_x [dict get $tracks rwl]
for {set row 0} {$row < $read_rows} {incr row} {
    set y $row_rwl($row)
    extend $y [expr {$rwl_x + 0.165}]
    via2 $rwl_x $y
    on_track rwl $rwl_x $y
}
draw_runs

# Pins on metal3 from the left edge. The kit's MIM reaches 0.025 um left of
# the stack, so the edge is there.
set left -0.025
set pins [list pre [lindex $bus_y(pre) 0] vdd [lindex $bus_y(vdd) 0] vss [lindex $bus_y(vss) 1] rbl_replica $rbl_pin]
foreach {net y} $pins {
    rect metal3 $left [expr {$y - 0.165}] 0.2 [expr {$y + 0.165}]
}
puts "replica: bottom $bottom, pins $pins, right edge $edge"

# Flattened, moved so that the corner sits at the origin, and labelled there,
# as flattening would prefix a child's labels.
load $top
select top cell
expand
flatten replica
load replica
select top cell
select area
move e [um [expr {-$left}]]
move n [um [expr {-$bottom}]]
select clear
foreach {net y} $pins {
    label_at metal3 0.1 [expr {$y - $bottom}] $net
}
save replica
gds write ../replica.gds
quit -noprompt
