# Gate G1/G2 cases of flipped cells in an assembly (tests/test_10_drc.py):
# a row tap, LEFT, RIGHT, tap of built cells (build/cells/<cn>/<cn>.mag,
# AXLE_BUILD), each item {cn orientation} placed by axle::array_place (the
# assembly builder's own placement, tcl/arrays.tcl), the RIGHT item placed
# DX, DY internal units off the place the builder gives it (0 0: abutted as
# the builder abuts it). The last tap abuts the moved item's boundary in
# x. Writes DIR/NAME.mag and DIR/NAME.gds. Run inside Magic with the axle
# package.
#
#   axle_case_flip NAME LEFT RIGHT DX DY DIR
proc axle_case_flip {name left right dx dy dir} {
    axle::pdk
    set tap [axle::tap_cellname]
    set geoms [dict create]
    foreach it [list [list $tap N] $left $right] {
        set cn [lindex $it 0]
        if {![dict exists $geoms $cn]} { dict set geoms $cn [axle::array_loadcell $cn] }
    }
    if {[lsearch -exact [magic::cellname list allcells] $name] >= 0} { magic::cellname delete $name }
    magic::load $name -quiet
    magic::units internal
    set x [axle::array_place $tap [dict get $geoms $tap] 0 N]
    lassign $left cn o
    set x [axle::array_place $cn [dict get $geoms $cn] $x $o]
    lassign $right cn o
    if {$dy == 0} {
        set x [axle::array_place $cn [dict get $geoms $cn] [expr {$x + $dx}] $o]
    } else {
        # moved in y: placed as the builder places (the orientation's getcell
        # option, the box at the boundary's lower-left), then checked
        lassign [dict get [axle::array_orients] $o] opt mname
        lassign [dict get $geoms $cn] fx1 fy1 fx2 fy2
        set x [expr {$x + $dx}]
        magic::box $x $dy $x $dy
        if {$opt eq ""} { magic::getcell $cn } else { magic::getcell $cn $opt }
        set want [list $x $dy [expr {$x + $fx2 - $fx1}] [expr {$dy + $fy2 - $fy1}]]
        if {[magic::instance list abutment] ne $want || [magic::instance list orientation] ne $mname} {
            error "case $name: $cn placed at [magic::instance list abutment] [magic::instance list orientation], not $want $mname"
        }
        magic::select clear
        set x [lindex $want 2]
    }
    axle::array_place $tap [dict get $geoms $tap] $x N
    magic::select top cell
    set here [pwd]
    cd $dir
    set rc [catch {
        magic::save $name
        magic::gds write $name
    } e]
    cd $here
    if {$rc} { error "case $name: $e" }
    return [list [file join $dir $name.mag] [file join $dir $name.gds]]
}
