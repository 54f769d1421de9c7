# liberty.tcl -- Liberty pieces and libraries (the specification, section 6),
# and the Liberty gates G6 (OpenSTA reads every file, no error, no warning)
# and G8 (committed Liberty within tolerance of the regenerated one).
#
#   axle::liberty_piece NAME DRIVE CORNER NETLIST ?OUT?
#        characterize (logic cells) and write the piece
#        lib/pieces/<cn>__<corner>.lib (or OUT); returns the path
#   axle::write_liberty_piece DATA OUT   write a piece from a dict of
#        axle::characterize (or {kind physical cell CN corner C}); an output
#        rail carries its CLK arcs (rising_edge, falling_edge) and then its
#        evaluate-through arcs (combinational, positive_unate, rise tables)
#   axle::merge_liberty CORNER ?PIECEDIR? ?OUT?
#        merge every piece of the corner into lib/axle__<corner>.lib
#   axle::g6 SUBJECT FILES     G6 report build/reports/G6/SUBJECT.rpt
#   axle::liberty_compare COMMITTED REGEN REPORT      G8 judgement, of a
#        piece (lib/pieces/<cn>__<corner>.lib) or of a merged library
#        (lib/axle__<corner>.lib against the one merged from the
#        regenerated pieces), with the same rules
#   axle::g8 NAME DRIVE CORNER NETLIST   regenerate into build/char/ and
#        compare with lib/pieces/<cn>__<corner>.lib
#   axle::liberty_parse FILE   -> list of {key values} (figures of a file)
# Each gate deletes its old report first, then checks its tools and inputs,
# writes its report (first line `verdict: pass|fail`, then the fields the
# verdict rests on) and returns pass, or raises a one-line error naming the
# report on fail.
#
# Units: time 1 ns, capacitance 1 pF, voltage 1 V, current 1 mA, leakage
# 1 nW; internal energy in pF * V^2 = pJ. Every piece is a complete library
# named axle__<corner> holding one cell; the merged library holds all.

namespace eval axle::lib {}

proc axle::lib::num {x} {
    if {![string is double -strict $x]} { axle::fail "Liberty value '$x' is not a number" }
    return [format %.10f $x]
}
proc axle::lib::numlist {xs} {
    return [join [lmap x $xs {axle::lib::num $x}] ", "]
}

# --- sections ---------------------------------------------------------------

proc axle::lib::header {corner} {
    set c [axle::spec corners $corner]
    set vdd [dict get $c vdd]
    set t ""
    append t "/* axle-duals dual-rail SABL cells, corner $corner: models\n"
    append t "   '[dict get $c models]', [dict get $c temp_c] C, VDD [dict get $c vdd] V\n"
    append t "   (the specification, sections 5 and 6). Written by tcl/liberty.tcl from\n"
    append t "   ngspice runs on the extracted netlists (tcl/char.tcl). */\n"
    append t "library (\"axle__$corner\") \{\n"
    append t "    technology (\"cmos\");\n"
    append t "    delay_model : \"table_lookup\";\n"
    append t "    revision : 1.0;\n"
    append t [axle::lib::units]
    set dl [axle::spec liberty delay_threshold_pct]
    set sl [axle::spec liberty slew_lower_pct]
    set su [axle::spec liberty slew_upper_pct]
    foreach {k v} [list input_threshold_pct_rise $dl input_threshold_pct_fall $dl \
                       output_threshold_pct_rise $dl output_threshold_pct_fall $dl \
                       slew_lower_threshold_pct_rise $sl slew_lower_threshold_pct_fall $sl \
                       slew_upper_threshold_pct_rise $su slew_upper_threshold_pct_fall $su] {
        append t "    $k : [axle::lib::num $v];\n"
    }
    append t "    slew_derate_from_library : 1.0;\n"
    append t "    nom_process : 1.0;\n"
    append t "    nom_temperature : [axle::lib::num [dict get $c temp_c]];\n"
    append t "    nom_voltage : [axle::lib::num $vdd];\n"
    append t "    default_cell_leakage_power : 0.0;\n"
    append t "    default_fanout_load : 1.0;\n"
    append t "    default_inout_pin_cap : 0.0;\n"
    append t "    default_input_pin_cap : 0.0;\n"
    append t "    default_output_pin_cap : 0.0;\n"
    append t "    default_leakage_power_density : 0.0;\n"
    append t "    default_max_transition : [axle::lib::num [axle::spec limits max_transition_ns]];\n"
    append t "    default_operating_conditions : \"$corner\";\n"
    append t "    operating_conditions (\"$corner\") \{\n"
    append t "        process : 1.0;\n"
    append t "        temperature : [axle::lib::num [dict get $c temp_c]];\n"
    append t "        voltage : [axle::lib::num $vdd];\n"
    append t "        tree_type : \"balanced_tree\";\n"
    append t "    \}\n"
    foreach {n v} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        append t "    voltage_map (\"$n\", [axle::lib::num $v]);\n"
    }
    append t [axle::lib::templates]
    return $t
}

