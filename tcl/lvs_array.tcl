# lvs_array.tcl -- gate G3 on the assemblies of the specification, section
# 11 (each cell between two taps, the abutment array): netgen LVS of the
# assembly's extraction against a reference written from the cells'
# reference schematics.
#
#   axle::lvs_array NAME DIR REPORT      (in Magic)
#
# NAME is an assembly of arrays.tcl in DIR (NAME.mag; the abutment array's
# items are read from NAME.row, a `taps__CN` assembly is tap, CN, tap). The
# assembly is flattened without its labels into a copy, and the copy gets a
# port on each rail net (VGND and VPWR, on the first cell's rails) and one
# port per signal pin of every item, named `i<k>_<PIN>` (k the item's place
# in the row, from 0), put on the pin's li1 shape taken from the cell's LEF,
# transformed by the item's orientation (axle::array_orients: x mirrored
# about the cell's middle for MY and R180, y for MX and R180). The
# reference does not change with the orientation (a flipped cell holds the
# same devices and nets); the labels do, so a row file that names an item's
# orientation wrongly puts its labels on other shapes and the comparison
# fails. The extraction of the copy is compared by
# axle::lvs with
#   .subckt NAME VGND VPWR i0_<pin> ...
#   every device of every item's reference schematic, internal nets named
#   i<k>_<net>; VPB on VPWR and VNB on VGND, as the row's one n-well and one
#   substrate, tied by the taps, make them (the taps' 0-ohm ties drop out).
# A short between neighbours, a pin cut or moved by abutment, a rail that
# does not run through, or a well that no tap ties fails the comparison.
# The report is axle::lvs's. REPORT (and its netgen folder) is deleted
# first, before any input is checked; a run that stops before netgen (a
# missing assembly, row file, LEF or reference schematic, a failed
# extraction) writes a fail report with its reason and raises the error.

proc axle::lvs_array_items {name dir} {
    if {[regexp {^taps__(.+)$} $name -> cn]} {
        set tap [axle::tap_cellname]
        return [list [list $tap N] [list $cn N] [list $tap N]]
    }
    set row [file join $dir $name.row]
    if {![file readable $row]} { axle::fail "lvs_array $name: missing row file $row" }
    set items {}
    foreach l [split [string trim [axle::read_file $row]] \n] {
        if {[llength $l] != 2 || ![dict exists [axle::array_orients] [lindex $l 1]]} {
            axle::fail "lvs_array $name: unparsed line '$l' in $row"
        }
        lappend items $l
    }
    return $items
}

# The first li1 rectangle of each signal pin of CN's LEF: dict pin -> {x1 y1 x2 y2} (um).
proc axle::lvs_array_pins {cn} {
    set lef [file join [axle::viewdir lef] $cn.lef]
    if {![file readable $lef]} { axle::fail "lvs_array: missing LEF $lef (cell $cn)" }
    set pins [dict create]
    set pin ""; set layer ""
    foreach l [split [axle::read_file $lef] \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $l -> p]} { set pin $p; set layer ""; continue }
        if {[regexp {^\s*END\s+(\S+)} $l -> p] && $p eq $pin} { set pin ""; continue }
        if {$pin eq ""} continue
        if {[regexp {^\s*LAYER\s+(\S+)} $l -> ly]} { set layer $ly; continue }
        if {$layer eq "li1" && ![dict exists $pins $pin] &&
            [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> a b c d]} {
            dict set pins $pin [list $a $b $c $d]
        }
    }
    return $pins
}

# Devices of CELL's reference schematic: list of {name nodes rest} with the
# subcircuit's port list; continuation lines joined.
proc axle::lvs_array_ref_cell {cn} {
    lassign [axle::split_cn $cn] name drive
    set ref [file join [axle::root] cells $name $cn.ref.spice]
    if {![file readable $ref]} { axle::fail "lvs_array: missing reference schematic $ref" }
    set lines {}
    foreach l [split [axle::read_file $ref] \n] {
        if {[regexp {^\s*\+(.*)$} $l -> more] && [llength $lines]} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $l
        }
    }
    set ports {}; set devs {}; set in 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] == 0 || [string index [lindex $w 0] 0] eq "*"} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $cn} { set ports [lrange $w 2 end]; set in 1; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in} continue
        switch -- [string index $k 0] {
            x { # Xname d g s b model params
                lappend devs [list [lindex $w 0] [lrange $w 1 4] [lrange $w 5 end]] }
            r { lappend devs [list [lindex $w 0] [lrange $w 1 2] [lrange $w 3 end]] }
            default { axle::fail "lvs_array: unparsed element '$l' in $ref" }
        }
    }
    if {$ports eq ""} { axle::fail "lvs_array: no '.subckt $cn' line in $ref" }
    return [list $ports $devs]
}

