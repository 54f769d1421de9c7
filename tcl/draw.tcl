# draw.tcl -- drawing primitives used by the cell recipes, inside Magic.
# Coordinates are in um (cell coordinates); every value must sit on the
# 0.005 um manufacturing grid (axle::u fails otherwise). Contact and via
# sizes and enclosures come from tcl/rules.tcl by the kit's rule names.
#
# Table of call cases (as Magic's own Tcl keeps one per proc):
#   axle::d::rect    LAYER X1 Y1 X2 Y2          paint one rectangle
#   axle::d::mcon    X Y ?h|v?                  li1-met1 contact + met1 pad
#   axle::d::via1    X Y                         met1-met2 via + both pads
#   axle::d::stack   X Y                         mcon and via1 at one point
#   axle::d::device  NAME TYPE W PAD GX EDGEY    one transistor from the
#                                                kit's device generator
#   axle::d::pin     NET X Y CLASS               li1 pin shape on the grid
#   axle::d::frame   CELL WIDTH                  rails, n-well, boundary, body

namespace eval axle::d {
    variable devcache [dict create]
    variable devices  [dict create]
    namespace export rect mcon via1 stack hwire vwire device dev pin label_port label_node frame maskhint
}

proc axle::d::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        axle::fail "empty $layer rectangle ($x1 $y1 $x2 $y2)"
    }
    box [axle::u $x1] [axle::u $y1] [axle::u $x2] [axle::u $y2]
    paint $layer
}

# Half-size helpers (um).
proc axle::d::half {name} { return [expr {[axle::rule $name] / 2.0}] }
proc axle::d::r5 {v} { return [expr {round($v / 0.005) * 0.005}] }

# An mcon at (x,y) with its met1 pad. The pad has the larger enclosure
# (m1.5) along the given direction: h (along x) or v (along y). The li1
# under it must be drawn by the caller.
proc axle::d::mcon {x y {dir h}} {
    set c [axle::d::half ct.1]
    set a [expr {$c + [axle::rule m1.4]}]
    set b [expr {$c + [axle::rule m1.5]}]
    if {$dir eq "h"} { set ex $b; set ey $a } else { set ex $a; set ey $b }
    rect metal1 [r5 [expr {$x-$ex}]] [r5 [expr {$y-$ey}]] [r5 [expr {$x+$ex}]] [r5 [expr {$y+$ey}]]
    rect viali [r5 [expr {$x-$c}]] [r5 [expr {$y-$c}]] [r5 [expr {$x+$c}]] [r5 [expr {$y+$c}]]
}

# A via1 at (x,y) with met1 and met2 pads: the larger enclosures (via.5a,
# m2.5) along y, the smaller (via.4a, m2.4) along x.
proc axle::d::via1 {x y {rot ""}} {
    set c [axle::d::half via.1a]
    # Magic draws via1 with the cut's border (via.4a) included
    set cb [expr {$c + [axle::rule via.4a]}]
    set ex1 [expr {$c + [axle::rule via.4a]}]
    set ey1 [expr {$c + [axle::rule via.5a]}]
    if {$rot eq "r"} { lassign [list $ey1 $ex1] ex1 ey1 }
    rect metal1 [r5 [expr {$x-$ex1}]] [r5 [expr {$y-$ey1}]] [r5 [expr {$x+$ex1}]] [r5 [expr {$y+$ey1}]]
    set ex2 [expr {$c + [axle::rule m2.4]}]
    set ey2 [expr {$c + [axle::rule m2.5]}]
    if {$rot eq "r"} { lassign [list $ey2 $ex2] ex2 ey2 }
    rect metal2 [r5 [expr {$x-$ex2}]] [r5 [expr {$y-$ey2}]] [r5 [expr {$x+$ex2}]] [r5 [expr {$y+$ey2}]]
    rect via1 [r5 [expr {$x-$cb}]] [r5 [expr {$y-$cb}]] [r5 [expr {$x+$cb}]] [r5 [expr {$y+$cb}]]
}

proc axle::d::stack {x y} {
    mcon $x $y v
    via1 $x $y
}