proc axle::lib::units {} {
    set t ""
    append t "    time_unit : \"1ns\";\n"
    append t "    voltage_unit : \"1V\";\n"
    append t "    current_unit : \"1mA\";\n"
    append t "    leakage_power_unit : \"1nW\";\n"
    append t "    pulling_resistance_unit : \"1kohm\";\n"
    append t "    capacitive_load_unit (1.0, \"pf\");\n"
    return $t
}

# Template names per drive: the load index is the drive-1 index times the drive.
proc axle::lib::tname {kind drive} { return "axle_${kind}_5x5_x$drive" }

proc axle::lib::templates {} {
    set t ""
    set i1 [axle::spec liberty index_1_transition_ns]
    foreach d [axle::spec cells drives] {
        set i2 [lmap c [axle::spec liberty index_2_load_pf_drive1] {expr {$c * $d}}]
        append t "    lu_table_template (\"[axle::lib::tname del $d]\") \{\n"
        append t "        variable_1 : \"input_net_transition\";\n"
        append t "        variable_2 : \"total_output_net_capacitance\";\n"
        append t "        index_1 (\"[axle::lib::numlist $i1]\");\n"
        append t "        index_2 (\"[axle::lib::numlist $i2]\");\n"
        append t "    \}\n"
        append t "    power_lut_template (\"[axle::lib::tname pwr $d]\") \{\n"
        append t "        variable_1 : \"input_transition_time\";\n"
        append t "        variable_2 : \"total_output_net_capacitance\";\n"
        append t "        index_1 (\"[axle::lib::numlist $i1]\");\n"
        append t "        index_2 (\"[axle::lib::numlist $i2]\");\n"
        append t "    \}\n"
    }
    return $t
}

proc axle::lib::pg_pins {} {
    set t ""
    append t "        pg_pin (\"VGND\") \{\n            pg_type : \"primary_ground\";\n            related_bias_pin : \"VNB\";\n            voltage_name : \"VGND\";\n        \}\n"
    append t "        pg_pin (\"VNB\") \{\n            pg_type : \"pwell\";\n            physical_connection : \"device_layer\";\n            voltage_name : \"VNB\";\n        \}\n"
    append t "        pg_pin (\"VPB\") \{\n            pg_type : \"nwell\";\n            physical_connection : \"device_layer\";\n            voltage_name : \"VPB\";\n        \}\n"
    append t "        pg_pin (\"VPWR\") \{\n            pg_type : \"primary_power\";\n            related_bias_pin : \"VPB\";\n            voltage_name : \"VPWR\";\n        \}\n"
    return $t
}

# A 2-D table group: NAME (TEMPLATE) { index_1; index_2; values }.
proc axle::lib::table {indent name tmpl i1 i2 rows} {
    set p [string repeat " " $indent]
    set t "$p$name (\"$tmpl\") \{\n"
    append t "$p    index_1 (\"[axle::lib::numlist $i1]\");\n"
    append t "$p    index_2 (\"[axle::lib::numlist $i2]\");\n"
    set rl [lmap r $rows {format {"%s"} [axle::lib::numlist $r]}]
    append t "$p    values ([join $rl ", \\\n$p        "]);\n"
    append t "$p\}\n"
    return $t
}

