# extract.tcl -- extraction of one cell for LVS (gate G3) and for simulation.
#
#   axle::extract_cell CN DIR ?MODELS?
#   axle::extract_kit KITCN GDS SPICE DIR
#
# Loads DIR/CN.mag (or uses cell CN if it is already in memory), flattens it
# into a copy, extracts the copy and writes
#   DIR/CN.lvs.spice   ext2spice lvs style, for netgen (gate G3)
#   DIR/CN.pex.spice   ext2spice with every parasitic capacitance (cthresh 0),
#                      ngspice format, a subcircuit for simulation
#   DIR/CN.ext         the extraction of the flattened copy
#   DIR/CN.extract.log what Magic printed about the cell (warnings)
# The subcircuit's port order is the order of the layout's port indices (the
# generator gives them in axle::ports order); it is not re-sorted here, so a
# wrong order in the layout reaches the LVS port-order comparison.
#
# A double-height cell has two VGND rails (y = 0 and y = 5.44 um) that no
# shape joins inside the cell: Magic joins them only by the shared port name
# and warns about it. The warning is kept in CN.extract.log, and the report
# build/reports/extract/CN.rpt says so (joined_by_name). A name other than a
# rail the specification draws twice, joined that way, fails the call.
#
# Procs run inside Magic (magic -dnull with the kit's magicrc).

