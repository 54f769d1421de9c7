# cells.tcl -- the cell registry. Each cell's own source lives in
# cells/<cell>/<cell>.tcl and calls axle::defcell; its reference schematic,
# written from the circuit, is cells/<cell>/<cell>_<drive>.ref.spice.
#
# A definition holds:
#   kind      logic | clock | physical
#   drives    the drives built now (the specification, section 3, names 1 2 4)
#   inputs    logic inputs (dual-rail: each has _T and _F pins)
#   outputs   logic outputs (dual-rail)
#   function  dict output -> Tcl expression over the inputs (true rail)
#   ports     proc giving the subcircuit port order
#   devices   proc NAME DRIVE -> list of {name type d g s b w nf}
#   layout    proc NAME DRIVE that draws the cell in the current edit cell

namespace eval axle {
    variable celldefs [dict create]
}

proc axle::defcell {name def} {
    variable celldefs
    dict set celldefs $name $def
}

proc axle::celldef {name args} {
    variable celldefs
    axle::load_cells
    if {![dict exists $celldefs $name]} {
        set known [concat [axle::spec cells first_delivery] [axle::spec cells next_release]]
        if {$name in $known || "${name}_1" in [axle::spec cells physical]} {
            axle::fail "cell $name is in the specification but not built yet (see docs/unmet.tsv)"
        }
        axle::fail "unknown cell '$name'"
    }
    return [dict get $celldefs $name {*}$args]
}

proc axle::load_cells {} {
    variable celldefs
    variable cells_loaded
    if {[info exists cells_loaded]} return
    set cells_loaded 1
    foreach f [lsort [glob -nocomplain -directory [file join [axle::root] cells] */*.tcl]] {
        source $f
    }
}

proc axle::cellnames {} {
    variable celldefs
    axle::load_cells
    return [dict keys $celldefs]
}

# The instance name of a cell in a drive: dpl_nand2 1 -> dpl_nand2_1.
proc axle::cellid {name drive} {
    set drives [axle::celldef $name drives]
    if {$drive ni $drives} {
        axle::fail "cell $name has no drive '$drive' (drives: [join $drives {, }])"
    }
    if {[axle::celldef $name kind] eq "physical"} {
        return "${name}_$drive"
    }
    return "${name}_$drive"
}

# CN (cell_drive) -> {name drive}
proc axle::split_cn {cn} {
    if {![regexp {^(.+)_([0-9]+)$} $cn -> name drive]} { axle::fail "cell name '$cn' has no drive suffix" }
    if {[catch {axle::cellid $name $drive} e]} { axle::fail "cell '$cn': [regsub {^axle: } $e {}]" }
    return [list $name $drive]
}

# Port order of the subcircuit line, following sky130_fd_sc_hd: inputs, then
# VGND VNB VPB VPWR, then outputs. Dual-rail pins are <pin>_T then <pin>_F.
proc axle::ports {name} {
    set p {}
    foreach i [axle::celldef $name inputs] {
        if {[axle::celldef $name kind] eq "logic"} {
            lappend p ${i}_T ${i}_F
        } else {
            lappend p $i
        }
    }
    if {[axle::celldef $name kind] eq "logic"} { lappend p CLK }
    lappend p VGND VNB VPB VPWR
    foreach o [axle::celldef $name outputs] {
        if {[axle::celldef $name kind] eq "logic"} {
            lappend p ${o}_T ${o}_F
        } else {
            lappend p $o
        }
    }
    return $p
}

# Truth of an output's true rail for a vector (dict input -> 0/1).
proc axle::eval_function {name output vector} {
    set expr [dict get [axle::celldef $name function] $output]
    dict with vector {}
    return [expr [subst -nocommands -nobackslashes $expr] ? 1 : 0]
}

# Every input vector of a cell, as a list of dicts, in binary order.
proc axle::vectors {name} {
    set ins [axle::celldef $name inputs]
    set n [llength $ins]
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set d [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set d [lindex $ins $i] [expr {($v >> ($n - 1 - $i)) & 1}]
        }
        lappend out $d
    }
    return $out
}

# The generator's netlist (.cdl) of a cell, from its device table.
proc axle::cdl {name drive} {
    set cn [axle::cellid $name $drive]
    set nf [axle::spec template devices nfet]
    set pf [axle::spec template devices pfet]
    set l [axle::spec template devices l_um]
    set out "* $cn: generator netlist (axle device table)\n"
    append out ".subckt $cn [join [axle::ports $name] { }]\n"
    foreach dev [[axle::celldef $name devices] $drive] {
        lassign $dev dn type d g s b w nfing
        set model [expr {$type eq "n" ? $nf : $pf}]
        if {$nfing != 1} { axle::fail "cell $cn device $dn: nf=$nfing (only single-finger devices are drawn)" }
        append out [format "X%s %s %s %s %s %s w=%s l=%s\n" \
            $dn $d $g $s $b $model $w $l]
    }
    append out ".ends $cn\n"
    return $out
}

# Pairs of ports joined by a 0-ohm resistor in the cell's reference
# schematic (cells/<cell>/<cn>.ref.spice): a tap's rails tied to its wells,
# one net under two port names. A flat list a b a b ...
proc axle::ties {cn} {
    lassign [axle::split_cn $cn] name drive
    set ref [file join [axle::root] cells $name $cn.ref.spice]
    if {![file readable $ref]} { axle::fail "cell $cn: missing reference schematic $ref" }
    set out {}
    foreach l [split [axle::read_file $ref] \n] {
        if {[regexp -nocase {^\s*R\S*\s+(\S+)\s+(\S+)\s+0(\.0*)?\s*$} $l -> a b]} { lappend out $a $b }
    }
    return $out
}