# CLK-to-output arcs of one output rail: evaluate (rising_edge, cell_rise)
# and precharge (falling_edge, cell_fall).
proc axle::lib::timing {data rail} {
    set d [dict get $data drive]
    set i1 [dict get $data index_1]; set i2 [dict get $data index_2]
    set a [dict get $data arcs $rail]
    set t ""
    append t "            timing () \{\n"
    append t "                related_pin : \"CLK\";\n"
    append t "                timing_type : \"rising_edge\";\n"
    append t [axle::lib::table 16 cell_rise [axle::lib::tname del $d] $i1 $i2 [dict get $a rise delay]]
    append t [axle::lib::table 16 rise_transition [axle::lib::tname del $d] $i1 $i2 [dict get $a rise trans]]
    append t "            \}\n"
    append t "            timing () \{\n"
    append t "                related_pin : \"CLK\";\n"
    append t "                timing_type : \"falling_edge\";\n"
    append t [axle::lib::table 16 cell_fall [axle::lib::tname del $d] $i1 $i2 [dict get $a fall delay]]
    append t [axle::lib::table 16 fall_transition [axle::lib::tname del $d] $i1 $i2 [dict get $a fall trans]]
    append t "            \}\n"
    return $t
}

# Evaluate-through arcs to one output rail (the specification, section 6):
# one timing group per input rail whose rise can raise RAIL, related to that
# rail, combinational and positive_unate, with rise tables only (the rail's
# fall is the precharge arc from CLK). index_1 is the input rail's
# transition, index_2 the load. In the order of axle::char::through_arcs.
proc axle::lib::through {data rail} {
    set d [dict get $data drive]
    set i1 [dict get $data index_1]; set i2 [dict get $data index_2]
    set t ""
    foreach a [dict get $data through] {
        if {[dict get $a to] ne $rail} continue
        append t "            timing () \{\n"
        append t "                related_pin : \"[dict get $a from]\";\n"
        append t "                timing_sense : \"positive_unate\";\n"
        append t "                timing_type : \"combinational\";\n"
        append t [axle::lib::table 16 cell_rise [axle::lib::tname del $d] $i1 $i2 [dict get $a delay]]
        append t [axle::lib::table 16 rise_transition [axle::lib::tname del $d] $i1 $i2 [dict get $a trans]]
        append t "            \}\n"
    }
    return $t
}

# Internal energy of one output rail, related to CLK.
proc axle::lib::power {data rail} {
    set d [dict get $data drive]
    set i1 [dict get $data index_1]; set i2 [dict get $data index_2]
    set a [dict get $data arcs $rail]
    set t ""
    append t "            internal_power () \{\n"
    append t "                related_pin : \"CLK\";\n"
    append t [axle::lib::table 16 rise_power [axle::lib::tname pwr $d] $i1 $i2 [dict get $a rise energy]]
    append t [axle::lib::table 16 fall_power [axle::lib::tname pwr $d] $i1 $i2 [dict get $a fall energy]]
    append t "            \}\n"
    return $t
}

proc axle::lib::pin {data port} {
    set name [dict get $data name]
    set t "        pin (\"$port\") \{\n"
    if {$port in [axle::char::out_rails $name]} {
        append t "            direction : \"output\";\n"
        append t "            max_capacitance : [axle::lib::num [lindex [dict get $data index_2] end]];\n"
        append t "            max_transition : [axle::lib::num [axle::spec limits max_transition_ns]];\n"
        append t "            related_power_pin : \"VPWR\";\n"
        append t "            related_ground_pin : \"VGND\";\n"
        append t [axle::lib::power $data $port]
        append t [axle::lib::timing $data $port]
        append t [axle::lib::through $data $port]
    } else {
        append t "            direction : \"input\";\n"
        if {$port eq "CLK"} { append t "            clock : \"true\";\n" }
        append t "            capacitance : [axle::lib::num [dict get $data capacitance $port]];\n"
        append t "            max_transition : [axle::lib::num [axle::spec limits max_transition_ns]];\n"
        append t "            related_power_pin : \"VPWR\";\n"
        append t "            related_ground_pin : \"VGND\";\n"
        if {$port ne "CLK"} {
            append t "            timing () \{\n"
            append t "                related_pin : \"CLK\";\n"
            append t "                timing_type : \"setup_rising\";\n"
            append t "                rise_constraint (\"scalar\") \{\n"
            append t "                    values (\"[axle::lib::num [dict get $data setup $port value]]\");\n"
            append t "                \}\n"
            append t "            \}\n"
        }
    }
    append t "        \}\n"
    return $t
}

