# views.tcl -- one cell from recipe to views, inside Magic:
#   axle::draw_cell NAME DRIVE       draw, flatten, port order, save .mag, GDS
#   axle::write_lef CN               Magic's `lef write` into lef/CN.lef
#   axle::build_cell NAME DRIVE CORNERS VIEWS
# Every file is written under a temporary name and renamed when complete.

# Draw the cell into build/cells/CN/CN.mag (flattened, one cell) and its GDS.
proc axle::draw_cell {name drive} {
    set cn [axle::cellid $name $drive]
    set dir [axle::builddir cells $cn]
    file mkdir $dir
    set old [pwd]
    cd $dir
    set rc [catch {
        set draw ${cn}__draw
        foreach c [list $draw $cn] {
            if {[lsearch -exact [cellname list allcells] $c] >= 0} { cellname delete $c }
        }
        load $draw -silent
        units internal
        snap internal
        set recipe [file join [axle::root] cells $name layout.tcl]
        if {[file readable $recipe]} { source $recipe }
        [axle::celldef $name layout] $drive
        axle::place_maskhints $draw
        # flatten: one cell holding every shape, the generator's device
        # cells dissolved into it
        select top cell
        flatten $cn
        load $cn
        units internal
        snap internal
        axle::finish_cell $name $drive
        cellname delete $draw
        catch {cellname delete ${draw}__hints}
        foreach c [cellname list allcells] {
            if {[string match sky130_fd_pr__* $c]} { catch {cellname delete $c} }
        }
        # written in a temporary folder under the cell's own name, then
        # renamed into place
        set tmpd [file join $dir .tmp[pid]]
        file mkdir $tmpd
        cd $tmpd
        save $cn
        gds write $cn.gds
        cd $dir
        file rename -force [file join $tmpd $cn.mag] [file join $dir $cn.mag]
        axle::stdcell_marker [file join $tmpd $cn.gds] $cn [axle::cell_width $name $drive]
        file rename -force [file join $tmpd $cn.gds] [file join $dir $cn.gds]
        file delete -force $tmpd
        axle::write_atomic $dir/$cn.cdl [axle::cdl $name $drive]
    } err opts]
    cd $old
    if {$rc} { return -options $opts $err }
    return $dir
}

# The recipe's mask hints (axle::d::maskhint) go into a subcell of the draw
# cell: Magic's flatten keeps a subcell's hints (clipped to the subcell's
# bounding box) and drops those of the cell it flattens, and a hint set on
# the finished cell is not saved in its .mag. The subcell repeats the rails,
# so that its bounding box spans the whole boundary.
proc axle::place_maskhints {draw} {
    if {![info exists axle::d::maskhints] || [dict size $axle::d::maskhints] == 0} return
    set hints ${draw}__hints
    if {[lsearch -exact [cellname list allcells] $hints] >= 0} { cellname delete $hints }
    set w [lindex [property FIXED_BBOX] 2]
    load $hints -silent
    units internal
    snap internal
    set hr [expr {[axle::spec template rails width_um] / 2.0}]
    foreach y [concat [axle::spec template rails VGND_y_um] [axle::spec template rails VPWR_y_um]] {
        axle::d::rect metal1 0 [expr {$y - $hr}] [axle::um $w] [expr {$y + $hr}]
    }
    dict for {layer coords} $axle::d::maskhints {
        property MASKHINTS_$layer [join [lmap v $coords {axle::u $v}] " "]
    }
    load $draw
    units internal
    snap internal
    box 0 0 0 0
    getcell $hints child 0 0 parent 0 0
    select clear
}

# After flattening: the abutment box, port indices in the order of
# axle::ports, and the transistors typed as standard-cell devices so that
# Magic writes areaid.standardc over the boundary.
proc axle::finish_cell {name drive} {
    set cn [axle::cellid $name $drive]
    set w [axle::cell_width $name $drive]
    set h [axle::spec template cell_height_um]
    property FIXED_BBOX "0 0 [axle::u $w] [axle::u $h]"
    box 0 0 [axle::u $w] [axle::u $h]
    # the n-well only where the template puts it: the generator draws a well
    # around each pfet, which would reach the nfet rows
    lassign [axle::spec template nwell_covers_y_um] n1 n2
    set ov [axle::spec template nwell_side_overhang_um]
    box [axle::u [expr {-$ov - 1.0}]] [axle::u -1.0] [axle::u [expr {$w + $ov + 1.0}]] [axle::u $n1]
    erase nwell
    box [axle::u [expr {-$ov - 1.0}]] [axle::u $n2] [axle::u [expr {$w + $ov + 1.0}]] [axle::u [expr {$h + 1.0}]]
    erase nwell
    axle::d::rect nwell [expr {-$ov}] $n1 [expr {$w+$ov}] $n2
    set have {}
    for {set i [port first]} {$i >= 0 && $i <= [port last]} {incr i} {
        catch {lappend have [port $i name]}
    }
    set i 1
    foreach p [axle::ports $name] {
        if {$p ni $have} {
            axle::fail "cell $cn: no port label '$p' in the layout (cells/$name/layout.tcl)"
        }
        port $p index $i
        incr i
    }
}

