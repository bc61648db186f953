# Coop retention monitor from the kit's device generators, run from the project root

set width 5.2

source layout/draw.tcl
start_layout monitor

# Finger grid. Every write device is a 0.42/0.5 finger, and rows of fingers
# are stacked 0.69 apart under gate columns of common poly, so that the
# contacts of every row line up in five li columns (wbl, sn, wbl, sn, wbl).
set x0 0.92
set pitch 0.79
set row_pitch 0.69
proc column_x {k} { global x0 pitch; return [expr {$x0 + 0.145 + $k * $pitch}] }
proc gate_x {k} { global x0 pitch; return [expr {$x0 + 0.54 + $k * $pitch}] }

set n1 [device nfet_01v8 0.42 0.5 {topc 0 botc 0}]
set n2 [device nfet_01v8 0.42 0.5 {nf 2 topc 0 botc 0}]
set n4 [device nfet_01v8 0.42 0.5 {nf 4 topc 0 botc 0}]
set p1 [device pfet_01v8 0.42 0.5 {topc 0 botc 0}]
set p2 [device pfet_01v8 0.42 0.5 {nf 2 topc 0 botc 0}]
set p4 [device pfet_01v8 0.42 0.5 {nf 4 topc 0 botc 0}]
set rd [device nfet_01v8 0.42 0.15 {topc 0 botc 0}]

proc row_of {name fingers y} {
    global x0
    place $name 0 [expr {$x0 + 0.29 + ($fingers * 0.5 + ($fingers - 1) * 0.29) / 2.0}] $y
}

