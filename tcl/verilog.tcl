# verilog.tcl -- the Verilog model of each cell (the specification, section
# 4) and gate G9 (Verilog delays equal the Liberty tt values to 1 fs).
#
#   axle::write_verilog NAME DRIVE ?LIB? ?OUT?
#        verilog/<cn>.v: both output rails low while CLK is low; while CLK
#        is high, once every input is valid (exactly one rail high), the
#        rails take the function and its complement and hold until CLK
#        falls. The delays of the specify block are read from LIB (default
#        lib/axle__tt_025C_1v80.lib), each at the middle transition and
#        middle load of its table: CLK to each rail, cell_rise (evaluate)
#        and cell_fall (precharge); and each evaluate-through arc of the
#        specification, section 6 (input rail r to output rail o, the arcs
#        of axle::char::through_arcs), as the edge-sensitive path
#        `(posedge r => (o +: r)) = (cell_rise);`: it sets the delay of o's
#        rise when r's rise is the input change that raises o (CLK already
#        high); o's fall, with CLK's fall, takes the CLK path. Tap and fill:
#        empty modules with supply ports, as sky130_fd_sc_hd does.
#   axle::g9 NAME DRIVE ?VFILE? ?LIB?  report build/reports/G9/<cn>.rpt
#        (the old one deleted first); returns pass, or raises a one-line
#        error naming the report on fail. A logic cell: every delay its
#        model carries is compared with the Liberty entry (compared > 0,
#        failed 0, worst_diff_ns and worst_key the largest difference); the
#        model carries one path per evaluate-through arc of the cell's
#        function, and the Liberty one combinational, positive_unate group
#        per arc with rise tables only (cell_rise, rise_transition), no
#        other combinational group. A physical cell: the Liberty holds its cell group with an area and
#        the four pg pins, and the model holds its module with no delay.
#   axle::liberty_entry LIB CELL PIN TIMING_TYPE TABLE ?RELATED?
#        -> {index_1 index_2 rows} of the one timing group of PIN with
#        TIMING_TYPE (and related_pin RELATED when given); two such groups
#        fail

namespace eval axle::vlog {}

proc axle::vlog::tt_corner {} { return tt_025C_1v80 }
proc axle::vlog::default_lib {} {
    return [file join [axle::root] lib axle__[axle::vlog::tt_corner].lib]
}

# A table of one timing group of a pin, from a Liberty file.
proc axle::liberty_entry {lib cell pin ttype table {related ""}} {
    set parsed [axle::liberty_parse $lib]
    set types [dict create]
    set rels [dict create]
    foreach kv $parsed {
        lassign $kv path vals
        if {[lindex $path end] eq "timing_type"} {
            dict set types [join [lrange $path 0 end-1] /] [lindex $vals 0]
        }
        if {[lindex $path end] eq "related_pin"} {
            dict set rels [join [lrange $path 0 end-1] /] [lindex $vals 0]
        }
    }
    set res [dict create]
    set groups {}
    foreach kv $parsed {
        lassign $kv path vals
        if {[llength $path] < 5} continue
        if {[lindex $path 1] ne "cell ($cell)"} continue
        if {[lindex $path 2] ne "pin ($pin)"} continue
        if {![string match "timing ()*" [lindex $path 3]]} continue
        set tg [join [lrange $path 0 3] /]
        if {![dict exists $types $tg]} continue
        if {[dict get $types $tg] ne $ttype} continue
        if {$related ne "" && (![dict exists $rels $tg] || [dict get $rels $tg] ne $related)} continue
        if {![string match "$table (*" [lindex $path 4]]} continue
        if {$tg ni $groups} { lappend groups $tg }
        dict set res [lindex $path end] $vals
    }
    if {[llength $groups] > 1} {
        axle::fail "Liberty $lib: [llength $groups] $ttype timing groups with $table for $cell pin $pin[expr {$related eq "" ? "" : " related to $related"}]"
    }
    foreach k {index_1 index_2 values} {
        if {![dict exists $res $k]} {
            axle::fail "Liberty $lib: no $table $k for $cell pin $pin ($ttype[expr {$related eq "" ? "" : " from $related"}])"
        }
    }
    set n2 [llength [dict get $res index_2]]
    set vals [dict get $res values]
    if {[llength $vals] != $n2 * [llength [dict get $res index_1]]} {
        axle::fail "Liberty $lib: $cell $pin $table has [llength $vals] values"
    }
    set rows {}
    for {set i 0} {$i < [llength $vals]} {incr i $n2} {
        lappend rows [lrange $vals $i [expr {$i + $n2 - 1}]]
    }
    return [list [dict get $res index_1] [dict get $res index_2] $rows]
}