# Cell area (um^2): the definition's site count for the drive times the
# site width, times the cell height (the specification, section 2); the
# same numbers the layout and its LEF SIZE are drawn from.
proc axle::lib::area {name drive} {
    return [expr {[axle::cell_width $name $drive] * [axle::spec template cell_height_um]}]
}

proc axle::lib::cell {data} {
    set cn [dict get $data cell]
    set t "    cell (\"$cn\") \{\n"
    append t "        area : [axle::lib::num [axle::lib::area [dict get $data name] [dict get $data drive]]];\n"
    if {[dict get $data kind] eq "physical"} {
        append t "        dont_touch : true;\n"
        append t "        dont_use : true;\n"
        append t [axle::lib::pg_pins]
        append t "    \}\n"
        return $t
    }
    set lk [lmap l [dict get $data leakage] {dict get $l value}]
    append t "        cell_leakage_power : [axle::lib::num [axle::char::mean $lk]];\n"
    foreach l [dict get $data leakage] {
        append t "        leakage_power () \{\n"
        append t "            when : \"[dict get $l when]\";\n"
        append t "            value : [axle::lib::num [dict get $l value]];\n"
        append t "        \}\n"
    }
    append t [axle::lib::pg_pins]
    set name [dict get $data name]
    foreach p [axle::ports $name] {
        if {$p in {VGND VNB VPB VPWR}} continue
        append t [axle::lib::pin $data $p]
    }
    append t "    \}\n"
    return $t
}

# --- pieces and the merged library -----------------------------------------

proc axle::lib::piece_text {data} {
    return "[axle::lib::header [dict get $data corner]][axle::lib::cell $data]\}\n"
}

proc axle::write_liberty_piece {data out} {
    return [axle::write_atomic $out [axle::lib::piece_text $data]]
}

proc axle::liberty_piece {name drive corner netlist {out ""}} {
    set cn [axle::cellid $name $drive]
    if {![dict exists [axle::spec corners] $corner]} { axle::fail "cell $cn: unknown corner '$corner'" }
    if {$out eq ""} { set out [file join [axle::root] lib pieces ${cn}__$corner.lib] }
    if {[axle::celldef $name kind] eq "physical"} {
        set data [dict create kind physical cell $cn name $name drive $drive corner $corner]
    } else {
        set data [axle::characterize $name $drive $corner $netlist]
        dict set data kind [axle::celldef $name kind]
    }
    return [axle::write_liberty_piece $data $out]
}

# Split a piece into its header (up to the first cell) and its cell groups.
proc axle::lib::split_piece {file} {
    set t [axle::read_file $file]
    set i [string first "\n    cell (" $t]
    if {$i < 0} { axle::fail "Liberty piece $file: no cell group" }
    set head [string range $t 0 $i]
    set body [string trimright [string range $t [expr {$i + 1}] end]]
    if {[string index $body end] ne "\}"} { axle::fail "Liberty piece $file: library group not closed" }
    set body [string range $body 0 end-1]
    return [list $head $body]
}

