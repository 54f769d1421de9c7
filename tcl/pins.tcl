# pins.tcl -- the pin check (gate `pins`): a cell's LEF against its layout,
# the template of the specification, section 2, and the LEF conventions of
# section 4.
#
#   axle::pins CN LEF MAG_OR_GDS REPORT          (tclsh or Magic)
#
# The LEF (Magic's `lef write` output) is read line by line; every line must
# be one of the statements Magic writes (VERSION, NOWIREEXTENSIONATPIN,
# DIVIDERCHAR, BUSBITCHARS, MACRO, CLASS, FOREIGN, ORIGIN, SIZE w BY h,
# SYMMETRY, SITE, PIN, DIRECTION, USE, SHAPE, ANTENNA..., PORT, LAYER,
# RECT x1 y1 x2 y2, OBS, END) with its numbers; any other line fails the
# check with its line number. Then:
#   macro        MACRO is CN
#   size         SIZE equals the cell's width (the registry's site count
#                times template.site.width_um) by template.cell_height_um
#   site         SITE is template.site.name
#   class        CLASS is axle::lef_class of the cell (spec.json lef:
#                logic_class, tap_class, fill_class; the specification,
#                section 4)
#   symmetry     SYMMETRY's words are those of spec.json lef.symmetry (as
#                a set, none twice)
#   lef_pin P    each pin's DIRECTION, USE and SHAPE are those of
#                axle::lef_pin_convention (section 4: inputs INPUT SIGNAL,
#                outputs OUTPUT SIGNAL, CLK INPUT CLOCK, VPWR and VGND INOUT
#                POWER / GROUND with SHAPE ABUTMENT, VPB and VNB INOUT
#                POWER / GROUND with no SHAPE); a port written as its tied
#                partner's pin is judged on DIRECTION and USE only (the
#                SHAPE is the partner's); a miss fails the pin
#   pin_set      the LEF's pins are exactly axle::ports of the cell, but
#                that a port tied to another by a 0-ohm resistor of the
#                reference schematic (the tap's VPWR-VPB, VGND-VNB: one net)
#                may be written as its partner's pin (Magic's LEF writer
#                names each net once); the partner's pin is then judged for
#                both (the rails of the tied power pin included)
#   boundary     the layout's boundary (areaid.standardc 81/4 of a GDS, the
#                FIXED_BBOX of a .mag) is 0 0 width height
#   shapes       every RECT of every pin on li1, met1 or met2 (and nwell)
#                lies on that layer of the layout (a pin moved off its shape
#                fails here; pwell is not a GDS layer and is not compared)
#   signal pins  (every pin but VPWR, VGND, VPB, VNB) one of the pin's li1
#                RECTs encloses a whole template.pin_access_grid_um.via
#                square (0.17 um) centred on a point x = x0 + dx i,
#                y = y0 + dy j (i, j >= 0; x0, dx, y0, dy from spec.json) inside
#                the boundary, the layout has li1 over that square (an mcon
#                there is reported), and the layout's li1 shape under the
#                RECT (with the met1 and met2 joined to it through mcon and
#                via) carries the pin's own label and no other port's
#   power pins   VPWR and VGND each have met1 RECTs (template.rails.layer)
#                covering their rails: width_um high, centred on each
#                <net>_y_um of template.rails, across the whole width
# Geometry is read by KLayout (klayout.db under $PYTHON_EXE, or
# `klayout -b -r`) from the GDS; a .mag is first written to GDS by Magic
# (a separate `magic -dnull` run, the kit's magicrc). Coordinates are
# compared in integer nanometres.
#
# Report REPORT (default place build/reports/pins/CN.rpt, given by the
# caller): `verdict: pass|fail`, one `key: value` line per term (class,
# symmetry and each `lef_pin P` as `<value> (expected <value>)`), then one
# line per pin `pin NAME: pass|fail <why>`. A missing or garbled input, a
# tool that does not run or an answer that cannot be parsed fails. The old
# report is deleted before the inputs are read; on fail the report is
# written, then a one-line error is raised.

namespace eval axle::pinchk {
    # LEF layer name -> GDS drawing layer (Magic's sky130A GDS output; the
    # label layers and the contacts are in the KLayout part below)
    variable gds {
        li1   {67/20}
        met1  {68/20}
        met2  {69/20}
        nwell {64/20}
        mcon  {67/44}
    }
    variable power {VPWR VGND}
    variable body {VPB VNB}
}

