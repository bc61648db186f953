# Coop write-wordline driver, one bitcell row high, run from the project root

source layout/draw.tcl
start_layout wwl_driver

set height 3.6
set width 8.97

# Three columns of devices, nmos below and pmos in the well above: the local
# inverse (a), the WWLB stage (b) and the WWL stage (c). Gates face each other
# across the middle, where sel and selb are joined.
set xa 1.25
set xb 2.68
set xc 6.48
set yn 0.46
set yp 2.72

proc nmos {w l x} {
    global yn
    set name [device nfet_01v8 $w $l {botc 0}]
    return [expr {[place $name 0 $x [expr {$yn + $w / 2.0}]] + $yn + $w / 2.0}]
}
proc pmos {w l x} {
    global yp
    set name [device pfet_01v8 $w $l {topc 0}]
    return [expr {[place $name 0 $x [expr {$yp - $w / 2.0}]] + $yp - $w / 2.0}]
}

# local inverse
set gn0 [nmos 0.42 0.15 $xa]
set gp0 [pmos 0.84 0.15 $xa]

# WWLB stage, the nmos kept clear of the WWL stage's well
set xn1 [expr {$xb + 0.275}]
set gn1 [nmos 0.5 0.15 $xn1]
set gp1 [pmos 0.42 1 $xb]

# WWL stage: the pmos drain sits over the long nmos's drain, its gate contact
# clear of the nmos's row of contacts
set xp3 [expr {$xc - 2.375}]
set gn3 [nmos 0.42 4 $xc]
set gp3 [pmos 1 0.15 $xp3]
load $top

# gates
rect locali [expr {$xa - 0.085}] [expr {$gn0 - 0.085}] [expr {$xa + 0.085}] [expr {$gp0 + 0.085}]
rect locali [expr {$xn1 - 0.085}] [expr {$gn1 - 0.085}] [expr {$xn1 + 0.085}] [expr {$gp1 + 0.085}]
rect poly [expr {$xa - 0.165}] [expr {$gn0 + 0.1}] [expr {$xa + 0.165}] [expr {$gp0 - 0.1}]
rect locali [expr {$xp3 - 0.165}] [expr {$gn3 - 0.085}] [expr {$xc - 1.9}] [expr {$gp3 + 0.085}]

# sel: both inputs on li, up to metal3 at the left edge
set ysel 1.6
set xsel 2.3
rect locali [expr {$xa - 0.085}] 1.5 [expr {$xn1 + 0.085}] 1.67
mcon $xsel $ysel
via1 $xsel $ysel
via2 $xsel $ysel
rect metal3 0 [expr {$ysel - 0.165}] [expr {$xsel + 0.165}] [expr {$ysel + 0.165}]
label_at metal3 0.1 $ysel sel

# selb: the inverse's drains on metal1, across to the WWL stage's gates
set xd0 [expr {$xa + 0.22}]
mcon $xd0 [expr {$yn + 0.21}]
mcon $xd0 [expr {$yp - 0.42}]
rect metal1 [expr {$xd0 - 0.115}] [expr {$yn + 0.21}] [expr {$xd0 + 0.115}] [expr {$yp - 0.42}]
mcon $xp3 1.2
rect metal1 [expr {$xd0 - 0.115}] 1.08 [expr {$xp3 + 0.115}] 1.24

# wwlb: drains on a metal2 run up to metal3 at the right edge
set xd1 [expr {$xb + 0.645}]
set xdn1 [expr {$xn1 + 0.22}]
set ywwlb 2.88
mcon $xdn1 [expr {$yn + 0.25}]
via1 $xdn1 [expr {$yn + 0.25}]
mcon $xd1 [expr {$yp - 0.21}]
via1 $xd1 [expr {$yp - 0.21}]
rect metal2 [expr {$xdn1 - 0.13}] [expr {$yn + 0.09}] [expr {$xd1 + 0.13}] [expr {$yn + 0.41}]
rect metal2 [expr {$xd1 - 0.13}] [expr {$yn + 0.09}] [expr {$xd1 + 0.13}] $ywwlb
via2 $xd1 $ywwlb
rect metal3 [expr {$xd1 - 0.165}] [expr {$ywwlb - 0.165}] $width [expr {$ywwlb + 0.165}]
label_at metal3 [expr {$width - 0.1}] $ywwlb wwlb

# wwl: drains on a metal2 run down to metal3 at the right edge. The via2 sits
# above the pin's centre so that metal2 keeps clear of the bottom edge.
set xd3 [expr {$xc - 2.145}]
set xdp3 [expr {$xp3 + 0.22}]
set ywwl 0.265
set yvia 0.35
mcon $xd3 [expr {$yn + 0.21}]
via1 $xd3 [expr {$yn + 0.21}]
mcon $xdp3 [expr {$yp - 0.5}]
via1 $xdp3 [expr {$yp - 0.5}]
rect metal2 [expr {min($xd3, $xdp3) - 0.13}] $yvia [expr {max($xd3, $xdp3) + 0.13}] [expr {$yp - 0.5}]
via2 $xd3 $yvia
rect metal3 [expr {$xd3 - 0.165}] [expr {$ywwl - 0.165}] $width [expr {$ywwl + 0.165}]
label_at metal3 [expr {$width - 0.1}] $ywwl wwl

# supply rails on li, sources dropped onto them
rect locali 0.2 0.1 [expr {$width - 0.1}] 0.27
rect locali 0.2 2.91 [expr {$width - 0.1}] 3.08
foreach x [list [expr {$xa - 0.22}] [expr {$xn1 - 0.22}] [expr {$xc + 2.145}]] {
    rect locali [expr {$x - 0.085}] 0.1 [expr {$x + 0.085}] $yn
}
foreach x [list [expr {$xa - 0.22}] [expr {$xb - 0.645}] [expr {$xp3 - 0.22}]] {
    rect locali [expr {$x - 0.085}] $yp [expr {$x + 0.085}] 3.08
}

# ties
set xtap 0.405
rect psubdiff [expr {$xtap - 0.205}] 0.245 [expr {$xtap + 0.205}] 0.655
rect psubdiffcont [expr {$xtap - 0.085}] 0.365 [expr {$xtap + 0.085}] 0.535
rect locali [expr {$xtap - 0.085}] 0.1 [expr {$xtap + 0.085}] 0.615
set xntap 5.2
rect nsubdiff [expr {$xntap - 0.205}] 2.095 [expr {$xntap + 0.205}] 2.505
rect nsubdiffcont [expr {$xntap - 0.085}] 2.215 [expr {$xntap + 0.085}] 2.385
rect locali [expr {$xntap - 0.085}] 2.135 [expr {$xntap + 0.085}] 3.08
rect nwell 0.705 1.3 [expr {$xntap + 0.385}] 2.9

# vss and vdd tracks, joined to the rails
set xvss 6.95
set xvdd 7.75
rect locali [expr {$xvss - 0.1}] 0.1 [expr {$xvss + 0.1}] 0.36
mcon $xvss 0.245
via1 $xvss 0.26
rect locali [expr {$xvdd - 0.1}] 2.85 [expr {$xvdd + 0.1}] 3.15
mcon $xvdd 3.0
via1 $xvdd 3.0
rect metal2 [expr {$xvss - 0.15}] 0 [expr {$xvss + 0.15}] $height
rect metal2 [expr {$xvdd - 0.15}] 0 [expr {$xvdd + 0.15}] $height
label_at metal2 $xvss 1.8 vss
label_at metal2 $xvdd 1.8 vdd

finish_layout wwl_driver