# The table point the Verilog delays are read at: middle of each index.
proc axle::vlog::point {} {
    set i [expr {[llength [axle::spec liberty index_1_transition_ns]] / 2}]
    set j [expr {[llength [axle::spec liberty index_2_load_pf_drive1]] / 2}]
    return [list $i $j]
}

# Delays {rail {rise fall}} of a cell from the Liberty file.
proc axle::vlog::delays {name cn lib} {
    lassign [axle::vlog::point] i j
    set d [dict create]
    foreach rail [axle::char::out_rails $name] {
        lassign [axle::liberty_entry $lib $cn $rail rising_edge cell_rise] -> -> rr
        lassign [axle::liberty_entry $lib $cn $rail falling_edge cell_fall] -> -> rf
        dict set d $rail [list [lindex $rr $i $j] [lindex $rf $i $j]]
    }
    return $d
}

# Evaluate-through delays {"r o" rise} of a cell from the Liberty file: the
# cell_rise of the combinational group of pin o related to r, for each arc
# of the cell's function (axle::char::through_arcs), at the model's point.
proc axle::vlog::through_delays {name cn lib} {
    lassign [axle::vlog::point] i j
    set d [dict create]
    foreach a [axle::char::through_arcs $name] {
        set r [dict get $a from]; set o [dict get $a to]
        lassign [axle::liberty_entry $lib $cn $o combinational cell_rise $r] -> -> rows
        dict set d "$r $o" [lindex $rows $i $j]
    }
    return $d
}

# The combinational timing groups of cell CN in LIB: a list of {pin related
# sense tables}, tables the sorted names of the groups' tables. Each must be
# an arc of the cell's function, positive_unate, with cell_rise and
# rise_transition and no other table; each arc must have its group.
# Returns the count of groups; fails with one line naming the first miss.
proc axle::vlog::through_groups {name cn lib} {
    set g [dict create]
    foreach kv [axle::liberty_parse $lib] {
        lassign $kv path vals
        if {[lindex $path 1] ne "cell ($cn)" || [llength $path] < 4} continue
        if {![regexp {^pin \((.*)\)$} [lindex $path 2] -> pin]} continue
        if {![string match "timing ()*" [lindex $path 3]]} continue
        set k [join [lrange $path 2 3] /]
        if {![dict exists $g $k]} { dict set g $k [dict create pin $pin related "" type "" sense "" tables {}] }
        if {[llength $path] == 5 && [lindex $path 4] in {related_pin timing_type timing_sense}} {
            set f [dict get {related_pin related timing_type type timing_sense sense} [lindex $path 4]]
            dict set g $k $f [lindex $vals 0]
        } elseif {[llength $path] == 5 && $vals eq "group"} {
            dict set g $k tables [lsort [concat [dict get $g $k tables] [list [lindex [split [lindex $path 4] " "] 0]]]]
        }
    }
    set want [lmap a [axle::char::through_arcs $name] {list [dict get $a from] [dict get $a to]}]
    set seen {}
    dict for {k x} $g {
        if {[dict get $x type] ne "combinational"} continue
        set arc [list [dict get $x related] [dict get $x pin]]
        if {$arc ni $want} { axle::fail "Liberty $lib: $cn has a combinational group [join $arc { -> }] that is no evaluate-through arc of its function" }
        if {$arc in $seen} { axle::fail "Liberty $lib: $cn has two combinational groups [join $arc { -> }]" }
        lappend seen $arc
        if {[dict get $x sense] ne "positive_unate"} {
            axle::fail "Liberty $lib: $cn arc [join $arc { -> }] has timing_sense '[dict get $x sense]', not positive_unate"
        }
        if {[dict get $x tables] ne {cell_rise rise_transition}} {
            axle::fail "Liberty $lib: $cn arc [join $arc { -> }] has tables '[dict get $x tables]', not cell_rise and rise_transition only"
        }
    }
    foreach arc $want {
        if {$arc ni $seen} { axle::fail "Liberty $lib: $cn has no combinational group [join $arc { -> }]" }
    }
    return [llength $seen]
}