# The LEF conventions of the specification, section 4 ("as in
# sky130_fd_sc_hd"), used by the writer (axle::write_lef) and judged here.
#
# axle::lef_class NAME: the macro CLASS of cell NAME: spec.json
# lef.logic_class for a logic or clock cell, lef.tap_class for the tap
# (dpl_tap), lef.fill_class for the fill (dpl_fill).
proc axle::lef_class {name} {
    set kind [axle::celldef $name kind]
    if {$kind in {logic clock}} { return [axle::spec lef logic_class] }
    if {[string match dpl_tap $name]} { return [axle::spec lef tap_class] }
    if {[string match dpl_fill $name]} { return [axle::spec lef fill_class] }
    axle::fail "cell $name: physical cell that is neither the tap nor the fill has no LEF class in the specification, section 4"
}

# axle::lef_pin_convention NAME PIN: dict direction, use, shape (LEF words;
# shape `none`: no SHAPE statement) of PIN of cell NAME:
#   VPWR, VGND    INOUT, POWER / GROUND, SHAPE ABUTMENT (the rails)
#   VPB, VNB      INOUT, POWER / GROUND, no SHAPE
#   CLK           INPUT, CLOCK, no SHAPE: the kit writes every one of its
#                 CLK pins (45 in sky130_fd_sc_hd.lef) DIRECTION INPUT,
#                 USE CLOCK; CLK is the cell's precharge clock, `clock :
#                 true` in its Liberty, fed from the clock net
#   inputs        INPUT, SIGNAL (both rails of a dual-rail input)
#   outputs       OUTPUT, SIGNAL
proc axle::lef_pin_convention {name pin} {
    switch -- $pin {
        VPWR { return {direction INOUT use POWER shape ABUTMENT} }
        VGND { return {direction INOUT use GROUND shape ABUTMENT} }
        VPB  { return {direction INOUT use POWER shape none} }
        VNB  { return {direction INOUT use GROUND shape none} }
    }
    set kind [axle::celldef $name kind]
    if {$pin eq "CLK" && $kind eq "logic"} { return {direction INPUT use CLOCK shape none} }
    foreach {key dir} {inputs INPUT outputs OUTPUT} {
        foreach s [axle::celldef $name $key] {
            set rails [expr {$kind eq "logic" ? [list ${s}_T ${s}_F] : [list $s]}]
            if {$pin in $rails} { return [list direction $dir use SIGNAL shape none] }
        }
    }
    axle::fail "cell $name: '$pin' is not a port of the cell"
}

