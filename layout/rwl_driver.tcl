# Coop read-wordline driver, one bitcell row high, run from the project root

source layout/draw.tcl
start_layout rwl_driver

set height 3.6
set width 22.25

# single devices, gate contact below (pmos) or above (nmos)
proc single {kind w x y} {
    global top
    set opts [expr {$kind eq "nfet_01v8" ? {botc 0} : {topc 0}}]
    set name [device $kind $w 0.15 $opts]
    set gate [expr {[place $name 0 $x $y] + $y}]
    load $top
    return $gate
}

# output nmos: sixteen fingers over nearly the full height, sources on even
# stripes to the vss band below, drains on odd stripes to RWL
set yrwl 1.15
set xs [fingers nfet_01v8 2.3 0.15 16 4.185 1.8 8.365]
rect metal1 0.2 0.1 8.14 0.945
foreach {s d} $xs {
    mcon $s 0.8
    if {$d eq ""} { break }
    mcon $d 1.6
    via1 $d 1.6
    rect metal2 [expr {$d - 0.13}] [expr {$yrwl - 0.185}] [expr {$d + 0.13}] 1.76
    via2 $d $yrwl
}
rect metal1 [expr {[lindex $xs 1] - 0.115}] 1.47 [expr {[lindex $xs end-1] + 0.115}] 1.73

# output pmos and the buffer's pmos, in the well
set xrwlb 8.365
set xp2 [fingers pfet_01v8 0.75 0.15 4 9.805 1.8 $xrwlb]
set xp1 [fingers pfet_01v8 1 0.15 4 12.285 1.8 13.585]
foreach {s d} $xp2 {
    mcon $s 1.95
    rect metal1 [expr {$s - 0.115}] 1.95 [expr {$s + 0.115}] 3.0
    if {$d eq ""} { break }
    mcon $d 1.65
    via1 $d 1.65
    rect metal2 [expr {$d - 0.13}] [expr {$yrwl - 0.185}] [expr {$d + 0.13}] 1.81
    via2 $d $yrwl
}
rect metal3 0 [expr {$yrwl - 0.165}] [expr {[lindex $xp2 3] + 0.165}] [expr {$yrwl + 0.165}]
label_at metal3 0.1 $yrwl rwl
foreach {s d} $xp1 {
    mcon $s 2.05
    rect metal1 [expr {$s - 0.115}] 2.05 [expr {$s + 0.115}] 3.0
    if {$d eq ""} { break }
    mcon $d 1.5
}
rect metal1 [expr {[lindex $xp1 1] - 0.115}] 1.37 [expr {[lindex $xp1 3] + 0.115}] 1.63

# rwlb: the output gates' li join, the buffer's drains, on metal2 along the bottom
set xn1 17.09
set xrwlbn [expr {$xn1 - 0.22}]
mcon $xrwlb 2.0
via1 $xrwlb 2.0
via1 [lindex $xp1 2] 1.5
mcon $xrwlbn 0.8
via1 $xrwlbn 0.8
foreach x [list $xrwlb [lindex $xp1 2] $xrwlbn] y {2.0 1.5 0.8} {
    rect metal2 [expr {$x - 0.13}] 0.1 [expr {$x + 0.13}] $y
}
rect metal2 [expr {$xrwlb - 0.13}] 0.1 [expr {$xrwlbn + 0.13}] 0.36

# NAND pull-ups, drains joined on li
set xpa 14.15
set xpb 15.15
set gpa [single pfet_01v8 0.84 $xpa 1.88]
set gpb [single pfet_01v8 0.84 $xpb 1.88]
rect locali [expr {$xpa + 0.22}] 1.9 [expr {$xpb - 0.22}] 2.07
foreach x [list [expr {$xpa - 0.22}] [expr {$xpb + 0.22}]] {
    mcon $x 2.05
    rect metal1 [expr {$x - 0.115}] 2.05 [expr {$x + 0.115}] 3.0
}

# gates of the pull-ups taken down past their own contact to vias
foreach x [list $xpa $xpb] g [list $gpa $gpb] {
    rect locali [expr {$x - 0.085}] 0.6 [expr {$x + 0.085}] $g
    mcon $x 0.75
    via1 $x 0.75
}