proc axle::vlog::expr_of {name o} {
    set e [dict get [axle::celldef $name function] $o]
    set e [string map {$ ""} $e]
    if {![regexp {^[A-Za-z0-9_ &|!^?:()]+$} $e]} {
        axle::fail "cell $name: function '$e' of $o has a form the Verilog writer does not translate"
    }
    return $e
}

proc axle::vlog::text {name drive lib} {
    set cn [axle::cellid $name $drive]
    set kind [axle::celldef $name kind]
    set t "// $cn -- Verilog model written by tcl/verilog.tcl (the specification,\n"
    if {$kind eq "physical"} {
        append t "// section 4): no logic; supply ports as in sky130_fd_sc_hd.\n"
        append t "`timescale 1ns / 1fs\n`celldefine\n"
        append t "`ifdef USE_POWER_PINS\n"
        append t "module $cn (VGND, VNB, VPB, VPWR);\n"
        append t "    input VGND;\n    input VNB;\n    input VPB;\n    input VPWR;\n"
        append t "endmodule\n"
        append t "`else\n"
        append t "module $cn ();\n"
        append t "    supply0 VGND;\n    supply0 VNB;\n    supply1 VPB;\n    supply1 VPWR;\n"
        append t "endmodule\n"
        append t "`endif\n`endcelldefine\n"
        return $t
    }
    if {$kind ne "logic"} { axle::fail "cell $cn: Verilog model of kind '$kind' is not built yet" }
    if {![file readable $lib]} { axle::fail "cell $cn: missing Liberty file $lib (delays are read from it)" }
    set dl [axle::vlog::delays $name $cn $lib]
    lassign [axle::vlog::point] i j
    set i1 [lindex [axle::spec liberty index_1_transition_ns] $i]
    set i2 [expr {[lindex [axle::spec liberty index_2_load_pf_drive1] $j] * $drive}]
    set ins [axle::char::in_rails $name]
    set outs [axle::char::out_rails $name]
    set ports [axle::ports $name]
    set sig [lsearch -all -inline -not -regexp $ports {^(VGND|VNB|VPB|VPWR)$}]
    append t "// section 4). CLK low: both output rails low (precharge). CLK high: once\n"
    append t "// every input has exactly one rail high, the rails take the function and\n"
    append t "// its complement and hold until CLK falls. Delays: [file tail $lib],\n"
    append t "// transition [format %g $i1] ns, load [format %g $i2] pF (CLK: cell_rise evaluate,\n"
    append t "// cell_fall precharge; posedge of an input rail: the evaluate-through\n"
    append t "// arc's cell_rise).\n"
    append t "`timescale 1ns / 1fs\n`celldefine\n"
    set pre [lrange $ports 0 [expr {[lsearch $ports VGND] - 1}]]
    set post [lrange $ports [expr {[lsearch $ports VPWR] + 1}] end]
    append t "module $cn ([join $pre {, }],\n"
    append t "`ifdef USE_POWER_PINS\n    VGND, VNB, VPB, VPWR,\n`endif\n"
    append t "    [join $post {, }]);\n"
    foreach p [concat $ins CLK] { append t "    input $p;\n" }
    foreach p $outs { append t "    output $p;\n" }
    append t "`ifdef USE_POWER_PINS\n    input VGND;\n    input VNB;\n    input VPB;\n    input VPWR;\n"
    append t "`else\n    supply0 VGND;\n    supply0 VNB;\n    supply1 VPB;\n    supply1 VPWR;\n`endif\n"
    set valid {}
    foreach in [axle::celldef $name inputs] {
        append t "    wire $in = ${in}_T;\n"
        lappend valid "(${in}_T ^ ${in}_F)"
    }
    append t "    wire valid = [join $valid { & }];\n"
    foreach p $outs { append t "    reg ${p}_q;\n" }
    append t "    always @* begin\n"
    append t "        if (CLK !== 1'b1) begin\n"
    foreach p $outs { append t "            ${p}_q = 1'b0;\n" }
    set none [join [lmap p $outs {format "!%s_q" $p}] " && "]
    append t "        end else if ($none && valid === 1'b1) begin\n"
    foreach o [axle::celldef $name outputs] {
        set e [axle::vlog::expr_of $name $o]
        append t "            ${o}_T_q = ($e) ? 1'b1 : 1'b0;\n"
        append t "            ${o}_F_q = ($e) ? 1'b0 : 1'b1;\n"
    }
    append t "        end\n    end\n"
    foreach p $outs { append t "    assign $p = ${p}_q;\n" }
    append t "    specify\n"
    foreach p $outs {
        lassign [dict get $dl $p] r f
        append t [format "        (CLK => %s) = (%.6f, %.6f);\n" $p $r $f]
    }
    # evaluate-through arcs: the output rail's rise when the input rail's
    # rise raises it (CLK high)
    dict for {k d} [axle::vlog::through_delays $name $cn $lib] {
        lassign $k r o
        append t [format "        (posedge %s => (%s +: %s)) = (%.6f);\n" $r $o $r $d]
    }
    append t "    endspecify\n"
    append t "endmodule\n`endcelldefine\n"
    return $t
}