proc axle::pins {cn lef layout report} {
    axle::report_delete $report
    set f [dict create verdict fail cell $cn lef $lef layout $layout]
    set pinlines {}
    set why {}
    set err ""
    # --- the cell's registry values -----------------------------------------
    if {![regexp {^(.+)_([0-9]+)$} $cn -> name drive]} {
        set err "cell name '$cn' is not <cell>_<drive>"
    } elseif {[catch {
        set ports [axle::ports $name]
        set width [axle::cell_width $name $drive]
        set height [axle::spec template cell_height_um]
        set site [axle::spec template site name]
        set grid [axle::spec template pin_access_grid_um]
        set rails [axle::spec template rails]
        set lclass [axle::lef_class $name]
        set lsym [axle::spec lef symmetry]
    } e]} {
        set err [string map {"axle: " ""} $e]
    }
    # --- the LEF --------------------------------------------------------------
    if {$err eq ""} {
        if {![file readable $lef]} {
            set err "missing LEF $lef"
        } elseif {[catch {axle::pinchk::read_lef $lef} m]} {
            set err [string map {"axle: " ""} $m]
        }
    }
    if {$err eq ""} {
        set W [axle::pinchk::nm $width]
        set H [axle::pinchk::nm $height]
        # macro, size, site
        if {[dict get $m macro] ne $cn} {
            lappend why "MACRO is '[dict get $m macro]', not $cn"
            dict set f macro "[dict get $m macro] (expected $cn)"
        } else {
            dict set f macro $cn
        }
        lassign [dict get $m size] sw sh
        dict set f size "[axle::pinchk::fmt $sw] x [axle::pinchk::fmt $sh] (expected [axle::pinchk::fmt $W] x [axle::pinchk::fmt $H])"
        if {$sw != $W || $sh != $H} {
            lappend why "SIZE [axle::pinchk::fmt $sw] BY [axle::pinchk::fmt $sh] is not the cell's [axle::pinchk::fmt $W] BY [axle::pinchk::fmt $H]"
        }
        dict set f site "[dict get $m site] (expected $site)"
        if {[dict get $m site] ne $site} {
            lappend why "SITE is '[dict get $m site]', not $site"
        }
        # class and symmetry (the specification, section 4); SYMMETRY's
        # words are a set (X Y is Y X)
        set hc [dict get $m class]
        if {$hc eq ""} { set hc none }
        dict set f class "$hc (expected $lclass)"
        if {$hc ne $lclass} { lappend why "CLASS is '$hc', not $lclass" }
        set hs [dict get $m symmetry]
        if {$hs eq ""} { set hs none }
        dict set f symmetry "$hs (expected $lsym)"
        if {[lsort -unique $hs] ne [lsort -unique $lsym] || [llength $hs] != [llength [lsort -unique $hs]]} {
            lappend why "SYMMETRY is '$hs', not $lsym"
        }
        # pin set
        set have [dict keys [dict get $m pins]]
        set missing {}
        set extra {}
        # a port tied to another inside the cell (a 0-ohm tie of its
        # reference schematic: the tap's VPWR to VPB, VGND to VNB) is one net,
        # and Magic's LEF writer names one pin per net: such a port may be
        # written as the pin of its partner, which then carries both
        set ties [axle::ties $cn]
        set joined [dict create]
        foreach p $ports {
            if {$p in $have} continue
            set q ""
            foreach {a b} $ties {
                if {$a eq $p && $b in $have} { set q $b }
                if {$b eq $p && $a in $have} { set q $a }
            }
            if {$q ne ""} { dict set joined $p $q } else { lappend missing $p }
        }
        foreach p $have { if {$p ni $ports} { lappend extra $p } }
        dict set f pins $have
        dict set f pins_expected $ports
        dict set f joined_by_tie [expr {[dict size $joined] ? [join [lmap {a b} $joined {string cat $a = $b}] { }] : "none"}]
        if {[llength $missing] || [llength $extra]} {
            dict set f pin_set "differs (missing: [expr {$missing eq {} ? {none} : $missing}]; extra: [expr {$extra eq {} ? {none} : $extra}])"
            lappend why "pin set differs from the cell's ports (missing: [expr {$missing eq {} ? {none} : [join $missing {, }]}]; extra: [expr {$extra eq {} ? {none} : [join $extra {, }]}])"
        } else {
            dict set f pin_set same
        }
        # --- the layout ------------------------------------------------------
        if {[catch {axle::pinchk::layout_answers $cn $layout $report $m $grid $W $H} g]} {
            set err [string map {"axle: " ""} $g]
        }
    }
    if {$err eq ""} {
        lassign [dict get $g boundary] bx1 by1 bx2 by2
        dict set f boundary "[axle::pinchk::fmt $bx1] [axle::pinchk::fmt $by1] [axle::pinchk::fmt $bx2] [axle::pinchk::fmt $by2] (from [dict get $g boundary_from])"
        if {[list $bx1 $by1 $bx2 $by2] ne [list 0 0 $W $H]} {
            lappend why "layout boundary [axle::pinchk::fmt $bx1] [axle::pinchk::fmt $by1] [axle::pinchk::fmt $bx2] [axle::pinchk::fmt $by2] is not 0 0 [axle::pinchk::fmt $W] [axle::pinchk::fmt $H]"
        }
        set failing {}
        set nsig 0
        foreach p [dict keys [dict get $m pins]] {
            set res [axle::pinchk::judge_pin $p [dict get $m pins $p] $g $ports $rails $W]
            lassign $res ok text
            lassign [axle::pinchk::judge_lef_pin $name $p [dict get $m pins $p] 1] aok afield atext
            dict set f "lef_pin $p" $afield
            if {!$aok} {
                set text "$atext; $text"
                set ok 0
            }
            if {$p ni $axle::pinchk::power && $p ni $axle::pinchk::body} { incr nsig }
            lappend pinlines "pin $p: [expr {$ok ? {pass} : {fail}}] $text"
            if {!$ok} { lappend failing $p }
        }
        dict for {p q} $joined {
            set res [axle::pinchk::judge_pin $p [dict get $m pins $q] $g $ports $rails $W]
            lassign $res ok text
            # the partner's pin carries this port: its DIRECTION and USE are
            # judged for this port too; its SHAPE is the partner's own
            lassign [axle::pinchk::judge_lef_pin $name $p [dict get $m pins $q] 0] aok afield atext
            dict set f "lef_pin $p" $afield
            if {!$aok} {
                set text "$atext; $text"
                set ok 0
            }
            lappend pinlines "pin $p: [expr {$ok ? {pass} : {fail}}] written as pin $q (tied in the reference schematic): $text"
            if {!$ok} { lappend failing $p }
        }
        foreach p $missing { lappend pinlines "pin $p: fail not in the LEF" }
        dict set f signal_pins $nsig
        dict set f failing_pins [expr {$failing eq {} ? "none" : $failing}]
        if {[llength $failing]} {
            lappend why "pins failing: [join $failing {, }]"
        }
        dict set f mcon_grid "x = [dict get $grid x0] + [dict get $grid dx] i, y = [dict get $grid y0] + [dict get $grid dy] j, square [dict get $grid via] um"
    }
    if {$err ne ""} {
        dict set f reason $err
    } elseif {[llength $why]} {
        dict set f reason [join $why {; }]
    } else {
        dict set f verdict pass
        dict set f reason ok
    }
    dict set f lines $pinlines
    axle::gate_report $report $f
    if {[dict get $f verdict] ne "pass"} {
        axle::fail "pins $cn: fail ([dict get $f reason]); report $report"
    }
    return pass
}