# Cell width: the definition's site count for the drive times the site width.
proc axle::cell_width {name drive} {
    set sites [axle::celldef $name sites]
    if {![dict exists $sites $drive]} { axle::fail "cell $name: no site count for drive $drive" }
    return [expr {[dict get $sites $drive] * [axle::spec template site width_um]}]
}

# Where the views go: the committed folders (lef/, lib/, verilog/), or
# AXLE_VIEWS/<kind> when a check regenerates them beside the committed ones.
proc axle::viewdir {kind} {
    if {[info exists ::env(AXLE_VIEWS)] && $::env(AXLE_VIEWS) ne ""} {
        set d [file join [file normalize $::env(AXLE_VIEWS)] $kind]
    } else {
        set d [file join [axle::root] $kind]
    }
    file mkdir $d
    return $d
}

# One cell: layout, netlists, LEF, then its Liberty pieces (one per corner).
# The merged Liberty and the Verilog model follow once every cell is built
# (axle::views).
proc axle::build_cell {name drive corners views} {
    set cn [axle::cellid $name $drive]
    axle::say "cell $cn: layout"
    set dir [axle::draw_cell $name $drive]
    axle::say "cell $cn: extraction"
    axle::extract_cell $cn $dir
    axle::say "cell $cn: LEF"
    axle::write_lef $cn
    if {$views eq "layout"} return
    if {[axle::celldef $name kind] eq "logic"} {
        foreach c $corners { axle::say "cell $cn: characterization $c" }
        axle::char_corners $name $drive [file join $dir $cn.pex.spice] $corners \
            [file join [axle::viewdir lib] pieces]
    } else {
        foreach c $corners {
            axle::liberty_piece $name $drive $c "" [file join [axle::viewdir lib] pieces ${cn}__$c.lib]
        }
    }
}

# LEF by Magic's own writer (`lef write`), into lef/CN.lef, with the
# conventions of the specification, section 4, set on the loaded layout by
# Magic's own commands before it writes: the macro's class (property
# LEFclass: spec.json lef.logic_class, tap_class or fill_class, by
# axle::lef_class), SYMMETRY (property LEFsymmetry: lef.symmetry), the site
# of section 2 (property LEFsite), and each port's DIRECTION, USE and SHAPE
# (`port NAME class|use|shape`, by axle::lef_pin_convention). The port is
# named in each `port` command: without a name Magic acts on the first
# label under the box, and VPB's label shares its point with VPWR's. The
# -hide option is not used: it clips a pin to the cell's obstruction
# outline, and X_T of dpl_nand2_1 then no longer encloses the mcon on its
# track-grid point.
#
# A body port tied to its rail inside the cell (a 0-ohm tie of the reference
# schematic: the tap's VPB to VPWR, VNB to VGND) is the rail's net, and
# Magic's writer names one pin per net, after the lower port index (VPB,
# VNB). The body label's port flag is taken off in memory (the .mag keeps
# it), so that the pin carries the rail's name, USE and SHAPE, as the kit's
# tap cells do; the pin check (gate pins) judges the tied port on it.
proc axle::write_lef {cn} {
    lassign [axle::split_cn $cn] name drive
    set dir [axle::builddir cells $cn]
    load $dir/$cn.mag
    select top cell
    set removed {}
    foreach {a b} [axle::ties $cn] {
        foreach {rail body} [list $a $b $b $a] {
            if {$rail in {VPWR VGND} && $body in {VPB VNB}} {
                port $body remove
                lappend removed $body
            }
        }
    }
    # the LEF words of the specification as Magic's port flags
    set mdir {INPUT input OUTPUT output INOUT bidirectional}
    set mshape {ABUTMENT abutment none default}
    foreach p [axle::ports $name] {
        if {$p in $removed} continue
        set c [axle::lef_pin_convention $name $p]
        port $p class [dict get $mdir [dict get $c direction]]
        port $p use [string tolower [dict get $c use]]
        port $p shape [dict get $mshape [dict get $c shape]]
    }
    property LEFclass [axle::lef_class $name]
    property LEFsite [axle::spec template site name]
    property LEFsymmetry [axle::spec lef symmetry]
    set tmpd [file join $dir .lef[pid]]
    file mkdir $tmpd
    set old [pwd]
    cd $tmpd
    set rc [catch { lef write $cn.lef } err opts]
    cd $old
    if {$rc} { file delete -force $tmpd; return -options $opts $err }
    set out [file join [axle::viewdir lef] $cn.lef]
    axle::write_atomic $out [axle::read_file [file join $tmpd $cn.lef]]
    file delete -force $tmpd
    return $out
}