proc axle::lvs_array_reference {name items sigports} {
    set rails {VGND VPWR}
    set wells {VPB VPWR VNB VGND}
    set t "* $name -- reference of the assembly, written by axle::lvs_array from the\n"
    append t "* cells' reference schematics (cells/<cell>/<cn>.ref.spice)\n"
    append t ".subckt $name [join [concat $rails $sigports] { }]\n"
    set k 0
    foreach it $items {
        lassign $it cn orient
        lassign [axle::lvs_array_ref_cell $cn] ports devs
        set ties [lmap {a b} [axle::ties $cn] {lsort [list $a $b]}]
        foreach d $devs {
            lassign $d dn nodes rest
            # a tap's tie of a rail to its well: the row's wells are one net each
            if {[string match -nocase r* $dn] && [lsort $nodes] in $ties} continue
            set nn {}
            foreach n $nodes {
                if {[dict exists $wells $n]} { set n [dict get $wells $n] }
                if {$n in $rails} { lappend nn $n } else { lappend nn "i${k}_$n" }
            }
            append t "[string index $dn 0]i${k}_[string range $dn 1 end] [join $nn { }] [join $rest { }]\n"
        }
        incr k
    }
    append t ".ends $name\n"
    return $t
}

proc axle::lvs_array {name dir report} {
    axle::lvs_clear $report
    if {[catch {axle::lvs_array_prepare $name $dir} res opts]} {
        set msg [string map {"axle: " ""} [lindex [split $res \n] 0]]
        axle::gate_report $report [axle::lvs_judge $name "" "" $name "" $msg]
        return -options $opts $res
    }
    lassign $res lay ref
    return [axle::lvs $name $lay $ref $name $report]
}

# Flatten, label and extract the assembly NAME of DIR; write its layout
# netlist NAME.lvs.spice and its reference NAME.ref.spice into DIR and
# return both paths.
proc axle::lvs_array_prepare {name dir} {
    # the kit first: with no kit Magic runs on its built-in technology
    axle::pdk
    set dir [file normalize $dir]
    # the netlists of an earlier run are never compared
    file delete -force [file join $dir $name.lvs.spice] [file join $dir $name.ref.spice]
    set mag [file join $dir $name.mag]
    if {![file readable $mag]} { axle::fail "lvs_array $name: missing file $mag" }
    set items [axle::lvs_array_items $name $dir]
    set h [axle::spec template cell_height_um]
    set rails {VGND VNB VPB VPWR}
    # labels: {text layer x y}
    set labels {}
    set first [lindex $items 0 0]
    set wfirst [axle::cell_width {*}[axle::split_cn $first]]
    set xl [expr {$wfirst / 2.0}]
    set ymid [lindex [axle::spec template rails VPWR_y_um] 0]
    lappend labels [list VGND metal1 $xl 0.0] [list VPWR metal1 $xl $ymid]
    set sigports {}
    set x 0.0
    set k 0
    foreach it $items {
        lassign $it cn orient
        set w [axle::cell_width {*}[axle::split_cn $cn]]
        set pins [axle::lvs_array_pins $cn]
        foreach p [axle::ports [lindex [axle::split_cn $cn] 0]] {
            if {$p in $rails} continue
            if {![dict exists $pins $p]} { axle::fail "lvs_array $name: pin $p of $cn has no li1 shape in its LEF" }
            lassign [dict get $pins $p] a b c d
            set cx [expr {($a + $c) / 2.0}]; set cy [expr {($b + $d) / 2.0}]
            lassign [dict get [axle::array_orients] $orient] - - mx my
            if {$mx} { set cx [expr {$w - $cx}] }
            if {$my} { set cy [expr {$h - $cy}] }
            lappend labels [list "i${k}_$p" locali [expr {$x + $cx}] $cy]
            lappend sigports "i${k}_$p"
        }
        set x [expr {$x + $w}]
        incr k
    }
    set flat "${name}__lvs"
    set tmpd [file join $dir .lvs_array[pid]]
    file delete -force $tmpd
    file mkdir $tmpd
    set old [pwd]
    set rc [catch {
        magic::load $mag -quiet
        magic::select top cell
        if {[lsearch -exact [magic::cellname list allcells] $flat] >= 0} { magic::cellname delete $flat }
        magic::flatten -nolabels $flat
        magic::load $flat
        set units [magic::units]
        magic::units microns
        set i 1
        foreach l $labels {
            lassign $l text layer lx ly
            magic::box values [format %.3fum $lx] [format %.3fum $ly] [format %.3fum $lx] [format %.3fum $ly]
            magic::label $text c $layer
            magic::port make $i
            incr i
        }
        magic::units $units
        cd $tmpd
        magic::extract path $tmpd
        magic::extract no capacitance
        magic::extract no coupling
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice short resistor
        magic::ext2spice subcircuit top on
        magic::ext2spice -p $tmpd -o [file join $tmpd lvs.spice] $flat
    } err opts]
    cd $old
    if {$rc} {
        file delete -force $tmpd
        axle::fail "lvs_array $name: extraction failed: [lindex [split $err \n] 0]"
    }
    set lay [file join $dir $name.lvs.spice]
    axle::write_atomic $lay [axle::extract_rename [axle::read_file [file join $tmpd lvs.spice]] $flat $name]
    file delete -force $tmpd
    set ref [file join $dir $name.ref.spice]
    axle::write_atomic $ref [axle::lvs_array_reference $name $items $sigports]
    return [list $lay $ref]
}