# Wires: a rectangle of LAYER of width W centred on a horizontal or
# vertical line.
# (square ends: the wire runs half its width past each end point, so that
# two wires meeting at a point leave no notch)
proc axle::d::hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [r5 [expr {min($x1,$x2)-$h}]] [r5 [expr {$y-$h}]] [r5 [expr {max($x1,$x2)+$h}]] [r5 [expr {$y+$h}]]
}
proc axle::d::vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [r5 [expr {$x-$h}]] [r5 [expr {min($y1,$y2)-$h}]] [r5 [expr {$x+$h}]] [r5 [expr {max($y1,$y2)+$h}]]
}

# One transistor from the kit's device generator (magic::gencell), placed
# with its gate centred on x = GX. PAD is top or bot: the side of the
# poly contact. EDGEY is the y of the diffusion edge on the pad's side
# (diffusion top for a top pad, bottom for a bottom pad), so that pads of
# one row line up whatever the width. Returns (and records under NAME) a
# dict of the device's geometry in cell coordinates.
proc axle::d::device {name type w pad gx edgey} {
    variable devcache
    variable devices
    set model [axle::spec template devices [expr {$type eq "n" ? "nfet" : "pfet"}]]
    set l [axle::spec template devices l_um]
    set wmin [axle::spec template devices [expr {$type eq "n" ? "nfet_w_min_um" : "pfet_w_min_um"}]]
    if {$w < $wmin} { axle::fail "device $name: W $w um below the floor $wmin um" }
    set key [list $type $w $pad]
    if {![dict exists $devcache $key]} {
        set gen sky130::${model}
        set par [dict merge [${gen}_defaults] [list w $w l $l nf 1 m 1 guard 0 \
            viasrc 0 viadrn 0 viagate 0 full_metal 0 \
            topc [expr {$pad eq "top"}] botc [expr {$pad eq "bot"}]]]
        # gencell never calls the check: call it and fail on any change.
        set chk [${gen}_check $par]
        foreach k {w l nf topc botc} {
            if {[dict get $chk $k] != [dict get $par $k]} {
                axle::fail "device $name: generator check changed $k from [dict get $par $k] to [dict get $chk $k]"
            }
        }
        set before [cellname list allcells]
        box 0 0 0 0
        magic::gencell $gen axle_tmp_dev {*}$chk
        set new {}
        foreach c [cellname list allcells] { if {$c ni $before} { lappend new $c } }
        if {[llength $new] != 1} { axle::fail "device $name: generator made [llength $new] cells" }
        select cell axle_tmp_dev
        delete
        select clear
        dict set devcache $key [lindex $new 0]
    }
    set def [dict get $devcache $key]
    # Geometry of the generator's device about its origin (read off the
    # generated cells, see docs/DESIGN.md): diffusion centre offset and
    # pad position.
    set off [expr {$type eq "n" ? 0.155 : 0.18}]
    set gap [expr {$type eq "n" ? 0.11 : 0.155}]
    if {$pad eq "top"} {
        set oy [expr {$edgey - $w/2.0 + $off}]
        set d1 [expr {$edgey - $w}]; set d2 $edgey
        set p1 [expr {$edgey + $gap}]; set p2 [expr {$edgey + $gap + 0.33}]
    } else {
        set oy [expr {$edgey + $w/2.0 - $off}]
        set d1 $edgey; set d2 [expr {$edgey + $w}]
        set p2 [expr {$edgey - $gap}]; set p1 [expr {$edgey - $gap - 0.33}]
    }
    set oy [r5 $oy]
    getcell $def child 0 0 parent [axle::u $gx] [axle::u $oy]
    select clear
    set pc [expr {($p1 + $p2) / 2.0}]
    set g [dict create name $name type $type w $w gx $gx \
        diff [list [expr {$gx-0.365}] $d1 [expr {$gx+0.365}] $d2] \
        sl [expr {$gx-0.22}] sr [expr {$gx+0.22}] \
        stripe [list [expr {$d1-0.02}] [expr {$d2+0.02}]] \
        padpoly [list [expr {$gx-0.165}] $p1 [expr {$gx+0.165}] $p2] \
        channel [list [expr {$gx-[axle::spec template devices l_um]/2.0}] $d1 [expr {$gx+[axle::spec template devices l_um]/2.0}] $d2] \
        padli [list [expr {$gx-0.165}] [expr {$pc-0.085}] [expr {$gx+0.165}] [expr {$pc+0.085}]] \
        pady $pc]
    dict set devices $name $g
    return $g
}
proc axle::d::dev {name args} {
    variable devices
    return [dict get $devices $name {*}$args]
}