# NAND pull-downs and the buffer's nmos
set xna 18.09
set xnb 19.09
set gn1 [single nfet_01v8 1 $xn1 1.12]
set gna [single nfet_01v8 0.84 $xna 1.04]
set gnb [single nfet_01v8 0.84 $xnb 1.04]
rect locali [expr {$xna + 0.22}] 0.95 [expr {$xnb - 0.22}] 1.12

# rwln: pull-up drains, pull-down drain, the buffer's gates
set xrwln [expr {$xpa + 0.22}]
mcon $xrwln 1.6
mcon 13.585 1.3
mcon [expr {$xna - 0.22}] 1.3
mcon $xn1 $gn1
rect metal1 13.47 1.17 [expr {$xna - 0.22 + 0.115}] 1.43
rect metal1 [expr {$xrwln - 0.115}] 1.17 [expr {$xrwln + 0.115}] 1.6
rect metal1 [expr {$xn1 - 0.115}] 1.17 [expr {$xn1 + 0.115}] $gn1

# sel on metal3 to the right edge, down to both sel gates
set ysel 2.4
mcon $xna $gna
via1 $xna 2.0
rect metal1 [expr {$xna - 0.13}] $gna [expr {$xna + 0.13}] 2.0
foreach x [list $xpa $xna] y0 {0.75 2.0} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y0, $ysel) - 0.16}] [expr {$x + 0.13}] $ysel
    via2 $x $ysel
}
rect metal3 [expr {$xpa - 0.165}] [expr {$ysel - 0.165}] $width [expr {$ysel + 0.165}]
label_at metal3 [expr {$width - 0.1}] $ysel sel

# pre on metal3 from its track to both pre gates
set xpre 20.7
set xvss 21.3
set xvdd 21.9
set ypre 0.75
mcon $xnb $gnb
via1 $xnb $gnb
rect metal2 [expr {$xnb - 0.13}] [expr {$ypre - 0.185}] [expr {$xnb + 0.13}] [expr {$gnb + 0.16}]
foreach x [list $xpb $xnb $xpre] {
    via2 $x $ypre
}
rect metal3 [expr {$xpb - 0.165}] [expr {$ypre - 0.165}] [expr {$xpre + 0.165}] [expr {$ypre + 0.165}]

# vss band along the bottom, vdd band over the well
rect metal1 0.2 0.1 [expr {$xvss + 0.16}] 0.4
foreach x [list [expr {$xn1 + 0.22}] [expr {$xnb + 0.22}]] {
    mcon $x 0.8
    rect metal1 [expr {$x - 0.115}] 0.1 [expr {$x + 0.115}] 0.8
}
rect metal1 8.6 2.95 [expr {$xvdd + 0.16}] 3.5

# ties
tap n 15.99 2.3
rect metal1 15.875 2.3 16.105 3.0
tap p 20.05 0.8
rect metal1 19.935 0.1 20.165 0.8
rect nwell 8.52 0.7 16.375 2.9

# The output nmos needs a substrate tie within reach on its left, so the whole
# drawing moves right to make room for one at the edge.
set shift 0.68
box 0 0 [um $width] [um $height]
select area
move e [um $shift]
select clear
tap p 0.405 1.8
rect metal1 0.29 0.1 0.52 1.8
rect metal1 0.2 0.1 [expr {0.2 + $shift}] 0.945
rect metal3 0 [expr {$yrwl - 0.165}] [expr {$shift + 0.5}] [expr {$yrwl + 0.165}]
set xpre [expr {$xpre + $shift}]
set xvss [expr {$xvss + $shift}]
set xvdd [expr {$xvdd + $shift}]
set width [expr {$width + $shift}]

# pre, vss and vdd tracks
via1 $xvss 0.25
via1 $xvdd 3.2
foreach x [list $xpre $xvss $xvdd] net {pre vss vdd} {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    label_at metal2 $x 1.8 $net
}

finish_layout rwl_driver
