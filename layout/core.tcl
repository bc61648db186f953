# Coop core: the drawn leaves placed by abutment and joined by straps on fixed tracks,
# run from the project root after layout/pins.py has written build/layout/core/pins.tcl

source layout/draw.tcl

file mkdir build/layout/core
file delete -force build/layout/core.gds
cd build/layout/core
foreach old [glob -nocomplain *.mag] { file delete $old }
snap internal
units microns
source pins.tcl
foreach leaf [array names bbox] { gds read ../$leaf.gds }
load core

set width 5.2
set pitch 3.6
set columns 16
set rows 16
set array_right [expr {$columns * $width}]
set array_top [expr {$rows * $pitch}]

proc pin {cell name} {
    global pins
    if {![info exists pins($cell,$name)]} { error "no pin $name on $cell" }
    return [lrange [lindex $pins($cell,$name) 0] 0 1]
}

# the y of every label of a net on a cell, top first
proc levels {cell net} {
    global pins
    return [lsort -real -decreasing [lmap entry $pins($cell,$net) {lindex $entry 1}]]
}

proc size {cell} {
    global bbox
    lassign $bbox($cell) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# gaps between blocks, wide enough for the n-well spacing across them
set gap 0.6

# The monitors sit just above the array, at the height that puts their row 17
# read wordline level with a read driver stacked on row 15's.
set monitor_base [expr {$array_top + 1.15 - [lindex [pin monitor rwl17] 1]}]
if {$monitor_base < $array_top + 0.1} { error "monitor rwl17 too high for its driver" }

proc put {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    select clear
}

# metal3 along y from x1 to x2, and metal2 along x from y1 to y2
proc hstrap {y x1 x2} {
    rect metal3 [expr {min($x1, $x2)}] [expr {$y - 0.165}] [expr {max($x1, $x2)}] [expr {$y + 0.165}]
}

proc vstrap {x y1 y2 {half 0.15}} {
    rect metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# metal4 vertical rail with a via3 where a metal3 strap meets it
proc rail {x y1 y2 {half 0.5}} {
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# metal3 from x to a rail at xr, with its via3 there
proc to_rail {y x xr} {
    hstrap $y $x $xr
    via3 $xr $y
}

# metal3 from a pin to a metal4 vertical at xv, and on at another y to a second pin
proc dogleg {xa ya xv xb yb} {
    hstrap $ya $xa $xv
    via3 $xv $ya
    rail $xv $ya $yb 0.25
    via3 $xv $yb
    hstrap $yb $xv $xb
}

# a port label on a patch of the pin's own metal in the top cell
proc port {layer x y net} {
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    } else {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] [expr {$y + 0.165}]
    }
    label_at $layer $x $y $net
}

# columns and their monitors
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$i * $width}]
    put column $x 0
    put monitor $x $monitor_base
    foreach net {wbl rbl vdd} top {56.35 54.75 57.3} {
        set xt [expr {$x + [lindex [pin monitor $net] 0]}]
        vstrap $xt $top [expr {$monitor_base + 0.2}] 0.13
    }
    rect metal2 $x [expr {$array_top - 0.1}] [expr {$x + 0.33}] [expr {$monitor_base + 0.1}]
    rect metal2 [expr {$x + $width - 0.33}] [expr {$array_top - 0.1}] [expr {$x + $width}] [expr {$monitor_base + 0.1}]
    lassign [pin column data] xd yd
    port metal2 [expr {$x + $xd}] $yd data$i
    lassign [pin column out] xo yo
    port metal2 [expr {$x + $xo}] $yo out$i
}

# bitcell rows' drivers: write on the left, read on the right
lassign [size wwl_driver] wwl_width
lassign [size rwl_driver] rwl_width
set wwl_x [expr {-$gap - $wwl_width}]
set rwl_x [expr {$array_right + $gap}]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch}]
    put wwl_driver $wwl_x $y
    put rwl_driver $rwl_x $y
    foreach net {wwl wwlb} {
        hstrap [expr {$y + [lindex [pin wwl_driver $net] 1]}] [expr {-$gap - 0.1}] 0.1
    }
    hstrap [expr {$y + [lindex [pin rwl_driver rwl] 1]}] [expr {$array_right - 0.1}] [expr {$rwl_x + 0.1}]
    lassign [pin wwl_driver sel] xs ys
    port metal3 [expr {$wwl_x + $xs}] [expr {$y + $ys}] wsel$r
    lassign [pin rwl_driver sel] xs ys
    port metal3 [expr {$rwl_x + $xs}] [expr {$y + $ys}] rsel$r
}

