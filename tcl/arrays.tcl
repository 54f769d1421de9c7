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
# number of site widths wide. Cells abut boundary to boundary in one row,
# all upright (a double-height cell is not flipped about x); "MY" is the
# mirror image about a vertical axis (Magic orientation h).
#
# The abutment array holds every ordered pair (left, right) of the items
# {cell, mirrored cell} for all cells of CNLIST side by side, so every cell
# is beside every cell (both orders, itself included) and beside its own
# mirror image (on either side). The pairs follow one Eulerian walk of the
# complete directed graph (with loops) on those items; the walk is cut into
# chunks no wider than the specification's block.tap_pitch_um (a chunk of
# one pair is kept whatever its width), consecutive chunks share their joint
# item so no pair is lost, and a tap cell stands at each row end and between
# chunks. Returns the name of the assembly. Procs run inside Magic.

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

# Place cell CN (boundary/geometry GEOM) with its boundary's lower-left at
# internal (X, 0), orientation N or MY; checks where Magic put it.
proc axle::array_place {cn geom x orient} {
    lassign $geom fx1 fy1 fx2 fy2 gx1 gy1 gx2 gy2
    magic::box $x 0 $x 0
    if {$orient eq "N"} {
        magic::getcell $cn
        set tx [expr {$x - $fx1}]
        set want [list [expr {$tx + $gx1}] [expr {-$fy1 + $gy1}] [expr {$tx + $gx2}] [expr {-$fy1 + $gy2}]]
    } else {
        magic::getcell $cn h
        set tx [expr {$x + $fx2}]
        set want [list [expr {$tx - $gx2}] [expr {-$fy1 + $gy1}] [expr {$tx - $gx1}] [expr {-$fy1 + $gy2}]]
    }
    set got [magic::box values]
    if {$got ne $want} {
        axle::fail "array: cell $cn placed at [axle::um $x] um ($orient) has bounding box $got, expected $want (internal units)"
    }
    magic::select clear
    return [expr {$x + ($fx2 - $fx1)}]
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
        lappend items [list $cn N] [list $cn MY]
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