# areaid.standardc (81/4) over the cell boundary. The kit's Magic GDS output
# makes it only around its own standard-cell device types, which the device
# generator does not draw; KLayout adds the boundary rectangle to the GDS.
proc axle::stdcell_marker {gds cn width} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script [file join [axle::root] scripts stdcell_marker.py]
    set w [format %.3f $width]
    set h [format %.3f [axle::spec template cell_height_um]]
    if {[catch {exec $py $script $gds $cn $w $h 2>@1} out]} {
        axle::fail "cell $cn: areaid.standardc not added to $gds: [lindex [split $out \n] end]"
    }
}

# Gate G7 (the specification, section 11): the committed LEF is byte-equal
# to the one regenerated from the sources. The old report is deleted first;
# then each side must be a LEF holding the cell's MACRO (MACRO <cn> ...
# END <cn>) with its SIZE, equal to the cell's width and height (the
# specification, section 2), so that two empty or truncated files never
# pass as equal. A pass rests on: committed_macro and regenerated_macro
# equal to the cell, committed_size and regenerated_size equal to
# expected_size, byte_equal yes.
proc axle::g7 {cn committed regen report} {
    axle::report_delete $report
    set pairs [list cell $cn committed [file normalize $committed] regenerated [file normalize $regen]]
    set rc [catch {
        lassign [axle::split_cn $cn] name drive
        set w [axle::cell_width $name $drive]
        set h [axle::spec template cell_height_um]
        set want [format "%.3f BY %.3f" $w $h]
        lappend pairs expected_size $want
        foreach k {committed regenerated} f [list $committed $regen] {
            if {![file isfile $f] || ![file readable $f]} { axle::fail "no $k LEF $f" }
            set fh [open $f rb]
            set text($k) [read $fh]
            close $fh
            lappend pairs ${k}_bytes [string length $text($k)]
            # the MACRO, closed by END <cn>, with one SIZE line
            set macro none
            set size none
            set q [string map {. \\.} $cn]
            if {[regexp "(?w)^\\s*MACRO\\s+$q\\s*\$(.*?)^\\s*END\\s+$q\\s*\$" $text($k) -> body]} {
                set macro $cn
                set sizes [regexp -all -inline -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $body]
                if {[llength $sizes] == 3 && [string is double -strict [lindex $sizes 1]] \
                        && [string is double -strict [lindex $sizes 2]]} {
                    set size [list [lindex $sizes 1] BY [lindex $sizes 2]]
                }
            }
            lappend pairs ${k}_macro $macro ${k}_size $size
            if {$macro ne $cn} { axle::fail "$k LEF $f has no MACRO $cn ... END $cn" }
            if {$size eq "none"} { axle::fail "$k LEF $f: MACRO $cn has no SIZE" }
            if {abs([lindex $size 0] - $w) > 1e-9 || abs([lindex $size 2] - $h) > 1e-9} {
                axle::fail "$k LEF $f: SIZE $size, the cell is $want"
            }
        }
    } err]
    if {$rc} {
        set err [regsub {^axle: } $err {}]
        lappend pairs byte_equal unknown reason $err
        axle::report $report fail $pairs
        axle::fail "G7 $cn: $err; report $report"
    }
    set a $text(committed)
    set b $text(regenerated)
    if {$a eq $b} {
        lappend pairs byte_equal yes reason "byte-equal"
        axle::report $report pass $pairs
        return pass
    }
    set la [split $a \n]; set lb [split $b \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} break
    }
    lappend pairs byte_equal no first_difference_line [expr {$i + 1}] \
        committed_line [lindex $la $i] regenerated_line [lindex $lb $i] reason "LEF differs"
    axle::report $report fail $pairs
    axle::fail "G7 $cn: committed LEF $committed differs from the regenerated one at line [expr {$i + 1}]; report $report"
}