proc axle::extract_cell {cn dir {models {}}} {
    set dir [file normalize $dir]
    if {![file isdirectory $dir]} { axle::fail "extract $cn: no folder $dir" }
    set before [magic::cellname list allcells]
    if {[lsearch -exact [magic::cellname list allcells] $cn] < 0} {
        set mag [file join $dir $cn.mag]
        if {![file readable $mag]} { axle::fail "extract $cn: missing file $mag" }
        magic::load $mag -quiet
    } else {
        magic::load $cn
    }
    if {[magic::cellname list self] ne $cn} {
        axle::fail "extract $cn: could not load cell $cn (top is '[magic::cellname list self]')"
    }
    axle::magic_check_loaded $cn
    # Flatten into a copy; Magic keeps a renamed cell's old name reserved, so
    # the copy keeps its own name and the subcircuit is named CN afterwards
    # (the .subckt and .ends lines only).
    set flat "${cn}__axle_flat"
    if {[lsearch -exact [magic::cellname list allcells] $flat] >= 0} { magic::cellname delete $flat }
    magic::select top cell
    magic::flatten $flat
    set old [pwd]
    set log {}
    set tmpd [file join $dir .extract_tmp[pid]]
    file delete -force $tmpd
    file mkdir $tmpd
    set rc [catch {
        magic::load $flat
        magic::select top cell
        cd $tmpd
        magic::extract style ngspice()
        magic::extract do capacitance
        magic::extract do coupling
        magic::extract no resistance
        magic::extract no length
        magic::extract warn all
        magic::feedback clear
        magic::extract all
        set log [axle::extract_feedback $tmpd]
        # LVS netlist: devices and connectivity (ext2spice lvs style)
        magic::ext2spice lvs
        magic::ext2spice format ngspice
        # ports on one net (the tap's VPWR and VPB, VGND and VNB) keep their
        # names, joined by a 0-ohm resistor, instead of one name being lost
        magic::ext2spice short resistor
        magic::ext2spice -o [file join $tmpd lvs.spice] $flat
        # simulation netlist: every parasitic capacitance, one subcircuit
        magic::ext2spice format ngspice
        magic::ext2spice cthresh 0
        magic::ext2spice rthresh infinite
        magic::ext2spice subcircuit on
        magic::ext2spice subcircuit top on
        magic::ext2spice hierarchy off
        magic::ext2spice scale off
        magic::ext2spice global off
        magic::ext2spice merge none
        # shorted ports: a 0 V source for the simulator
        magic::ext2spice short voltage
        magic::ext2spice -o [file join $tmpd pex.spice] $flat
    } err opts]
    cd $old
    catch {
        magic::load $cn
        magic::cellname delete $flat
    }
    # a cell this call read from its file is dropped again (extraction marks
    # it modified, and Magic then keeps it from being read afresh)
    catch {axle::magic_drop_new $before}
    if {$rc} {
        file delete -force $tmpd
        axle::fail "extract $cn: Magic extraction failed in $dir: [lindex [split $err \n] 0]"
    }
    if {[file readable [file join $tmpd $flat.ext]]} {
        file rename -force [file join $tmpd $flat.ext] [file join $dir $cn.ext]
    }
    axle::write_atomic [file join $dir $cn.extract.log] $log
    set ports {}
    foreach kind {lvs pex} {
        set tmp [file join $tmpd $kind.spice]
        if {![file readable $tmp]} {
            file delete -force $tmpd
            axle::fail "extract $cn: ext2spice wrote no $kind netlist ($tmp)"
        }
        set txt [axle::extract_rename [axle::read_file $tmp] $flat $cn]
        set p [axle::spice_ports $txt $cn]
        if {$p eq ""} {
            axle::fail "extract $cn: no '.subckt $cn' line with ports in the $kind netlist ($dir/$cn.$kind.spice)"
        }
        set devs [axle::extract_check_models $cn $kind $txt $models]
        if {$kind eq "lvs"} { set ports $p }
        if {$kind eq "pex" && $p ne $ports} {
            axle::fail "extract $cn: port order of $cn.pex.spice ($p) differs from $cn.lvs.spice ($ports)"
        }
        axle::write_atomic [file join $dir $cn.$kind.spice] $txt
    }
    file delete -force $tmpd
    # names whose shapes Magic found apart and joined by the name only
    set joined {}
    foreach {- nm} [regexp -all -inline {Label \\?"([^"\\]+)\\?" attached to more than one unconnected node} $log] {
        if {$nm ni $joined} { lappend joined $nm }
    }
    # Only a rail the specification draws more than once (VGND at y = 0 and
    # y = 5.44 um) may be joined by name; any other name joined so would hide
    # a cut net from LVS.
    set allowed {}
    dict for {k v} [axle::spec template rails] {
        if {[regexp {^(.+)_y_um$} $k -> net] && [llength $v] > 1} { lappend allowed $net }
    }
    set bad {}
    foreach nm $joined { if {$nm ni $allowed} { lappend bad $nm } }
    set rpt [axle::builddir reports extract $cn.rpt]
    set out "verdict: [expr {$bad eq {} ? {pass} : {fail}}]\n"
    append out "cell: $cn\nports: $ports\ndevices: $devs\n"
    append out "joined_by_name: [expr {$joined eq {} ? {none} : $joined}]\n"
    append out "joined_by_name_allowed: $allowed\n"
    append out "note: the rails [join $allowed {, }] of a double-height cell are drawn apart (y = [join [axle::spec template rails VGND_y_um] { and }] um) and joined only by their shared port name in Magic's extraction (Magic warns: label attached to more than one unconnected node); they meet in the row through abutment\n"
    append out "lvs_netlist: [file join $dir $cn.lvs.spice]\npex_netlist: [file join $dir $cn.pex.spice]\n"
    append out "warnings: [regexp -all -line {^feedback add} $log]\n"
    axle::write_atomic $rpt $out
    if {$bad ne {}} {
        axle::fail "extract $cn: nets joined only by name: [join $bad {, }] (a cut net); report $rpt"
    }
    return [dict create ports $ports joined_by_name $joined devices $devs report $rpt]
}

# The extraction warnings Magic left as feedback areas (written with
# `feedback save`, read back), then cleared.
proc axle::extract_feedback {tmpd} {
    set f [file join $tmpd feedback.txt]
    set out ""
    if {[magic::feedback count] > 0} {
        magic::feedback save $f
        set out [axle::read_file $f]
    }
    magic::feedback clear
    return $out
}

# Name the subcircuit of an extracted netlist: the .subckt and .ends lines of
# the flattened copy FROM become TO.
proc axle::extract_rename {txt from to} {
    set out {}
    foreach l [split $txt \n] {
        if {[regexp -nocase {^(\s*\.(?:subckt|ends)\s+)(\S+)(.*)$} $l -> a nm b] && $nm eq $from} {
            set l "$a$to$b"
        }
        lappend out $l
    }
    return [join $out \n]
}