proc axle::merge_liberty {corner {piecedir ""} {out ""}} {
    if {![dict exists [axle::spec corners] $corner]} { axle::fail "merge: unknown corner '$corner'" }
    if {$piecedir eq ""} { set piecedir [file join [axle::root] lib pieces] }
    if {$out eq ""} { set out [file join [axle::root] lib axle__$corner.lib] }
    set files [lsort [glob -nocomplain -directory $piecedir *__$corner.lib]]
    if {[llength $files] == 0} { axle::fail "merge: no Liberty piece for corner $corner in $piecedir" }
    set head ""
    set body ""
    foreach f $files {
        lassign [axle::lib::split_piece $f] h b
        if {$head eq ""} {
            set head $h
            set first $f
        } elseif {$h ne $head} {
            axle::fail "merge: header of $f differs from that of $first"
        }
        append body $b
    }
    return [axle::write_atomic $out "$head$body\}\n"]
}

# --- parsing ----------------------------------------------------------------

# Tokens of a Liberty text: {type text line} with type id|str|punct.
proc axle::lib::tokens {file} {
    set t [axle::read_file $file]
    # comments become blanks (keeping line count)
    while {[set i [string first "/*" $t]] >= 0} {
        set j [string first "*/" $t [expr {$i + 2}]]
        if {$j < 0} { axle::fail "Liberty $file: comment not closed" }
        set c [string range $t $i [expr {$j + 1}]]
        set t [string replace $t $i [expr {$j + 1}] [regsub -all {[^\n]} $c { }]]
    }
    set toks {}
    set line 1
    foreach w [regexp -all -inline {"[^"\n]*"|[(){}:;,]|[A-Za-z0-9_.+\-!&|]+|\\\n|\n|\S} $t] {
        if {$w eq "\n"} { incr line; continue }
        if {$w eq "\\\n"} { incr line; continue }
        set ch [string index $w 0]
        if {$ch eq "\""} {
            if {[string length $w] < 2 || [string index $w end] ne "\""} {
                axle::fail "Liberty $file line $line: string not closed"
            }
            lappend toks [list str [string range $w 1 end-1] $line]
        } elseif {$w in {( ) \{ \} : ; ,}} {
            lappend toks [list punct $w $line]
        } elseif {[regexp {^[A-Za-z0-9_.+\-!&|]+$} $w]} {
            lappend toks [list id $w $line]
        } else {
            axle::fail "Liberty $file line $line: unexpected character '$w'"
        }
    }
    return $toks
}

# Figures of a Liberty file: list of {key value-list}, keys are paths of
# group names (unnamed groups numbered among their siblings).
proc axle::liberty_parse {file} {
    set toks [axle::lib::tokens $file]
    set pos 0
    set out {}
    axle::lib::parse_stmts $file $toks pos {} out 1
    if {$pos != [llength $toks]} {
        axle::fail "Liberty $file line [lindex $toks $pos 2]: text after the library group"
    }
    return $out
}

proc axle::lib::tok {file toks pos} {
    if {$pos >= [llength $toks]} { axle::fail "Liberty $file: unexpected end of file" }
    return [lindex $toks $pos]
}