# A signal pin: li1 enclosing one whole mcon-sized square centred on a
# point of the sky130_fd_sc_hd li1 track grid, labelled as a port.
proc axle::d::pin {net x y class} {
    set g [axle::spec template pin_access_grid_um]
    set i [expr {($x - [dict get $g x0]) / [dict get $g dx]}]
    set j [expr {($y - [dict get $g y0]) / [dict get $g dy]}]
    if {abs($i - round($i)) > 1e-6 || abs($j - round($j)) > 1e-6} {
        axle::fail "pin $net at ($x, $y) is off the li1 track grid"
    }
    set c [expr {[dict get $g via] / 2.0}]
    rect locali [r5 [expr {$x-$c}]] [r5 [expr {$y-$c}]] [r5 [expr {$x+$c}]] [r5 [expr {$y+$c}]]
    label_port $net locali $x $y $class signal
}

# Label a port on LAYER at (x,y) (a point inside the shape). The class and
# use are set on the port by its name: without one, Magic sets them on the
# first label under the box (VPB's point is VPWR's).
proc axle::d::label_port {net layer x y class use} {
    variable portorder
    set c [axle::u 0.005]
    box [axle::u $x] [axle::u $y] [axle::u $x] [axle::u $y]
    label $net c $layer
    port make
    port $net class $class
    port $net use $use
}
proc axle::d::label_node {net layer x y} {
    box [axle::u $x] [axle::u $y] [axle::u $x] [axle::u $y]
    label $net c $layer
}

# The template of the specification, section 2: rails on met1 (with li1
# under them for contacts), the n-well straddling the middle rail, the
# p-well body marker and the boundary (FIXED_BBOX).
proc axle::d::frame {width} {
    variable devices
    variable maskhints
    set devices [dict create]
    set maskhints [dict create]
    set h [axle::spec template cell_height_um]
    set rw [axle::spec template rails width_um]
    set hr [expr {$rw / 2.0}]
    foreach y [axle::spec template rails VGND_y_um] {
        rect metal1 0 [r5 [expr {$y-$hr}]] $width [r5 [expr {$y+$hr}]]
    }
    foreach y [axle::spec template rails VPWR_y_um] {
        rect metal1 0 [r5 [expr {$y-$hr}]] $width [r5 [expr {$y+$hr}]]
    }
    lassign [axle::spec template nwell_covers_y_um] n1 n2
    set ov [axle::spec template nwell_side_overhang_um]
    rect nwell [expr {-$ov}] $n1 [expr {$width+$ov}] $n2
    # Labels: VGND on both outer rails, VPWR on the middle one (the two
    # VGND rails are joined by name only inside a cell).
    set ymid [lindex [axle::spec template rails VPWR_y_um] 0]
    set xm [r5 [expr {$width/2.0}]]
    foreach y [axle::spec template rails VGND_y_um] {
        label_port VGND metal1 $xm $y inout ground
    }
    label_port VPWR metal1 $xm $ymid inout power
    label_port VPB nwell $xm $ymid inout power
    # FIXED_BBOX: the abutment box, from which areaid.standardc is made.
    property FIXED_BBOX "0 0 [axle::u $width] [axle::u $h]"
}

# A Magic mask hint: LAYER (nsdm, psdm) written into the GDS over the
# rectangle (um) besides what Magic grows around the diffusions. Kept until
# the cell is flattened (flatten drops the hints of the cell it flattens);
# axle::finish_cell sets them on the finished cell (property MASKHINTS_<L>).
proc axle::d::maskhint {layer x1 y1 x2 y2} {
    variable maskhints
    dict lappend maskhints [string toupper $layer] [r5 $x1] [r5 $y1] [r5 $x2] [r5 $y2]
}