# monitor rows' read drivers, each beside its monitor row's RWL
set monitor_rwl {}
foreach r {17 16} {
    set y [expr {$monitor_base + [lindex [pin monitor rwl$r] 1] - [lindex [pin rwl_driver rwl] 1]}]
    put rwl_driver $rwl_x $y
    lappend monitor_rwl $y
    hstrap [expr {$monitor_base + [lindex [pin monitor rwl$r] 1]}] [expr {$array_right - 0.1}] [expr {$rwl_x + 0.1}]
    lassign [pin rwl_driver sel] xs ys
    port metal3 [expr {$rwl_x + $xs}] [expr {$y + $ys}] rsel$r
}

# The read drivers' vertical tracks run on across the gaps to rows 17 and 16.
lassign $monitor_rwl y17 y16
if {$y17 < $array_top || $y16 < $y17 + $pitch} { error "monitor read drivers overlap: $y17 $y16" }
foreach net {vdd vss pre} {
    set xt [expr {$rwl_x + [lindex [pin rwl_driver $net] 0]}]
    vstrap $xt [expr {$array_top - 0.1}] [expr {$y17 + 0.1}]
    vstrap $xt [expr {$y17 + $pitch - 0.1}] [expr {$y16 + 0.1}]
}

# monitor rows' write drivers, stacked left of the monitor band with a channel of
# four metal4 doglegs between them and the array
lassign [size monitor_wwl_driver] mwd_width mwd_height
set channel 4.4
set mwd_x [expr {-$gap - $channel - $mwd_width}]
set mwd_y17 [expr {$monitor_base + 1.6}]
set mwd_y16 [expr {$mwd_y17 + $mwd_height}]
put monitor_wwl_driver $mwd_x $mwd_y17
put monitor_wwl_driver $mwd_x $mwd_y16
set xv [expr {-$gap - 0.45}]
foreach r {16 17} y [list $mwd_y16 $mwd_y17] {
    foreach net {wwl wwlb} {
        lassign [pin monitor_wwl_driver $net] xp yp
        dogleg [expr {$mwd_x + $xp - 0.1}] [expr {$y + $yp}] $xv 0.1 [expr {$monitor_base + [lindex [pin monitor $net$r] 1]}]
        set xv [expr {$xv - 1.0}]
    }
    lassign [pin monitor_wwl_driver sel] xs ys
    port metal3 [expr {$mwd_x + $xs}] [expr {$y + $ys}] wsel$r
}

# Their supply tracks sit as far from the cell's right edge as the bitcell rows'
# drivers' do. A metal1 jog above row 15 carries each across the channel, under
# the doglegs' metal3 and metal4.
foreach net {vdd vss} jog [list [expr {$monitor_base + 0.5}] [expr {$monitor_base + 1.2}]] {
    set xa [expr {$wwl_x + [lindex [pin wwl_driver $net] 0]}]
    set xb [expr {$mwd_x + [lindex [pin monitor_wwl_driver $net] 0]}]
    vstrap $xa [expr {$array_top - 0.1}] [expr {$jog + 0.2}]
    via1 $xa $jog
    rect metal1 [expr {min($xa, $xb)}] [expr {$jog - 0.15}] [expr {max($xa, $xb)}] [expr {$jog + 0.15}]
    via1 $xb $jog
    vstrap $xb [expr {$jog - 0.2}] [expr {$mwd_y17 + 0.1}]
}

# The column periphery's buses, from its labels: vss under the array and at the
# MIM, vdd twice, pre, vref and sae.
set bottom [lindex $bbox(column) 1]
set bus_vss [levels column vss]
set bus_vdd [levels column vdd]
set bus_pre [levels column pre]
set bus_vref [levels column vref]
set bus_sae [levels column sae]

# supply and read-control straps below the bitcell rows' drivers, the first on the
# column's top vss bus
set vss_strap [lindex $bus_vss 0]
set pre_strap -1.45
set vdd_strap -2.25
foreach net {vss vdd} y [list $vss_strap $vdd_strap] {
    set xt [expr {$wwl_x + [lindex [pin wwl_driver $net] 0]}]
    vstrap $xt 0.1 [expr {$y - 0.2}]
    via2 $xt $y
}
foreach net {vss pre vdd} y [list $vss_strap $pre_strap $vdd_strap] {
    set xt [expr {$rwl_x + [lindex [pin rwl_driver $net] 0]}]
    vstrap $xt 0.1 [expr {$y - 0.2}]
    via2 $xt $y
}