proc axle::lib::parse_stmts {file toks posv path outv top} {
    upvar $posv pos $outv out
    set count [dict create]
    set ngroups 0
    while {$pos < [llength $toks]} {
        lassign [lindex $toks $pos] ty tx ln
        if {$ty eq "punct" && $tx eq "\}"} {
            if {$top} { axle::fail "Liberty $file line $ln: '\}' without a group" }
            return
        }
        if {$ty ne "id"} { axle::fail "Liberty $file line $ln: expected a name, found '$tx'" }
        set name $tx
        incr pos
        lassign [axle::lib::tok $file $toks $pos] ty2 tx2 ln2
        if {$tx2 eq ":"} {
            incr pos
            set vals {}
            while {1} {
                lassign [axle::lib::tok $file $toks $pos] ty3 tx3 ln3
                if {$ty3 eq "punct" && $tx3 eq ";"} { incr pos; break }
                if {$ty3 eq "punct"} { axle::fail "Liberty $file line $ln3: unexpected '$tx3' in attribute $name" }
                if {$ln3 != $ln} { axle::fail "Liberty $file line $ln: attribute $name has no ';'" }
                lappend vals $tx3
                incr pos
            }
            if {[llength $vals] == 0} { axle::fail "Liberty $file line $ln: attribute $name has no value" }
            lappend out [list [concat $path [list $name]] $vals]
            continue
        }
        if {$tx2 ne "("} { axle::fail "Liberty $file line $ln2: expected ':' or '(' after $name, found '$tx2'" }
        incr pos
        set args {}
        while {1} {
            lassign [axle::lib::tok $file $toks $pos] ty3 tx3 ln3
            incr pos
            if {$ty3 eq "punct" && $tx3 eq ")"} break
            if {$ty3 eq "punct" && $tx3 eq ","} continue
            if {$ty3 eq "punct"} { axle::fail "Liberty $file line $ln3: unexpected '$tx3' in $name (...)" }
            lappend args $tx3
        }
        lassign [axle::lib::tok $file $toks $pos] ty4 tx4 ln4
        if {$ty4 eq "punct" && $tx4 eq ";"} {
            incr pos
            # complex attribute: split quoted lists on commas
            set vals {}
            foreach a $args {
                foreach x [split $a ,] {
                    set x [string trim $x]
                    if {$x eq ""} { axle::fail "Liberty $file line $ln: empty field in $name" }
                    lappend vals $x
                }
            }
            lappend out [list [concat $path [list $name]] $vals]
            continue
        }
        if {!($ty4 eq "punct" && $tx4 eq "\{")} {
            axle::fail "Liberty $file line $ln4: expected ';' or '\{' after $name (...), found '$tx4'"
        }
        incr pos
        set key "$name ([join $args ,])"
        set k [expr {[dict exists $count $key] ? [dict get $count $key] + 1 : 1}]
        dict set count $key $k
        if {$k > 1 || [llength $args] == 0} { append key "#$k" }
        lappend out [list [concat $path [list $key]] group]
        axle::lib::parse_stmts $file $toks pos [concat $path [list $key]] out 0
        lassign [axle::lib::tok $file $toks $pos] ty5 tx5 ln5
        if {!($ty5 eq "punct" && $tx5 eq "\}")} { axle::fail "Liberty $file line $ln5: group $name not closed" }
        incr pos
        incr ngroups
        if {$top} {
            if {$ngroups > 1 || $name ne "library"} { axle::fail "Liberty $file line $ln: top level is not one library group" }
        }
    }
    if {!$top} { axle::fail "Liberty $file: unexpected end of file inside a group" }
    if {$ngroups == 0} { axle::fail "Liberty $file: no library group" }
}

# --- G8: committed against regenerated --------------------------------------

# Groups whose figures are times (the absolute tolerance applies).
proc axle::lib::is_time_key {key} {
    if {[lindex $key end] ne "values"} { return 0 }
    foreach g [lrange $key 0 end-1] {
        set n [lindex [split $g " #"] 0]
        if {$n in {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}} { return 1 }
    }
    return 0
}

# Compare two parsed files; returns a dict of figures for the report.
proc axle::lib::compare {committed regen} {
    set rel [axle::spec liberty regen_tol_rel]
    set abs [axle::spec liberty regen_tol_abs_ns]
    set ca [dict create]; set ra [dict create]
    foreach kv [axle::liberty_parse $committed] { dict set ca [join [lindex $kv 0] /] [lindex $kv 1] }
    foreach kv [axle::liberty_parse $regen] { dict set ra [join [lindex $kv 0] /] [lindex $kv 1] }
    set res [dict create compared 0 failed 0 missing_in_regenerated 0 missing_in_committed 0 \
        worst_ratio 0.0 worst_key none first_failure none]
    dict set res cells_committed [axle::lib::cell_names $ca]
    dict set res cells_regenerated [axle::lib::cell_names $ra]
    set fails {}
    dict for {k cv} $ca {
        if {![dict exists $ra $k]} {
            dict incr res missing_in_regenerated
            lappend fails "missing in regenerated: $k"
            continue
        }
        set rv [dict get $ra $k]
        if {[llength $cv] != [llength $rv]} {
            dict incr res failed
            lappend fails "$k: [llength $cv] values committed, [llength $rv] regenerated"
            continue
        }
        set istime [axle::lib::is_time_key [split $k /]]
        set n 0
        foreach a $cv b $rv {
            incr n
            dict incr res compared
            if {[string is double -strict $a] && [string is double -strict $b]} {
                set allow [expr {$rel * abs($b)}]
                if {$istime} { set allow [expr {max($allow, $abs)}] }
                set diff [expr {abs($a - $b)}]
                if {$allow > 0} {
                    set ratio [expr {$diff / $allow}]
                } else {
                    set ratio [expr {$diff > 0 ? 1e99 : 0.0}]
                }
                if {$ratio > [dict get $res worst_ratio]} {
                    dict set res worst_ratio $ratio
                    dict set res worst_key "$k\[$n\]"
                }
                if {$diff > $allow} {
                    dict incr res failed
                    lappend fails "$k\[$n\]: committed $a, regenerated $b, allowed difference [format %.3g $allow]"
                }
            } elseif {$a ne $b} {
                dict incr res failed
                lappend fails "$k\[$n\]: committed '$a', regenerated '$b'"
            }
        }
    }
    dict for {k rv} $ra {
        if {![dict exists $ca $k]} {
            dict incr res missing_in_committed
            lappend fails "missing in committed: $k"
        }
    }
    if {[llength $fails]} { dict set res first_failure [lindex $fails 0] }
    dict set res failures $fails
    return $res
}