# The port list of the '.subckt NAME ...' line (with '+' continuation lines)
# of a SPICE text; empty if there is none.
proc axle::spice_ports {txt name} {
    set lines [split [string map {"\r" ""} $txt] \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $lines $i]
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $l -> nm rest]} continue
        if {![string equal -nocase $nm $name]} continue
        set words $rest
        while {$i + 1 < $n && [regexp {^\s*\+(.*)$} [lindex $lines [expr {$i + 1}]] -> more]} {
            append words " " $more
            incr i
        }
        set ports {}
        foreach w $words {
            if {[string first = $w] >= 0} break
            lappend ports $w
        }
        return $ports
    }
    return {}
}

# Every device line of an extracted netlist must name one of the kit models of
# the specification (full sky130_fd_pr__ names), or of MODELS when given (a
# kit cell: the models of the kit's own netlist, axle::extract_kit);
# returns the device count.
proc axle::extract_check_models {cn kind txt {models {}}} {
    if {$models eq {}} {
        set models [list [axle::spec template devices nfet] [axle::spec template devices pfet]]
    }
    set count 0
    foreach l [split $txt \n] {
        if {![regexp -nocase {^\s*[XM]\S*\s} $l]} continue
        set found ""
        foreach w $l {
            if {[string first = $w] >= 0} break
            set found $w
        }
        if {$found ni $models} {
            axle::fail "extract $cn: $kind netlist device line names '$found', not one of $models: $l"
        }
        incr count
    }
    return $count
}

# The kit cell of the comparison of the specification, section 16: KITCN
# read from the kit's own GDS (GDS) and extracted by axle::extract_cell, the
# flow of the library's cells (same extraction style, every parasitic
# capacitance, flattened ext2spice), into DIR (the build tree; nothing of
# the kit cell enters the library). The extraction is held against the
# kit's own netlist of the cell (SPICE, the .subckt KITCN of the kit's
# SPICE library): the device lines may name only the models that netlist
# names, and the port names and the device count must equal its own. A cell
# missing from either file, or a missing file, fails the call.
proc axle::extract_kit {kitcn gds spice dir} {
    if {![file readable $gds]} { axle::fail "extract_kit $kitcn: missing kit GDS $gds" }
    if {![file readable $spice]} { axle::fail "extract_kit $kitcn: missing kit netlist $spice" }
    set txt [axle::read_file $spice]
    set ports [axle::spice_ports $txt $kitcn]
    if {$ports eq ""} { axle::fail "extract_kit $kitcn: the cell is not in the kit netlist $spice" }
    set models {}
    set ndev 0
    set in 0
    foreach l [split [string map {"\r" ""} $txt] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> nm]} { set in [string equal $nm $kitcn]; continue }
        if {!$in} continue
        if {[regexp -nocase {^\s*\.ends} $l]} break
        if {![regexp -nocase {^\s*[XM]\S*\s} $l]} continue
        set m ""
        foreach w $l {
            if {[string first = $w] >= 0} break
            set m $w
        }
        if {$m ni $models} { lappend models $m }
        incr ndev
    }
    if {$ndev == 0} { axle::fail "extract_kit $kitcn: no device line in the kit netlist $spice" }
    axle::say "extract_kit $kitcn: reading $gds"
    magic::gds readonly true
    magic::gds read $gds
    if {[lsearch -exact [magic::cellname list allcells] $kitcn] < 0} {
        axle::fail "extract_kit $kitcn: the cell is not in the kit GDS $gds"
    }
    magic::load $kitcn
    file mkdir $dir
    set r [axle::extract_cell $kitcn $dir $models]
    if {[lsort [dict get $r ports]] ne [lsort $ports]} {
        axle::fail "extract_kit $kitcn: extracted ports [lsort [dict get $r ports]] differ from the kit netlist's [lsort $ports] ($spice)"
    }
    if {[dict get $r devices] != $ndev} {
        axle::fail "extract_kit $kitcn: [dict get $r devices] devices extracted, the kit netlist $spice has $ndev"
    }
    axle::say "extract_kit $kitcn: [dict get $r devices] devices, ports [dict get $r ports], [file join $dir $kitcn.pex.spice]"
    return $r
}
