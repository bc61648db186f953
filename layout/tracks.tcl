# Track bookkeeping, the one-transistor-a-row drawing and the gain cell, shared by
# the column, the replica and the sense timer. A net's segment on a track runs on
# into the next group of rows only while that group keeps the net on the same track,
# so one x can carry different nets further down.

set open_runs [dict create]
set run_count 0

proc set_tracks {map} {
    global track open_runs
    foreach key [dict keys $open_runs] {
        lassign [split $key ,] net x
        if {![dict exists $map $net] || [dict get $map $net] != $x} {
            dict unset open_runs $key
        }
    }
    set track $map
}

proc last_via {net x} {
    global open_runs runs
    return [lindex $runs([dict get $open_runs $net,$x]) end]
}

proc on_track {net x y} {
    global open_runs run_count runs
    set key $net,$x
    if {![dict exists $open_runs $key]} {
        incr run_count
        dict set open_runs $key $run_count
        set runs($run_count) [list $x]
    }
    lappend runs([dict get $open_runs $key]) $y
}

proc draw_runs {} {
    global runs run_count open_runs
    foreach id [array names runs] {
        set x [lindex $runs($id) 0]
        set ys [lsort -real [lrange $runs($id) 1 end]]
        rect metal2 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
    }
    array unset runs
    set open_runs [dict create]
}

proc reach {xt} {
    return [expr {$xt < 0.3 ? 0.195 : $xt}]
}

proc stub {net x1 x2 y} {
    global track
    set xt [reach [dict get $track $net]]
    set lo [expr {max($x1 + 0.15, min($xt, $x2 - 0.15))}]
    if {$x2 - $x1 < 0.4} { set lo [expr {($x1 + $x2) / 2.0}] }
    mcon $lo $y
    rect metal1 [expr {min($lo, $xt) - 0.16}] [expr {$y - 0.13}] [expr {max($lo, $xt) + 0.16}] [expr {$y + 0.13}]
    net_via $net $y
}

proc net_via {net y} {
    global track
    set xt [dict get $track $net]
    if {$xt < 0.3} {
        via1 0.195 $y
    } else {
        via1 $xt $y
        on_track $net $xt $y
    }
}

# One transistor a row, turned so that its gate runs across the column. The
# stripes and the gate each reach their net's track on metal1 at a level of
# their own, and the gate leaves upwards on li past the top stripe. The gate
# contact sits at the left end of the gate, or at the right end when asked.
set cursor 0.0
set centre 2.75
proc mos {kind w l above gate below {contact left}} {
    global cursor centre levels
    set cx $centre
    set kit [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set name [device $kit $w $l {topc 0}]
    set side [expr {$l / 2.0 + 0.145}]
    set cy [expr {$cursor - ($side + 0.55)}]
    set offset [place $name [expr {$contact eq "right" ? 270 : 90}] $cx $cy]
    set xg [expr {$cx + $offset}]
    set yg [expr {$cy + $side + 0.42}]
    rect locali [expr {$xg - 0.085}] $cy [expr {$xg + 0.085}] [expr {$yg + 0.085}]
    mcon $xg $yg
    global track
    set xt [reach [dict get $track $gate]]
    rect metal1 [expr {min($xg, $xt) - 0.16}] [expr {$yg - 0.13}] [expr {max($xg, $xt) + 0.16}] [expr {$yg + 0.13}]
    net_via $gate $yg
    set left [expr {$cx - $w / 2.0}]
    set right [expr {$cx + $w / 2.0}]
    stub $above $left $right [expr {$cy + $side}]
    stub $below $left $right [expr {$cy - $side}]
    set levels [list $yg [expr {$cy + $side}] [expr {$cy - $side}]]
    set cursor [expr {$cy - $l / 2.0 - 0.29 - 0.3}]
}

proc tap_row {kind net} {
    global cursor track
    set y [expr {$cursor - 0.35}]
    set x [dict get $track $net]
    if {$x < 0.3} { set x 0.75 }
    tap $kind $x $y
    stub $net [expr {$x - 0.2}] [expr {$x + 0.2}] $y
    set cursor [expr {$y - 0.5}]
}

# One gain cell at the row starting at y0, with the column's devices wn, wp and rd
# and its bitline tracks: the write pair, the read device, the storage node joined
# to the read gate, and the WBL and RBL contacts. Returns yn yp gn gp gr.
proc bitcell {y0} {
    global wn wp rd wbl_track rbl_track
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
    return [list $yn $yp $gn $gp $gr]
}
