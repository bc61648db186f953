# Coop write-wordline driver of a monitor row, run from the project root

source layout/draw.tcl
start_layout monitor_wwl_driver

set height 7.0
set width 26.7

# Left diffusion edge, width and fingers of each device. The nmos stand on a
# common bottom edge and the pmos on a common one in the well above, so the
# gate contacts of the two rows face each other across the middle.
set yn 0.7
set yp 4.12
# finger pitch: gate contacts alternate at L = 0.15 and run in full rows on longer gates
proc run_length {nf l} { return [expr {$nf * ($l + ($l < 0.3 ? 0.33 : 0.29)) + 0.29}] }
proc device_row {kind w l nf left bottom} {
    set right [expr {$left + [run_length $nf $l]}]
    set xs [fingers $kind $w $l $nf [expr {($left + $right) / 2.0}] [expr {$bottom + $w / 2.0}] [expr {$right + 0.195}]]
    return $xs
}

# local inverse, the WWLB stage and the WWL stage, each sixteen times the
# bitcell row's driver
set xa 1.6
set xb 6.15
set xc 12.3
set n0 [device_row nfet_01v8 1.68 0.15 4 $xa $yn]
set p0 [device_row pfet_01v8 1.68 0.15 8 $xa $yp]
set n1 [device_row nfet_01v8 2.0 0.15 4 $xb $yn]
set p1 [device_row pfet_01v8 1.68 1 4 $xb $yp]
set n3 [device_row nfet_01v8 2.24 4 3 $xc $yn]
set p3 [device_row pfet_01v8 1.6 0.15 10 $xc $yp]

# gates across the middle on li: sel for the first two stages, selb for the last
rect locali 0.45 2.615 [expr {$xa + [run_length 8 0.15] + 0.28}] 3.885
rect locali [expr {$xa + [run_length 8 0.15] + 0.1}] 2.935 [expr {$xb + [run_length 4 1] + 0.28}] 3.885
rect locali [expr {$xc + 0.3}] 3.175 [expr {$xc + [run_length 3 4] - 0.3}] 3.885

# sources to a vss band below and a vdd band above, drains on metal1 straps
rect metal1 0.2 0.1 [expr {$width - 0.2}] 0.995
rect metal1 0.2 6.4 [expr {$width - 0.2}] 6.9
foreach xs [list $n0 $n1 $n3] {
    foreach {s d} $xs {
        mcon $s 0.85
        if {$d eq ""} { break }
        mcon $d 1.6
    }
    rect metal1 [expr {[lindex $xs 1] - 0.115}] 1.47 [expr {[lindex $xs [expr {[llength $xs] % 2 ? "end-1" : "end"}]] + 0.115}] 1.73
}
foreach xs [list $p0 $p1 $p3] ytop [list [expr {$yp + 1.68}] [expr {$yp + 1.68}] [expr {$yp + 1.6}]] {
    foreach {s d} $xs {
        mcon $s [expr {$ytop - 0.25}]
        rect metal1 [expr {$s - 0.115}] [expr {$ytop - 0.25}] [expr {$s + 0.115}] 6.4
        if {$d eq ""} { break }
        mcon $d 4.6
    }
    rect metal1 [expr {[lindex $xs 1] - 0.115}] 4.47 [expr {[lindex $xs end-1] + 0.115}] 4.73
}

# sel: metal3 from the left edge onto the gate li
set ysel 3.25
mcon 0.6 $ysel
via1 0.6 $ysel
via2 0.6 $ysel
rect metal3 0 [expr {$ysel - 0.165}] 0.765 [expr {$ysel + 0.165}]
label_at metal3 0.1 $ysel sel

# selb: the inverse's drains on metal2, then metal1 across to the last stage's gates
set xselb [lindex $n0 3]
foreach y {1.6 4.6 3.5} { via1 $xselb $y }
rect metal2 [expr {$xselb - 0.13}] 1.44 [expr {$xselb + 0.13}] 4.76
rect metal1 [expr {$xselb - 0.16}] 3.37 [expr {$xc + 0.6}] 3.63
mcon [expr {$xc + 0.5}] 3.5

# wwlb and wwl: drains on metal2, out on metal3 at the right edge
set xwwlb 7.68
set ywwlb 5.2
set xwwl [lindex $n3 1]
set ywwl 2.2
foreach x [list $xwwlb $xwwl] y [list $ywwlb $ywwl] net {wwlb wwl} {
    via1 $x 1.6
    via1 $x 4.6
    rect metal2 [expr {$x - 0.13}] 1.44 [expr {$x + 0.13}] [expr {max(4.76, $y + 0.185)}]
    via2 $x $y
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] $width [expr {$y + 0.165}]
    label_at metal3 [expr {$width - 0.1}] $y $net
}

# ties at both ends of each row
foreach x {0.405 26.3} {
    tap p $x 1.5
    rect metal1 [expr {$x - 0.115}] 0.1 [expr {$x + 0.115}] 1.5
}
foreach x {1.1 18.1} {
    tap n $x 4.9
    rect metal1 [expr {$x - 0.115}] 4.9 [expr {$x + 0.115}] 6.4
}
rect nwell 0.7 3.62 18.485 6.3

# vss and vdd tracks, as far from the right edge as in the bitcell row's driver
set xvss [expr {$width - 2.02}]
set xvdd [expr {$width - 1.22}]
via1 $xvss 0.5
via1 $xvdd 6.65
foreach x [list $xvss $xvdd] net {vss vdd} {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    label_at metal2 $x 3.5 $net
}

finish_layout monitor_wwl_driver
