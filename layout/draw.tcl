# Drawing procedures shared by the core's layout scripts, all in microns.
# A script sources this from the project root, calls start_layout, draws into
# its top cell and ends with finish_layout, which flattens it and writes the GDS.

set root [pwd]

proc start_layout {name} {
    global top
    file mkdir build/layout/$name
    foreach old [glob -nocomplain build/layout/$name/*.mag build/layout/$name.gds] { file delete $old }
    cd build/layout/$name
    snap internal
    set top ${name}_draft
    load $top
}

proc finish_layout {name} {
    global top
    load $top
    select top cell
    expand
    flatten $name
    load $name
    select top cell
    save $name
    gds write ../$name.gds
    quit -noprompt
}

# drawing helpers, all in microns
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mcon {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}

# via1 with the extra metal1 across (stubs) or along (edge shields)
proc via1 {x y {along 0}} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$along} {
        rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    } else {
        rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    }
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc tap {kind x y} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff [expr {$x-0.205}] [expr {$y-0.205}] [expr {$x+0.205}] [expr {$y+0.205}]
    rect $cont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    mcon $x $y
}

# Devices come from the kit's generators, one cell per size. Each cell records
# where its channel and gate contact sit, so that instances are placed by the
# channel centre.
proc device {kind w l opts} {
    global geometry
    set name [string map {. p} "${kind}_w${w}_l${l}_[join $opts _]"]
    if {[info exists geometry($name)]} { return $name }
    load $name
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    foreach {key value} $opts { dict set p $key $value }
    sky130::sky130_fd_pr__${kind}_draw $p
    box -20um -20um 20um 20um
    select area nmos,pmos
    set channel [select bbox]
    select clear
    select area polycont
    set contact [select bbox]
    select clear
    # select bbox answers in internal units of 5 nm
    set scale 200.0
    set cy [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0 / $scale}]
    set gy [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0 / $scale}]
    set geometry($name) [list $cy $gy]
    save $name
    return $name
}

proc place {name orient cx cy} {
    global geometry top
    lassign $geometry($name) c0 g0
    load $top
    set offset [expr {$g0 - $c0}]
    if {$orient eq "0"} {
        box [um $cx] [um [expr {$cy - $c0}]] [um $cx] [um [expr {$cy - $c0}]]
    } elseif {$orient eq "270"} {
        box [um [expr {$cx + $c0}]] [um $cy] [um [expr {$cx + $c0}]] [um $cy]
        set offset [expr {-$offset}]
    } else {
        box [um [expr {$cx - $c0}]] [um $cy] [um [expr {$cx - $c0}]] [um $cy]
    }
    getcell $name $orient child 0 0
    select clear
    return $offset
}

proc label_at {layer x y net} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net FreeSans 0.1 0 0 0 c $layer
}

# A fingered device from the kit's generator, placed with its channel centred
# at (cx, cy). At L = 0.15 the generator alternates the gate contacts above and
# below the fingers, so each row of contacts gets an li strip of its own, and
# the strips reach out to xjoin where they are tied together. Returns the
# x of every source or drain stripe, left to right.
proc fingers {kind w l nf cx cy xjoin} {
    global top
    set name [device $kind $w $l [list nf $nf]]
    load $name
    box -20um -20um 20um 20um
    select area [expr {$kind eq "nfet_01v8" ? "ndiff" : "pdiff"}]
    set diff [select bbox]
    select clear
    set rows {}
    foreach {lo hi} {0 20 -20 0} {
        box -20um ${lo}um 20um ${hi}um
        select area polycont
        lappend rows [select bbox]
        select clear
    }
    load $top
    set x0 [expr {[lindex $diff 0] / 200.0}]
    set y0 [expr {([lindex $diff 1] + [lindex $diff 3]) / 400.0}]
    place $name 0 $cx $cy
    set dx [expr {$cx - $x0 - ([lindex $diff 2] / 200.0 - $x0) / 2.0}]
    set dy [expr {$cy - $y0}]
    foreach row $rows {
        lassign [lmap v $row {expr {$v / 200.0}}] left bottom right up
        set left [expr {min($left + $dx - 0.08, $xjoin - 0.085)}]
        set right [expr {max($right + $dx + 0.08, $xjoin + 0.085)}]
        rect locali $left [expr {$bottom + $dy}] $right [expr {$up + $dy}]
    }
    set ys [lmap row $rows {expr {([lindex $row 1] + [lindex $row 3]) / 400.0 + $dy}}]
    rect locali [expr {$xjoin - 0.085}] [expr {[lindex $ys 1] - 0.085}] [expr {$xjoin + 0.085}] [expr {[lindex $ys 0] + 0.085}]
    set pitch [expr {(([lindex $diff 2] - [lindex $diff 0]) / 200.0 - 0.29) / $nf}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + $dx + 0.145 + $k * $pitch}]
    }
    return $xs
}