# Write a gate report: first line the verdict, then key: value lines.
proc axle::report {path verdict pairs} {
    set t "verdict: $verdict\n"
    foreach {k v} $pairs {
        regsub -all {[\r\n]+} $v { } v
        append t "$k: $v\n"
    }
    return [axle::write_atomic $path $t]
}

# Names of the cell groups of a parsed file (dict key -> values).
proc axle::lib::cell_names {parsed} {
    set names {}
    dict for {k v} $parsed {
        set p [split $k /]
        if {[llength $p] == 2 && $v eq "group" && [regexp {^cell \(([^)]*)\)$} [lindex $p 1] -> n]} {
            lappend names $n
        }
    }
    return $names
}

# G8 on one piece or one merged library: deletes the old REPORT, compares,
# writes REPORT; returns pass, or raises a one-line error naming the file
# and the report on fail (after writing it). A pass rests on: compared > 0,
# failed 0, missing_in_regenerated 0, missing_in_committed 0, and both
# files holding the same cells (cells_committed = cells_regenerated > 0).
proc axle::liberty_compare {committed regen report} {
    axle::report_delete $report
    set pairs [list committed [file normalize $committed] regenerated [file normalize $regen]]
    set rc [catch {
        lappend pairs tol_rel [axle::spec liberty regen_tol_rel] tol_abs_ns [axle::spec liberty regen_tol_abs_ns]
        foreach {k f} [list committed $committed regenerated $regen] {
            if {![file isfile $f] || ![file readable $f]} { axle::fail "no $k Liberty file $f" }
            if {[file size $f] == 0} { axle::fail "$k Liberty file $f is empty" }
        }
        axle::lib::compare $committed $regen
    } r]
    if {$rc} {
        lappend pairs error [regsub {^axle: } $r {}]
        axle::report $report fail $pairs
        axle::fail "G8 [file tail $committed]: [regsub {^axle: } $r {}]; report $report"
    }
    set nc [llength [dict get $r cells_committed]]
    set nr [llength [dict get $r cells_regenerated]]
    set ok [expr {[dict get $r failed] == 0 && [dict get $r missing_in_regenerated] == 0 \
        && [dict get $r missing_in_committed] == 0 && [dict get $r compared] > 0 \
        && $nc > 0 && [lsort [dict get $r cells_committed]] eq [lsort [dict get $r cells_regenerated]]}]
    lappend pairs cells_committed $nc cells_regenerated $nr
    foreach k {compared failed missing_in_regenerated missing_in_committed worst_ratio worst_key first_failure} {
        lappend pairs $k [dict get $r $k]
    }
    set v [expr {$ok ? "pass" : "fail"}]
    axle::report $report $v $pairs
    if {!$ok} {
        if {$nc == 0} {
            axle::fail "G8 [file tail $committed]: no cell group in the committed file $committed; report $report"
        }
        axle::fail "G8 [file tail $committed]: [dict get $r failed] of [dict get $r compared] figures outside the tolerance (first: [dict get $r first_failure]), [dict get $r missing_in_regenerated] missing in the regenerated file, [dict get $r missing_in_committed] in the committed one; report $report"
    }
    return pass
}