# um (a LEF or spec number) -> integer nanometres; fails off the 1 nm grid.
proc axle::pinchk::nm {v} {
    set x [expr {double($v) * 1000.0}]
    set r [expr {round($x)}]
    if {abs($x - $r) > 1e-6} { error "value $v um is off the 0.001 um grid" }
    return $r
}
proc axle::pinchk::fmt {n} { return [format %.3f [expr {$n / 1000.0}]] }

# Read a LEF written by Magic. Returns dict macro, size {w h} (nm), site,
# class, symmetry (the words after CLASS and SYMMETRY, "" when absent),
# pins: name -> dict use, direction, shape ("" when absent), rects {{layer
# x1 y1 x2 y2} ...} (nm). A statement given twice in the macro or one pin
# (CLASS, SYMMETRY, SIZE, SITE, DIRECTION, USE, SHAPE) fails.
proc axle::pinchk::read_lef {path} {
    set fh [open $path r]
    set txt [read $fh]
    close $fh
    set num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)}
    set nmre {[^\s;]+}
    set state top
    set macro ""
    set size {}
    set site ""
    set class ""
    set symmetry ""
    set pins [dict create]
    set pin ""
    set layer ""
    set ln 0
    set ended 0
    foreach raw [split [string map {"\r" ""} $txt] \n] {
        incr ln
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set bad 0
        if {[catch {switch -- $state {
            top {
                if {[regexp "^VERSION ${num} ;\$" $l]
                        || [regexp {^NOWIREEXTENSIONATPIN (ON|OFF) ;$} $l]
                        || [regexp {^DIVIDERCHAR "."\s*;$} $l]
                        || [regexp {^BUSBITCHARS ".."\s*;$} $l]} {
                } elseif {[regexp "^MACRO (${nmre})\$" $l -> nm] && $macro eq ""} {
                    set macro $nm
                    set state macro
                } elseif {$l eq "END LIBRARY" && $macro ne ""} {
                    set ended 1
                    set state done
                } else { set bad 1 }
            }
            macro {
                if {[regexp "^FOREIGN ${nmre}( ${num} ${num})? ;\$" $l]
                        || [regexp "^ORIGIN ${num} ${num} ;\$" $l]} {
                } elseif {[regexp {^CLASS ([A-Z]+(?: [A-Z]+)?) ;$} $l -> c]} {
                    if {$class ne ""} { error "CLASS given twice" }
                    set class $c
                } elseif {[regexp {^SYMMETRY((?: (?:X|Y|R90))+) ;$} $l -> s]} {
                    if {$symmetry ne ""} { error "SYMMETRY given twice" }
                    set symmetry [string trim $s]
                } elseif {[regexp "^SIZE (${num}) BY (${num}) ;\$" $l -> w h]} {
                    if {$size ne ""} { set bad 1 } else { set size [list [nm $w] [nm $h]] }
                } elseif {[regexp "^SITE (${nmre}) ;\$" $l -> s]} {
                    if {$site ne ""} { set bad 1 } else { set site $s }
                } elseif {[regexp "^PIN (${nmre})\$" $l -> pin]} {
                    if {[dict exists $pins $pin]} { error "pin $pin given twice" }
                    dict set pins $pin [dict create use "" direction "" shape "" rects {}]
                    set state pin
                } elseif {$l eq "OBS"} {
                    set state obs
                    set layer ""
                } elseif {$l eq "END $macro"} {
                    set state top
                } else { set bad 1 }
            }
            pin {
                if {[regexp {^DIRECTION ((?:INPUT|OUTPUT|INOUT|FEEDTHRU)(?: TRISTATE)?) ;$} $l -> d]} {
                    if {[dict get $pins $pin direction] ne ""} { error "DIRECTION given twice in pin $pin" }
                    dict set pins $pin direction $d
                } elseif {[regexp {^USE (SIGNAL|POWER|GROUND|CLOCK|ANALOG) ;$} $l -> u]} {
                    if {[dict get $pins $pin use] ne ""} { error "USE given twice in pin $pin" }
                    dict set pins $pin use $u
                } elseif {[regexp {^SHAPE (ABUTMENT|RING|FEEDTHRU) ;$} $l -> s]} {
                    if {[dict get $pins $pin shape] ne ""} { error "SHAPE given twice in pin $pin" }
                    dict set pins $pin shape $s
                } elseif {[regexp "^ANTENNA\[A-Z\]+ ${num}( LAYER ${nmre})? ;\$" $l]} {
                } elseif {$l eq "PORT"} {
                    set state port
                    set layer ""
                } elseif {$l eq "END $pin"} {
                    set state macro
                } else { set bad 1 }
            }
            port - obs {
                if {[regexp "^LAYER (${nmre}) ;\$" $l -> layer]} {
                } elseif {[regexp "^RECT (${num}) (${num}) (${num}) (${num}) ;\$" $l -> x1 y1 x2 y2] && $layer ne ""} {
                    if {$state eq "port"} {
                        set r [list $layer [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
                        if {[lindex $r 1] >= [lindex $r 3] || [lindex $r 2] >= [lindex $r 4]} { set bad 1 }
                        dict with pins $pin { lappend rects $r }
                    }
                } elseif {$l eq "END"} {
                    set state [expr {$state eq "port" ? "pin" : "macro"}]
                } else { set bad 1 }
            }
            done { set bad 1 }
        }} e]} {
            error "$path line $ln: $e ('$l')"
        }
        if {$bad} { error "$path line $ln: unparsed LEF line '$l'" }
    }
    if {$macro eq ""} { error "$path: no MACRO" }
    if {!$ended} { error "$path: no END LIBRARY (truncated, in $state)" }
    if {$size eq ""} { error "$path: MACRO $macro has no SIZE" }
    if {$site eq ""} { error "$path: MACRO $macro has no SITE" }
    return [dict create macro $macro size $size site $site class $class symmetry $symmetry pins $pins]
}

# The candidate mcon squares of a li1 rect: {cx cy} (nm) of every grid point
# whose via square lies inside the rect and whose centre lies in 0..W, 0..H.
proc axle::pinchk::grid_points {rect grid W H} {
    lassign $rect - x1 y1 x2 y2
    set x0 [nm [dict get $grid x0]]
    set dx [nm [dict get $grid dx]]
    set y0 [nm [dict get $grid y0]]
    set dy [nm [dict get $grid dy]]
    set hv [expr {[nm [dict get $grid via]] / 2.0}]
    set out {}
    set i0 [expr {max(0, int(ceil(($x1 + $hv - $x0) / double($dx))))}]
    set j0 [expr {max(0, int(ceil(($y1 + $hv - $y0) / double($dy))))}]
    for {set i $i0} {$x0 + $i * $dx + $hv <= $x2} {incr i} {
        set cx [expr {$x0 + $i * $dx}]
        if {$cx > $W} break
        for {set j $j0} {$y0 + $j * $dy + $hv <= $y2} {incr j} {
            set cy [expr {$y0 + $j * $dy}]
            if {$cy > $H} break
            if {$cx - $hv >= $x1 && $cy - $hv >= $y1} { lappend out [list $cx $cy] }
        }
    }
    return $out
}

# Ask KLayout about the layout: every pin rect (covered by its layer? labels
# on the layer's shapes under it) and every candidate mcon square (li1 over
# it? an mcon there?). Returns dict boundary {x1 y1 x2 y2} (nm),
# boundary_from, answers: id -> {covered labels}, queries: id -> {what}.
proc axle::pinchk::layout_answers {cn layout report m grid W H} {
    variable gds
    if {![file readable $layout]} { error "missing layout $layout" }
    set work [file join [file dirname [file normalize $report]] [file rootname [file tail $report]].pins]
    file delete -force $work
    file mkdir $work
    set bbox ""
    if {[string match -nocase *.mag $layout]} {
        lassign [axle::pinchk::mag_to_gds $cn $layout $work] gdsf bbox
        set from "FIXED_BBOX of $layout"
    } else {
        set gdsf [file normalize $layout]
        set from "areaid.standardc 81/4 of $layout"
    }
    # queries
    set q ""
    set n 0
    set queries [dict create]
    set hv [expr {[nm [dict get $grid via]] / 2}]
    dict for {p pd} [dict get $m pins] {
        set k 0
        foreach r [dict get $pd rects] {
            lassign $r lay x1 y1 x2 y2
            if {![dict exists $gds $lay]} continue
            set dl [lindex [dict get $gds $lay] 0]
            set id "r[incr n]"
            dict set queries $id [list rect $p $k]
            append q "$id $dl net $x1 $y1 $x2 $y2\n"
            if {$lay eq "li1"} {
                foreach pt [grid_points $r $grid $W $H] {
                    lassign $pt cx cy
                    foreach {what ll} [list sq_li1 [lindex [dict get $gds li1] 0] sq_mcon [lindex [dict get $gds mcon] 0]] {
                        set id "s[incr n]"
                        dict set queries $id [list $what $p $k $cx $cy]
                        append q "$id $ll - [expr {$cx - $hv}] [expr {$cy - $hv}] [expr {$cx + $hv}] [expr {$cy + $hv}]\n"
                    }
                }
            }
            incr k
        }
    }
    set qf [file join $work queries.txt]
    set af [file join $work answers.txt]
    set sf [file join [axle::root] scripts pins_layout.py]
    axle::write_atomic $qf $q
    file delete -force $af
    set args [list --gds $gdsf --cell $cn --queries $qf --answers $af]
    set cmd [axle::klayout_python $sf $args]
    if {$cmd eq ""} { error "missing tool: neither PYTHON_EXE nor klayout" }
    if {[catch {exec {*}$cmd </dev/null 2>@1} out]} {
        error "KLayout could not read the layout $layout: [lindex [split [string trim $out] \n] end]"
    }
    if {![file readable $af]} { error "KLayout wrote no answers ($af)" }
    set answers [dict create]
    set gb ""
    set done 0
    foreach l [split [axle::read_file $af] \n] {
        if {$l eq ""} continue
        if {[regexp {^A (\S+) ([01]) (\S+)$} $l -> id cov labs]} {
            dict set answers $id [list $cov [expr {$labs eq "-" ? {} : [split $labs ,]}]]
        } elseif {[regexp {^BOUNDARY (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> a b c d]} {
            set gb [list $a $b $c $d]
        } elseif {$l eq "BOUNDARY none"} {
        } elseif {$l eq "END"} {
            set done 1
        } else {
            error "unparsed KLayout answer '$l' ($af)"
        }
    }
    if {!$done} { error "KLayout answers truncated ($af)" }
    foreach id [dict keys $queries] {
        if {![dict exists $answers $id]} { error "KLayout gave no answer for query $id ($af)" }
    }
    if {$bbox eq ""} {
        if {$gb eq ""} { error "layout $layout has no boundary on areaid.standardc (81/4)" }
        set bbox $gb
    }
    return [dict create boundary $bbox boundary_from $from answers $answers queries $queries]
}

# Write a .mag as GDS in WORK by a separate Magic run; returns {gds {FIXED_BBOX nm}}.
proc axle::pinchk::mag_to_gds {cn mag work} {
    if {[auto_execok magic] eq ""} { error "missing tool: magic (to read $mag)" }
    set rc [axle::pdk_path libs.tech magic [axle::pdk].magicrc]
    set mag [file normalize $mag]
    set out [file join $work $cn.gds]
    set tcl [file join $work mag2gds.tcl]
    axle::write_atomic $tcl [string map [list @MAG@ [list $mag] @WORK@ [list $work] @CN@ [list $cn]] {
        if {[catch {
            load @MAG@ -silent
            if {[cellname list self] ne {@CN@}} { error "top cell is '[cellname list self]', not @CN@" }
            set fb [property FIXED_BBOX]
            cd @WORK@
            gds write @CN@
            puts "AXLE_BBOX $fb"
        } e]} { puts "AXLE_ERROR [lindex [split $e \n] 0]"; exit 1 }
        exit 0
    }]
    catch {exec magic -dnull -noconsole -rcfile $rc $tcl </dev/null 2>@1} log
    if {[regexp -line {^AXLE_ERROR (.*)$} $log -> e]} { error "Magic could not write $mag as GDS: $e" }
    if {![regexp -line {^AXLE_BBOX (.*)$} $log -> fb] || ![file readable $out]} {
        error "Magic could not write $mag as GDS: [lindex [split [string trim $log] \n] end]"
    }
    if {[llength $fb] != 4} { error "$mag has no FIXED_BBOX (got '$fb')" }
    set bb {}
    foreach v $fb {
        if {![string is integer -strict $v]} { error "$mag: FIXED_BBOX '$fb' is not in internal units" }
        lappend bb [nm [axle::um $v]]
    }
    return [list $out $bb]
}

# Judge a pin's DIRECTION, USE and SHAPE (PD, from read_lef) against
# axle::lef_pin_convention of port P of cell NAME; SHAPE only when WITHSHAPE
# (else `any`). Returns {ok field text}: field is `<direction> <use>
# <shape> (expected <direction> <use> <shape>)` (`none` for a statement the
# pin lacks; DIRECTION INOUT TRISTATE etc. joined by `_`), text says what
# differs.
proc axle::pinchk::judge_lef_pin {name p pd withshape} {
    set have {}
    foreach k {direction use shape} {
        set v [dict get $pd $k]
        lappend have [expr {$v eq "" ? "none" : [string map {" " _} $v]}]
    }
    if {[catch {axle::lef_pin_convention $name $p} c]} {
        return [list 0 "[join $have { }] (expected not a port)" "not a port of the cell"]
    }
    set want [list [dict get $c direction] [dict get $c use] \
        [expr {$withshape ? [dict get $c shape] : "any"}]]
    set bad {}
    foreach k {DIRECTION USE SHAPE} h $have w $want {
        if {$w ne "any" && $h ne $w} {
            lappend bad "$k [expr {$h eq {none} ? {missing} : [string map {_ { }} $h]}], expected [expr {$w eq {none} ? {none} : $w}]"
        }
    }
    set field "[join $have { }] (expected [join $want { }])"
    if {[llength $bad]} { return [list 0 $field [join $bad {; }]] }
    return [list 1 $field ""]
}

# Judge one pin from its rects and the layout's answers: {ok text}.
proc axle::pinchk::judge_pin {p pd g ports rails W} {
    variable power
    variable body
    set answers [dict get $g answers]
    set queries [dict get $g queries]
    set rects [dict get $pd rects]
    if {[llength $rects] == 0} { return [list 0 "no RECT"] }
    set bad {}
    # every rect on a compared layer lies on that layer of the layout
    dict for {id qd} $queries {
        lassign $qd what qp k
        if {$what ne "rect" || $qp ne $p} continue
        if {![lindex [dict get $answers $id] 0]} {
            lassign [lindex $rects $k] lay x1 y1 x2 y2
            lappend bad "RECT $lay [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2] is not on $lay of the layout"
        }
    }
    if {$p in $body} {
        if {[llength $bad]} { return [list 0 [join $bad {; }]] }
        return [list 1 "body pin: [llength $rects] RECTs on [lsort -unique [lmap r $rects {lindex $r 0}]]"]
    }
    if {$p in $power} {
        set lay [dict get $rails layer]
        set hw [expr {[nm [dict get $rails width_um]] / 2}]
        if {![dict exists $rails ${p}_y_um]} { return [list 0 "the specification gives no rail ${p}_y_um"] }
        set said {}
        foreach y [dict get $rails ${p}_y_um] {
            set ry [nm $y]
            set need [list 0 [expr {$ry - $hw}] $W [expr {$ry + $hw}]]
            if {![covers $rects $lay $need]} {
                lappend bad "no $lay RECT covers the rail 0 [fmt [lindex $need 1]] [fmt $W] [fmt [lindex $need 3]]"
            } else {
                lappend said "y=[fmt $ry]"
            }
        }
        if {[llength $bad]} { return [list 0 [join $bad {; }]] }
        return [list 1 "$lay over the rails at [join $said {, }]"]
    }
    # signal pin: one li1 rect with an mcon square on the grid, on layout
    # li1 of the net that carries the pin's own label
    set found ""
    set tried 0
    set nli 0
    dict for {id qd} $queries {
        lassign $qd what qp k
        if {$what ne "rect" || $qp ne $p} continue
        lassign [lindex $rects $k] lay x1 y1 x2 y2
        if {$lay ne "li1"} continue
        incr nli
        lassign [dict get $answers $id] cov labels
        set others {}
        foreach l $labels { if {$l in $ports && $l ne $p} { lappend others $l } }
        set labok [expr {$p in $labels && $others eq {}}]
        # any li1 rect of the pin on a shape of another port is a short or a
        # moved pin, whichever rect holds the grid square
        if {$cov && $others ne {}} {
            lappend bad "RECT li1 [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2] lies on the layout's net of [join $others {, }]"
        }
        dict for {sid sd} $queries {
            lassign $sd sw sp sk cx cy
            if {$sw ne "sq_li1" || $sp ne $p || $sk != $k} continue
            incr tried
            if {$found eq "" && $cov && $labok && [lindex [dict get $answers $sid] 0]} {
                # the mcon query follows the li1 query of the same square
                set mid "s[expr {[string range $sid 1 end] + 1}]"
                set mc [expr {[dict exists $answers $mid] && [lindex [dict get $answers $mid] 0] ? "an mcon" : "li1, no mcon"}]
                set found "mcon square at ([fmt $cx], [fmt $cy]) in RECT li1 [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2] (layout: $mc there), label $p"
            }
        }
    }
    if {$nli == 0} { lappend bad "no RECT on li1" }
    if {$found ne "" && $bad eq {}} { return [list 1 $found] }
    if {$found eq "" && $nli > 0} {
        if {$tried == 0} {
            lappend bad "no li1 RECT encloses a whole [dict get [axle::spec template pin_access_grid_um] via] um mcon square centred on a point of the li1 track grid"
        } else {
            lappend bad "no li1 RECT holding a grid mcon square lies on the layout's li1 of the net labelled $p"
        }
    }
    return [list 0 [join [lsort -unique $bad] {; }]]
}

# Is the rectangle NEED (nm) covered by the union of RECTS on LAYER? Checked
# on the grid of the rects' own edges.
proc axle::pinchk::covers {rects layer need} {
    lassign $need nx1 ny1 nx2 ny2
    set xs [list $nx1 $nx2]
    set ys [list $ny1 $ny2]
    set rs {}
    foreach r $rects {
        lassign $r l x1 y1 x2 y2
        if {$l ne $layer} continue
        lappend rs [list $x1 $y1 $x2 $y2]
        foreach x [list $x1 $x2] { if {$x > $nx1 && $x < $nx2} { lappend xs $x } }
        foreach y [list $y1 $y2] { if {$y > $ny1 && $y < $ny2} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set mx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set my [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set in 0
            foreach r $rs {
                lassign $r x1 y1 x2 y2
                if {$mx > $x1 && $mx < $x2 && $my > $y1 && $my < $y2} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}