# gate column k of poly from y1 to y2
proc gate {k y1 y2} {
    set x [gate_x $k]
    rect poly [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# A poly bar across all four gate columns joins a group's gates below its
# first row. Its contact sits over gate column k and climbs to the wordline.
proc gate_bar {y k net} {
    rect poly [expr {[gate_x 0] - 0.25}] [expr {$y - 0.165}] [expr {[gate_x 3] + 0.25}] [expr {$y + 0.165}]
    wordline_stack [gate_x $k] $y $net
}

proc wordline_stack {x y net {yline ""}} {
    global width
    if {$yline eq ""} { set yline $y }
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
    via1 $x [expr {($y + $yline) / 2.0}]
    via2 $x $yline
    rect metal3 0 [expr {$yline - 0.165}] $width [expr {$yline + 0.165}]
    label_at metal3 0.1 $yline $net
}

proc li_column {k y1 y2} {
    set x [column_x $k]
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# substrate tap on the left shield, well tap on the vdd track
proc substrate_tap {y} {
    tap p 0.405 $y
    rect metal1 0.035 [expr {$y - 0.13}] 0.405 [expr {$y + 0.13}]
    via1 0.165 $y 1
}
proc well_tap {y} {
    tap n 0.405 $y
    rect metal1 0.29 [expr {$y - 0.13}] 2.26 [expr {$y + 0.13}]
    via1 2.10 $y
}

# row 17: write nmos and read device
set ya 0.75
place $n1 0 [gate_x 0] $ya
gate 0 0.1 $ya
wordline_stack [gate_x 0] 0.265 wwl17 0.33
substrate_tap $ya

# The read gate sits below the diffusion, reached by a li strap from the node
# column under the rwl contact, so rwl17 climbs on metal2 to its own height.
place $rd 0 4.28 $ya
rect poly 4.115 0.1 4.445 0.43
rect poly 4.205 0.43 4.355 $ya
rect polycont 4.195 0.18 4.365 0.35
rect locali [expr {[column_x 1] - 0.085}] 0.18 4.445 0.35
mcon 4.06 $ya
via1 4.06 $ya 1
set yrwl17 0.98
rect metal2 3.93 $ya 4.19 $yrwl17
via2 4.06 $yrwl17
rect metal3 0 [expr {$yrwl17 - 0.165}] $width [expr {$yrwl17 + 0.165}]
label_at metal3 0.1 $yrwl17 rwl17
mcon 4.50 $ya
via1 4.50 $ya 1

# M0's pmos: six rows of two mirrored fingers, each with a 0.6 um node
# diffusion of its own. A poly contact keeps 0.235 um from p+ (0.19 um from
# n+), so pmos rows start 0.32 um above their bar's centre.
set ybar17 1.63
gate_bar $ybar17 3 wwlb17
set yb [expr {$ybar17 + 0.32 + 0.21}]
for {set i 0} {$i < 6} {incr i} {
    set y [expr {$yb + $i * $row_pitch}]
    place $p1 0 [gate_x 0] $y
    place $p1 0 [gate_x 3] $y
    rect pdiff [expr {[gate_x 0] + 0.54}] [expr {$y - 0.21}] [expr {[gate_x 0] + 0.85}] [expr {$y + 0.21}]
    rect pdiff [expr {[gate_x 3] - 0.85}] [expr {$y - 0.21}] [expr {[gate_x 3] - 0.54}] [expr {$y + 0.21}]
}
set b_top [expr {$y + 0.21}]
gate 0 $ybar17 [expr {$b_top + 0.13}]
gate 3 $ybar17 [expr {$b_top + 0.13}]
well_tap [expr {$yb + $row_pitch}]
well_tap [expr {$yb + 4 * $row_pitch}]

# sn17: both node columns, joined across the middle of the group and down to
# the write nmos and the read gate
li_column 1 0.18 [expr {$b_top + 0.02}]
li_column 3 [expr {$yb - 0.23}] [expr {$b_top + 0.02}]
set yjoin [expr {$yb + 2 * $row_pitch}]
rect locali [column_x 1] [expr {$yjoin - 0.085}] [column_x 3] [expr {$yjoin + 0.085}]
label_at locali [column_x 1] $yjoin sn17

# M1's pmos: a row of four and a row of two
set ybar16b [expr {$b_top + 0.13 + 0.21 + 0.165}]
gate_bar $ybar16b 2 wwlb16
set yc [expr {$ybar16b + 0.32 + 0.21}]
row_of $p4 4 $yc
row_of $p2 2 [expr {$yc + $row_pitch}]
set c_top [expr {$yc + $row_pitch + 0.21}]
gate 0 $ybar16b [expr {$c_top + 0.13}]
gate 1 $ybar16b [expr {$c_top + 0.13}]
gate 2 $ybar16b [expr {$yc + 0.21 + 0.13}]
gate 3 $ybar16b [expr {$yc + 0.21 + 0.13}]
rect nwell 0 [expr {$yb - 0.52}] $width [expr {$c_top + 0.31}]

# M1's nmos: three rows of four and a row of two
set ybar16 [expr {$c_top + 0.13 + 0.21 + 0.165}]
gate_bar $ybar16 2 wwl16
set yd [expr {$ybar16 + 0.275 + 0.21}]
for {set i 0} {$i < 3} {incr i} {
    row_of $n4 4 [expr {$yd + $i * $row_pitch}]
}
row_of $n2 2 [expr {$yd + 3 * $row_pitch}]
set d_top [expr {$yd + 3 * $row_pitch + 0.21}]
set d_four_top [expr {$yd + 2 * $row_pitch + 0.21}]
gate 0 $ybar16 [expr {$d_top + 0.13}]
gate 1 $ybar16 [expr {$d_top + 0.13}]
gate 2 $ybar16 [expr {$d_four_top + 0.13}]
gate 3 $ybar16 [expr {$d_four_top + 0.13}]
substrate_tap $yd
substrate_tap [expr {$yd + 3 * $row_pitch}]

# row 16's read device, clear of the short gate columns below it
set yr16 [expr {$d_four_top + 0.13 + 0.21 + 0.13 + 0.21}]
place $rd 0 4.28 $yr16
set ypad [expr {$yr16 + 0.485}]
rect poly 4.205 $yr16 4.355 $ypad
rect poly 4.115 [expr {$ypad - 0.165}] 4.445 [expr {$ypad + 0.165}]
rect polycont 4.195 [expr {$ypad - 0.085}] 4.365 [expr {$ypad + 0.085}]
mcon 4.06 $yr16
via1 4.06 $yr16 1
via2 4.06 $yr16
rect metal3 0 [expr {$yr16 - 0.165}] $width [expr {$yr16 + 0.165}]
label_at metal3 0.1 $yr16 rwl16
mcon 4.50 $yr16
via1 4.50 $yr16 1

# sn16: both node columns up to a strap over the read device to its gate
li_column 1 [expr {$yc - 0.23}] [expr {$ypad + 0.085}]
li_column 3 [expr {$yc - 0.23}] [expr {$ypad + 0.085}]
rect locali [expr {[column_x 1] - 0.085}] [expr {$ypad - 0.085}] 4.445 [expr {$ypad + 0.085}]
label_at locali [column_x 1] $ypad sn16

# WBL: three li columns through every group, one metal1 strap to the track
li_column 0 [expr {$ya - 0.23}] [expr {$d_top + 0.02}]
li_column 2 [expr {$yc - 0.23}] [expr {$d_top + 0.02}]
li_column 4 [expr {$yb - 0.23}] [expr {$d_four_top + 0.02}]
set ystrap $yc
foreach k {0 2 4} { mcon [column_x $k] $ystrap }
rect metal1 0.5 [expr {$ystrap - 0.13}] [expr {[column_x 4] + 0.115}] [expr {$ystrap + 0.13}]
via1 0.66 $ystrap

# The right shield has no tap of its own, so a metal1 strap over the top
# joins it to the left one. The strap runs edge to edge and joins the
# neighbours' as well.
set ytop [expr {$yr16 + 0.48}]
set height [expr {ceil(max($ytop + 0.26, $ypad + 0.265) * 20) / 20.0}]
rect metal1 0 [expr {$ytop - 0.16}] $width [expr {$ytop + 0.16}]
via1 0.165 $ytop 1
via1 [expr {$width - 0.165}] $ytop 1

# tracks and shields
rect metal2 0.53 0 0.79 [expr {$ystrap + 0.16}]
rect metal2 1.97 0 2.23 [expr {$yb + 4 * $row_pitch + 0.16}]
rect metal2 4.37 0 4.63 [expr {$yr16 + 0.16}]
rect metal2 0 0 0.33 $height
rect metal2 [expr {$width - 0.33}] 0 $width $height
label_at metal2 0.66 0.5 wbl
label_at metal2 2.10 0.5 vdd
label_at metal2 4.50 0.5 rbl
label_at metal2 0.165 0.5 vss

finish_layout monitor
