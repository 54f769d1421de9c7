# arrays.tcl -- the assemblies the sign-off gates run on (the specification,
# section 11: each gate runs on every cell placed between two tap cells and
# on an abutment array).
#
#   axle::array_between_taps CN DIR   -> DIR/taps__CN.mag, DIR/taps__CN.gds
#   axle::array_abut CNLIST DIR       -> DIR/abut__<cells>.mag, .gds
#
# Cells are read from build/cells/<cn>/<cn>.mag (axle::builddir). Each cell's
# boundary is its FIXED_BBOX (the areaid.standardc rectangle of the
# specification, section 2); it must be cell_height_um high and a whole
# number of site widths wide. Cells abut boundary to boundary in one row
# (the boundary's lower edge on y = 0), in one of four orientations, named
# as OpenDB names them:
#   N     upright (R0; Magic: no orientation, reported "0")
#   MY    mirrored about its vertical axis (FN; Magic "h", reported "0h")
#   MX    flipped about its horizontal axis (FS; Magic "v", reported
#         "180h"): the rails of the specification, section 2, are
#         symmetric about the middle rail (VGND, VPWR, VGND), so a flipped
#         cell keeps its rails in line with its neighbours'
#   R180  both (S; Magic "180", reported "180")
# The LEF's SYMMETRY X Y (the specification, section 4) lets a placer use
# all four: MX in the flipped rows, R180 where it also mirrors a cell there.
#
# The abutment array holds every ordered pair (left, right) of the items
# {cell N, cell MY, cell MX, cell R180} for all cells of CNLIST side by
# side, so every cell is beside every cell in every orientation (both
# orders, itself included) and beside each of its own mirror images (on
# either side): with the three spine cells, 12 items and 144 pairs. The
# pairs follow one Eulerian walk of the complete directed graph (with loops)
# on those items; the walk is cut into chunks no wider than the
# specification's block.tap_pitch_um (a chunk of one pair is kept whatever
# its width), consecutive chunks share their joint item so no pair is lost,
# and an upright tap cell (N) stands at each row end and between chunks. The
# row is written to DIR/abut__<cells>.row, one `<cell> <orientation>` per
# line, for G3 (axle::lvs_array) and the tests. The assembly of a cell
# between two taps holds tap, cell and tap, all upright (the flipped and
# mirrored taps stand beside every cell in the abutment array). Returns the
# name of the assembly. Procs run inside Magic.

# The tap cell of the specification's physical cells.
proc axle::tap_cellname {} {
    set t [lsearch -inline -glob [axle::spec cells physical] dpl_tap_*]
    if {$t eq ""} { axle::fail "specification cells.physical names no dpl_tap_* cell" }
    return $t
}

# Load build/cells/CN/CN.mag and return {fllx flly furx fury gllx glly gurx gury}
# (boundary and geometry bounding boxes, internal units).
proc axle::array_loadcell {cn} {
    set mag [axle::builddir cells $cn $cn.mag]
    if {![file readable $mag]} { axle::fail "array: missing file $mag (cell $cn)" }
    # loaded by its path, so that the assembly's use lines name the file
    if {[lsearch -exact [magic::cellname list allcells] $cn] < 0} {
        if {[catch {magic::load [file normalize $mag] -quiet} e]} { axle::fail "array: could not load $mag: $e" }
    } else {
        magic::load $cn
    }
    set fb [magic::property FIXED_BBOX]
    if {[llength $fb] != 4} {
        axle::fail "array: cell $cn ($mag) has no FIXED_BBOX boundary (areaid.standardc), got '$fb'"
    }
    lassign $fb x1 y1 x2 y2
    set h [axle::u [axle::spec template cell_height_um]]
    set s [axle::u [axle::spec template site width_um]]
    if {$y2 - $y1 != $h} {
        axle::fail "array: cell $cn ($mag) boundary height [axle::um [expr {$y2 - $y1}]] um, not [axle::spec template cell_height_um] um"
    }
    if {($x2 - $x1) <= 0 || ($x2 - $x1) % $s != 0} {
        axle::fail "array: cell $cn ($mag) boundary width [axle::um [expr {$x2 - $x1}]] um is not a whole number of [axle::spec template site width_um] um sites"
    }
    set units [magic::units]
    magic::units internal
    magic::select top cell
    set g [magic::box values]
    magic::select clear
    magic::units $units
    return [concat $fb $g]
}

# The orientations of an assembly item: name -> {Magic getcell option,
# Magic's own name for it (`instance list orientation`), mirror x, mirror y}.
proc axle::array_orients {} {
    return {
        N    {{}  0    0 0}
        MY   {h   0h   1 0}
        MX   {v   180h 0 1}
        R180 {180 180  1 1}
    }
}