# Left channel: vss and vdd rails, and the reference's dogleg to the decap.
set vss_left [expr {-$gap - 0.9}]
set vdd_left [expr {$vss_left - 1.5}]
set vref_left [expr {$vdd_left - 1.3}]
rail $vss_left [expr {$bottom + 0.5}] [expr {$vss_strap + 0.25}]
rail $vdd_left [expr {$bottom + 0.5}] [expr {$vdd_strap + 0.25}]
hstrap $vss_strap [expr {min($vss_left, $wwl_x + [lindex [pin wwl_driver vss] 0])}] 0.1
via3 $vss_left $vss_strap
to_rail $vdd_strap [expr {$wwl_x + [lindex [pin wwl_driver vdd] 0]}] $vdd_left
foreach y [lrange $bus_vss 1 end] { to_rail $y 0.1 $vss_left }
foreach y $bus_vdd { to_rail $y 0.1 $vdd_left }

lassign [size vref_decap] decap_width decap_height
set decap_x [expr {$vref_left - 0.6 - $decap_width}]
set decap_y $bottom
put vref_decap $decap_x $decap_y
lassign [pin vref_decap vref] xp yp
dogleg 0.1 $bus_vref $vref_left [expr {$decap_x + $xp - 0.1}] [expr {$decap_y + $yp}]
lassign [pin vref_decap vss] xp yp
to_rail [expr {$decap_y + $yp}] [expr {$decap_x + $xp - 0.1}] $vss_left
port metal3 -0.3 $bus_vref vref

# Right channel, between the read drivers and the timer: vss, vdd and pre rails.
# The timer's pins sit level with the column buses, which run straight on to them.
set vss_right [expr {$rwl_x + $rwl_width + 0.9}]
set vdd_right [expr {$vss_right + 1.5}]
set pre_right [expr {$vdd_right + 1.3}]
set timer_x [expr {$pre_right + 0.9}]
set timer_y $bottom
put sense_timer $timer_x $timer_y
foreach net {pre vdd vss sae} {
    set y [expr {$timer_y + [lindex [pin sense_timer $net] 1]}]
    set level 0
    foreach yb [concat $bus_vss $bus_vdd $bus_pre $bus_sae] {
        if {abs($y - $yb) < 0.001} { set level 1 }
    }
    if {!$level} { error "the timer's $net pin at $y meets no column bus" }
    hstrap $y [expr {$array_right - 0.1}] [expr {$timer_x + 0.1}]
}

set rail_bottom [expr {$bottom + 0.5}]
rail $vss_right $rail_bottom [expr {$vss_strap + 0.25}]
rail $vdd_right $rail_bottom [expr {$vdd_strap + 0.25}]
rail $pre_right $bus_pre [expr {$pre_strap + 0.25}]
to_rail $vdd_strap [expr {$rwl_x + [lindex [pin rwl_driver vdd] 0]}] $vdd_right
to_rail $pre_strap [expr {$rwl_x + [lindex [pin rwl_driver pre] 0]}] $pre_right
via3 $pre_right $bus_pre
foreach y $bus_vss { to_rail $y [expr {$array_right - 0.1}] $vss_right }
foreach y $bus_vdd { to_rail $y [expr {$array_right - 0.1}] $vdd_right }
lassign [pin sense_timer read_go] xp yp
port metal3 [expr {$timer_x + $xp + 0.1}] [expr {$timer_y + $yp}] read_go

# the replica right of the timer, its four pins facing the timer's across the gap
lassign [size sense_timer] timer_width
set replica_x [expr {$timer_x + $timer_width + 1.0}]
set replica_y $bottom
if {$replica_x < $rwl_x + $rwl_width + 1.3} { error "the replica meets the read drivers" }
put replica $replica_x $replica_y
foreach net {pre_replica rbl_replica vdd vss} own {pre rbl_replica vdd vss} {
    set ya [expr {$timer_y + [lindex [pin sense_timer $net] 1]}]
    set yb [expr {$replica_y + [lindex [pin replica $own] 1]}]
    if {abs($ya - $yb) > 0.001} { error "the replica's $own does not face the timer's $net" }
    hstrap $ya [expr {$replica_x - 1.1}] [expr {$replica_x + 0.1}]
}

# supply ports on the rails
port metal4 $vdd_left [expr {$bottom + 1.0}] vdd
port metal4 $vss_left [expr {$bottom + 1.0}] vss

select top cell
save core
gds write ../core.gds
quit -noprompt
