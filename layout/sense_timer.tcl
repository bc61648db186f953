# Coop sense timer, run from the project root
#
# Drawn as the column's periphery is: one transistor a row with its gate across
# the cell, every net on a metal2 track of its own, PMOS above and NMOS below.
# The cell is drawn with y down from 0, in the macro's y when the timer sits
# below the read wordline drivers with its bottom level with the column's, and
# moved up at the end so that its corner sits at the origin.

source layout/draw.tcl
source layout/tracks.tcl
start_layout sense_timer

set nets {read_go pre sae vss vdd d1 d2 d3 d4 pren mid pre_replica det saeb e1 e2 releaseb hold tie release pren_array mid_array rbl_replica}
set tracks [dict create]
set x 1.2
foreach net $nets {
    dict set tracks $net $x
    set x [expr {$x + 0.48}]
}
set width [expr {$x - 0.48 + 0.88}]
set well_left 0.7
set well_right [expr {$width - 0.7}]
set bottom -71.165

set dummy_levels {}

proc well {top bottom} {
    global well_left well_right
    rect nwell $well_left $bottom $well_right $top
}

# A pin is a metal3 bus from its track to one edge, or across the cell.
proc pin {net y side} {
    global track width pins
    set x [dict get $track $net]
    set left [expr {$side eq "right" ? $x - 0.165 : 0}]
    set right [expr {$side eq "left" ? $x + 0.165 : $width}]
    rect metal3 $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
    via2 $x $y
    on_track $net $x $y
    lappend pins $net [expr {$side eq "right" ? $width - 0.1 : 0.1}] $y
}

set_tracks $tracks
set centre 7.0
set pins {}

# Each stage's PMOS and NMOS sit in adjacent rows, and the stages alternate
# between PMOS-first and NMOS-first, so that two PMOS rows share a well and
# every stage's output stays a few rows long. The slow stages drive little
# more than the next gate that way. A tap sits on the supply track beside each
# source row.
set in_well 0
proc row {kind args} {
    global cursor in_well wtop levels tracks
    if {$kind eq "p" && !$in_well} {
        set wtop $cursor
        set in_well 1
    } elseif {$kind eq "n" && $in_well} {
        well [expr {$wtop - 0.06}] [expr {$cursor + 0.05}]
        set cursor [expr {$cursor - 0.3}]
        set in_well 0
    }
    mos $kind {*}$args
    lassign $args w l above gate below
    set supply [expr {$kind eq "p" ? "vdd" : "vss"}]
    if {$below eq $supply && $w <= 3} {
        tap [expr {$kind eq "p" ? "n" : "p"}] [dict get $tracks $supply] [lindex $levels 2]
    }
}
set stage 0
proc stage {pmos nmos} {
    global stage
    if {$stage % 2 == 0} {
        row p {*}$pmos
        row n {*}$nmos
    } else {
        row n {*}$nmos
        row p {*}$pmos
    }
    incr stage
}

set cursor -0.9

# release delay
stage {0.42 0.5 d1 read_go vdd} {0.42 0.5 d1 read_go vss}
stage {0.42 0.5 d2 d1 vdd} {0.42 0.5 d2 d1 vss}
stage {0.42 0.5 d3 d2 vdd} {0.42 0.5 d3 d2 vss}
stage {0.42 0.5 d4 d3 vdd} {0.42 0.5 d4 d3 vss}

# replica read
stage {1 0.15 pren read_go vdd} {1 0.15 pren read_go mid}
stage {1 0.15 pren d4 vdd} {1 0.15 vss d4 mid}
stage {2 0.15 pre_replica pren vdd} {1 0.15 pre_replica pren vss}

# detector and SAE buffer
stage {1 0.15 det rbl_replica vdd} {0.42 0.15 det rbl_replica vss}
stage {1.5 0.15 saeb det vdd} {0.75 0.15 saeb det vss}
stage {6 0.15 sae saeb vdd} {3 0.15 sae saeb vss}

# release delay after SAE
stage {0.42 0.5 e1 sae vdd} {0.42 0.5 e1 sae vss}
stage {0.42 0.5 e2 e1 vdd} {0.42 0.5 e2 e1 vss}

# one-shot release
stage {0.84 0.15 releaseb read_go vdd} {0.84 0.15 releaseb read_go tie}
stage {0.84 0.15 releaseb e2 hold} {0.84 0.15 tie e2 vss}
stage {0.84 0.15 hold release vdd} {0.84 0.15 tie release vss}
stage {0.84 0.15 release releaseb vdd} {0.42 0.15 release releaseb vss}

# array read
stage {1 0.15 pren_array pre_replica vdd} {1 0.15 pren_array pre_replica mid_array}
stage {1 0.15 pren_array releaseb vdd} {1 0.15 mid_array releaseb vss}
stage {6 0.15 pre pren_array vdd} {6 0.15 pre pren_array vss}
if {$in_well} {
    well [expr {$wtop - 0.06}] [expr {$cursor + 0.05}]
}
puts "sense_timer: devices end at $cursor"
if {$cursor - 0.3 < $bottom} { error "sense_timer: devices end at $cursor, below the cell" }

# Pins at the levels of the column's buses (pre, vdd, vss, sae) and of the
# replica's pins (pre_replica, rbl_replica, vdd, vss), so that the straps run
# straight. The vss track runs on to the bottom, level with the column's.
pin read_go -0.4 left
pin rbl_replica -5.02 right
pin pre -19.85 left
pin pre_replica -19.85 right
pin vdd -21.55 both
pin vss -27.105 both
pin sae -37.965 left
on_track vss [dict get $tracks vss] [expr {$bottom + 0.16}]

load $top
draw_runs

# Flattened, moved so that the corner sits at the origin, and labelled there,
# as the labels must be the top cell's own.
select top cell
expand
flatten sense_timer
load sense_timer
select top cell
select area
move n [um [expr {-$bottom}]]
select clear
foreach {net x y} $pins {
    label_at metal3 $x [expr {$y - $bottom}] $net
}
puts "sense_timer: width $width, pins $pins"
save sense_timer
gds write ../sense_timer.gds
quit -noprompt