proc axle::g8 {name drive corner netlist} {
    set report [axle::builddir reports G8 ${name}_${drive}__$corner.rpt]
    axle::report_delete $report
    set cn [axle::cellid $name $drive]
    set regen [axle::builddir char ${cn}__$corner.lib]
    set committed [file join [axle::root] lib pieces ${cn}__$corner.lib]
    if {[catch {axle::liberty_piece $name $drive $corner $netlist $regen} e]} {
        axle::report $report fail [list committed $committed regenerated $regen error [regsub {^axle: } $e {}]]
        axle::fail "G8 $cn $corner: regeneration failed: [regsub {^axle: } $e {}]; report $report"
    }
    return [axle::liberty_compare $committed $regen $report]
}

# --- G6: OpenSTA reads the file ---------------------------------------------

# One sta process per file (pieces of a corner share a library name).
# Deletes the old report, then checks the tool and the files. Returns pass,
# or raises a one-line error naming the file and the report on fail. A pass
# rests on: files > 0, read = files, failed 0; each file_<n> line says
# "<path>: read" (no error or warning line in OpenSTA's output, one library
# read) and file_<n>_cells > 0 (OpenSTA's own count of the library's cells).
proc axle::g6 {subject files} {
    set report [axle::builddir reports G6 $subject.rpt]
    axle::report_delete $report
    if {[auto_execok sta] eq ""} {
        axle::report $report fail [list files [llength $files] read 0 failed [llength $files] error "missing tool: sta"]
        axle::fail "G6 $subject: missing tool: sta; report $report"
    }
    if {[llength $files] == 0} {
        axle::report $report fail [list files 0 read 0 failed 0 error "no Liberty file given"]
        axle::fail "G6 $subject: no Liberty file given; report $report"
    }
    set dir [axle::builddir run g6_$subject]
    file mkdir $dir
    set pairs {}
    set n 0
    set bad 0
    set good 0
    set first ""
    foreach f $files {
        incr n
        set f [file normalize $f]
        set why ""
        if {![file isfile $f] || ![file readable $f]} {
            set why "missing"
        } elseif {[file size $f] == 0} {
            set why "empty"
        } else {
            set script [file join $dir read_$n.tcl]
            axle::write_atomic $script "read_liberty [list $f]\nputs \"AXLE_LIBS \[llength \[get_libs *\]\] AXLE_CELLS \[llength \[get_lib_cells */*\]\]\"\n"
            set rc [catch {exec sta -no_init -no_splash -exit $script 2>@1} out]
            set msgs {}
            foreach line [split $out \n] {
                if {[regexp -nocase {error|warning} $line]} { lappend msgs [string trim $line] }
            }
            if {![regexp {AXLE_LIBS ([0-9]+) AXLE_CELLS ([0-9]+)} $out -> nl nc]} { set nl 0; set nc 0 }
            if {[llength $msgs]} {
                set why [lindex $msgs 0]
            } elseif {$rc} {
                set why "sta exit status non-zero"
            } elseif {$nl != 1} {
                set why "library not read"
            } elseif {$nc == 0} {
                set why "no cell in the library"
            }
        }
        if {$why ne ""} {
            incr bad
            lappend pairs "file_$n" "$f: $why"
            if {$first eq ""} { set first "$f: $why" }
        } else {
            incr good
            lappend pairs "file_$n" "$f: read" "file_${n}_cells" $nc
        }
    }
    set pairs [concat [list files $n read $good failed $bad] $pairs]
    set ok [expr {$n > 0 && $good == $n && $bad == 0}]
    axle::report $report [expr {$ok ? "pass" : "fail"}] $pairs
    if {!$ok} { axle::fail "G6 $subject: $bad of $n Liberty files not read cleanly by OpenSTA (first: $first); report $report" }
    return pass
}