proc axle::write_verilog {name drive {lib ""} {out ""}} {
    set cn [axle::cellid $name $drive]
    if {$lib eq ""} { set lib [axle::vlog::default_lib] }
    if {$out eq ""} { set out [file join [axle::root] verilog $cn.v] }
    return [axle::write_atomic $out [axle::vlog::text $name $drive $lib]]
}

# The G9 limit in ns, read from the specification's section 11 table (the
# row "| G9 | ... | equal to N fs |"): docs/spec/spec.json holds no value
# for it.
proc axle::vlog::tol_ns {} {
    set md [file join [file dirname [axle::specfile]] SPECIFICATION.md]
    if {![file readable $md]} { axle::fail "no G9 limit: specification text $md missing" }
    set t [axle::read_file $md]
    if {![regexp -line {^\|\s*G9\s*\|[^|]*\|\s*equal to ([0-9.eE+-]+) fs\s*\|\s*$} $t -> fs] \
            || ![string is double -strict $fs] || $fs <= 0} {
        axle::fail "specification $md: no G9 limit 'equal to N fs' in the section 11 table"
    }
    return [expr {$fs * 1e-6}]
}

# G9: every specify delay equals the Liberty tt entry to the limit.
proc axle::g9 {name drive {vfile ""} {lib ""}} {
    set report [axle::builddir reports G9 ${name}_$drive.rpt]
    axle::report_delete $report
    if {$lib eq ""} { set lib [axle::vlog::default_lib] }
    set cn ${name}_$drive
    if {$vfile eq ""} { set vfile [file join [axle::root] verilog $cn.v] }
    set pairs [list cell $cn verilog [file normalize $vfile] liberty [file normalize $lib]]
    set res {}
    set rc [catch {
        set cn [axle::cellid $name $drive]
        set kind [axle::celldef $name kind]
        lappend pairs kind $kind tol_ns [axle::vlog::tol_ns]
        foreach {k f} [list Verilog $vfile Liberty $lib] {
            if {![file isfile $f] || ![file readable $f]} { axle::fail "no $k file $f" }
            if {[file size $f] == 0} { axle::fail "$k file $f is empty" }
        }
        set v [axle::read_file $vfile]
        if {![regexp "(?n)^\\s*module\\s+$cn\\s*\\(" $v]} { axle::fail "no module $cn in $vfile" }
        set res [axle::vlog::liberty_cell $cn $lib]
        if {$kind ne "logic"} {
            # no arcs: the module must hold no specify block
            if {[regexp {\mspecify\M|=>} [regsub -all -line {//.*$} $v {}]]} { axle::fail "$vfile: delay or specify block in $cn, a cell with no arcs" }
            lappend res compared 0 failed 0 worst_diff_ns 0 worst_key none first_failure none
        } else {
            lappend res {*}[axle::vlog::g9_compare $name $cn $vfile $lib [axle::vlog::tol_ns]]
        }
    } err]
    if {$rc} {
        lappend pairs {*}$res error [regsub {^axle: } $err {}]
        axle::report $report fail $pairs
        axle::fail "G9 $cn: [regsub {^axle: } $err {}]; report $report"
    }
    set pairs [concat $pairs $res]
    set ok [expr {[dict get $res liberty_cell] eq $cn && [dict get $res failed] == 0 \
        && ($kind ne "logic" || [dict get $res compared] > 0)}]
    set v [expr {$ok ? "pass" : "fail"}]
    axle::report $report $v $pairs
    if {!$ok} { axle::fail "G9 $cn: [dict get $res failed] of [dict get $res compared] delays differ from the Liberty tt values by more than [dict get $pairs tol_ns] ns (first: [dict get $res first_failure]); report $report" }
    return pass
}

# The cell's group in the Liberty file: its area (> 0) and its four pg pins
# (VGND VNB VPB VPWR). Fails when the group or one of them is not there.
proc axle::vlog::liberty_cell {cn lib} {
    set area none
    set pg {}
    set found 0
    foreach kv [axle::liberty_parse $lib] {
        lassign $kv path vals
        if {[lindex $path 1] ne "cell ($cn)"} continue
        if {[llength $path] == 2 && $vals eq "group"} { set found 1 }
        if {[llength $path] == 3 && [lindex $path 2] eq "area"} { set area [lindex $vals 0] }
        if {[llength $path] == 3 && [regexp {^pg_pin \(([^)]*)\)$} [lindex $path 2] -> p]} { lappend pg $p }
    }
    if {!$found} { axle::fail "Liberty $lib holds no cell $cn" }
    set res [list liberty_cell $cn liberty_area $area liberty_pg_pins [lsort $pg]]
    if {![string is double -strict $area] || $area <= 0} { axle::fail "Liberty $lib: cell $cn has area '$area'" }
    if {[lsort $pg] ne [lsort {VGND VNB VPB VPWR}]} { axle::fail "Liberty $lib: cell $cn has pg pins '[lsort $pg]', not VGND VNB VPB VPWR" }
    return $res
}

# Every delay line of the model, compared with the Liberty entry it was read
# from. Returns the report figures; the worst is the largest difference.
proc axle::vlog::g9_compare {name cn vfile lib tol} {
    set v [axle::read_file $vfile]
    set dl [axle::vlog::delays $name $cn $lib]
    set ngroups [axle::vlog::through_groups $name $cn $lib]
    set tl [axle::vlog::through_delays $name $cn $lib]
    set found [dict create]
    set thru [dict create]
    foreach line [split $v \n] {
        if {[regexp {^\s*\(\s*CLK\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*(\S+)\s*,\s*(\S+)\s*\)\s*;\s*$} $line -> p r f]} {
            if {![string is double -strict $r] || ![string is double -strict $f]} {
                axle::fail "$vfile: unparsed delay line '[string trim $line]'"
            }
            if {[dict exists $found $p]} { axle::fail "$vfile: two CLK => $p delays" }
            if {$p ni [axle::char::out_rails $name]} { axle::fail "$vfile: delay to unknown pin $p" }
            dict set found $p [list $r $f]
        } elseif {[regexp {^\s*\(\s*posedge\s+(\w+)\s*=>\s*\(\s*(\w+)\s*\+:\s*(\w+)\s*\)\s*\)\s*=\s*\(\s*(\S+)\s*\)\s*;\s*$} $line -> r o src d]} {
            if {![string is double -strict $d] || $src ne $r} {
                axle::fail "$vfile: unparsed delay line '[string trim $line]'"
            }
            if {![dict exists $tl "$r $o"]} { axle::fail "$vfile: path $r => $o is no evaluate-through arc of $cn" }
            if {[dict exists $thru "$r $o"]} { axle::fail "$vfile: two $r => $o delays" }
            dict set thru "$r $o" $d
        } elseif {[regexp {=>|\*>|specparam|\$setup|\$hold|\$width|\$recovery|\$removal|\$period} $line]} {
            axle::fail "$vfile: unparsed timing line '[string trim $line]'"
        }
    }
    # every delay of the model beside its Liberty entry: {key verilog liberty}
    set pairs {}
    foreach rail [axle::char::out_rails $name] {
        if {![dict exists $found $rail]} { axle::fail "$vfile: no CLK => $rail delay" }
        foreach vv [dict get $found $rail] lv [dict get $dl $rail] edge {rise fall} {
            lappend pairs [list "$rail $edge" $vv $lv]
        }
    }
    set nt 0
    dict for {k lv} $tl {
        lassign $k r o
        if {![dict exists $thru $k]} { axle::fail "$vfile: no posedge $r => $o delay" }
        lappend pairs [list "$r -> $o rise" [dict get $thru $k] $lv]
        incr nt
    }
    set n 0
    set bad 0
    set worst 0.0
    set wkey none
    set first none
    foreach p $pairs {
        lassign $p key vv lv
        incr n
        set d [expr {abs($vv - $lv)}]
        if {$d > $worst} {
            set worst $d
            set wkey $key
        }
        if {$d > $tol} {
            incr bad
            if {$first eq "none"} { set first "$key: Verilog $vv ns, Liberty $lv ns" }
        }
    }
    return [list compared $n compared_through $nt liberty_through_groups $ngroups failed $bad \
        worst_diff_ns [format %.3g $worst] worst_key $wkey first_failure $first]
}