# Place cell CN (boundary/geometry GEOM) with its boundary's lower-left at
# internal (X, 0) in orientation ORIENT (axle::array_orients); checks where
# Magic put it: the instance's orientation as Magic reports it, its
# boundary (`instance list abutment`) X 0 X+w h, and its geometry's
# bounding box, each transformed by the orientation.
proc axle::array_place {cn geom x orient} {
    lassign $geom fx1 fy1 fx2 fy2 gx1 gy1 gx2 gy2
    set os [axle::array_orients]
    if {![dict exists $os $orient]} {
        axle::fail "array: cell $cn: unknown orientation '$orient' (one of [join [dict keys $os] {, }])"
    }
    lassign [dict get $os $orient] opt mname mx my
    magic::box $x 0 $x 0
    if {$opt eq ""} { magic::getcell $cn } else { magic::getcell $cn $opt }
    # the cell's boundary goes to X .. X+w, 0 .. h: a point u of the cell
    # maps to X + (u - fx1) upright, X + (fx2 - u) mirrored; likewise in y
    set w [expr {$fx2 - $fx1}]
    set h [expr {$fy2 - $fy1}]
    if {$mx} {
        set xs [list [expr {$x + $fx2 - $gx2}] [expr {$x + $fx2 - $gx1}]]
    } else {
        set xs [list [expr {$x + $gx1 - $fx1}] [expr {$x + $gx2 - $fx1}]]
    }
    if {$my} {
        set ys [list [expr {$fy2 - $gy2}] [expr {$fy2 - $gy1}]]
    } else {
        set ys [list [expr {$gy1 - $fy1}] [expr {$gy2 - $fy1}]]
    }
    set want [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
    set got [magic::box values]
    if {$got ne $want} {
        axle::fail "array: cell $cn placed at [axle::um $x] um ($orient) has bounding box $got, expected $want (internal units)"
    }
    set go [magic::instance list orientation]
    if {$go ne $mname} {
        axle::fail "array: cell $cn placed at [axle::um $x] um ($orient) has Magic orientation '$go', expected '$mname'"
    }
    set ga [magic::instance list abutment]
    set wa [list $x 0 [expr {$x + $w}] $h]
    if {$ga ne $wa} {
        axle::fail "array: cell $cn placed at [axle::um $x] um ($orient) has boundary $ga, expected $wa (internal units)"
    }
    magic::select clear
    return [expr {$x + $w}]
}

# Build cell NAME from the item list ITEMS ({cn orient} ...) in one row,
# save NAME.mag and NAME.gds in DIR.
proc axle::array_build {name items dir} {
    axle::pdk
    set dir [file normalize $dir]
    file mkdir $dir
    set geoms [dict create]
    foreach it $items {
        set cn [lindex $it 0]
        if {![dict exists $geoms $cn]} { dict set geoms $cn [axle::array_loadcell $cn] }
    }
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} {
        magic::cellname delete $name
    }
    foreach ext {mag gds} { file delete -force [file join $dir $name.$ext] }
    magic::load $name -quiet
    set units [magic::units]
    magic::units internal
    set x 0
    foreach it $items {
        lassign $it cn orient
        set x [axle::array_place $cn [dict get $geoms $cn] $x $orient]
    }
    magic::units $units
    magic::select top cell
    set h [axle::u [axle::spec template cell_height_um]]
    magic::property FIXED_BBOX "0 0 $x $h"
    axle::magic_check_loaded $name
    set here [pwd]
    cd $dir
    set rc [catch {
        magic::save $name
        magic::gds write $name
    } e]
    cd $here
    if {$rc} { axle::fail "array $name: could not write $dir/$name.mag or .gds: $e" }
    foreach ext {mag gds} {
        if {![file readable [file join $dir $name.$ext]]} { axle::fail "array $name: Magic wrote no $dir/$name.$ext" }
    }
    return $name
}

proc axle::array_between_taps {cn dir} {
    set tap [axle::tap_cellname]
    set name "taps__$cn"
    axle::array_build $name [list [list $tap N] [list $cn N] [list $tap N]] $dir
    return $name
}

# An Eulerian walk over every ordered pair of ITEMS (loops included), as a
# list of items whose consecutive pairs are exactly those pairs, each once.
proc axle::array_pair_walk {items} {
    set n [llength $items]
    # Hierholzer on the complete directed graph with loops (every vertex has
    # in-degree = out-degree = n, so an Eulerian circuit exists)
    for {set i 0} {$i < $n} {incr i} { set next($i) 0 }
    set stack [list 0]
    set walk {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {$next($v) < $n} {
            set w $next($v)
            incr next($v)
            lappend stack $w
        } else {
            lappend walk $v
            set stack [lrange $stack 0 end-1]
        }
    }
    set out {}
    foreach v [lreverse $walk] { lappend out [lindex $items $v] }
    return $out
}

proc axle::array_abut {cnlist dir} {
    if {[llength $cnlist] == 0} { axle::fail "array_abut: no cells" }
    set tap [axle::tap_cellname]
    set items {}
    foreach cn $cnlist {
        foreach o [dict keys [axle::array_orients]] { lappend items [list $cn $o] }
    }
    set walk [axle::array_pair_walk $items]
    # widths for chunking
    set width [dict create]
    foreach cn [concat $cnlist [list $tap]] {
        lassign [axle::array_loadcell $cn] x1 - x2
        dict set width $cn [expr {$x2 - $x1}]
    }
    set pitch [axle::u [axle::spec block tap_pitch_um]]
    set row [list [list $tap N]]
    set chunk [list [lindex $walk 0]]
    set cw [dict get $width [lindex $walk 0 0]]
    foreach it [lrange $walk 1 end] {
        set w [dict get $width [lindex $it 0]]
        if {[llength $chunk] >= 2 && $cw + $w > $pitch} {
            # close the chunk; the next one starts again with its last item
            lappend row {*}$chunk [list $tap N]
            set chunk [list [lindex $chunk end]]
            set cw [dict get $width [lindex $chunk end 0]]
        }
        lappend chunk $it
        incr cw $w
    }
    lappend row {*}$chunk [list $tap N]
    set name "abut__[join $cnlist __]"
    axle::array_build $name $row $dir
    # the row, one item (cell orientation) per line, for the tests
    set t ""
    foreach it $row { append t "[join $it { }]\n" }
    axle::write_atomic [file join [file normalize $dir] $name.row] $t
    return $name
}
