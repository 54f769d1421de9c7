# drc.tcl -- gates G1 and G2 (the specification, section 11).
#
#   axle::drc_magic   SUBJECT MAGFILE_OR_CELL REPORT      (in Magic)
#   axle::drc_klayout SUBJECT GDS TOPCELL REPORT          (tclsh or Magic)
#
# G1: Magic DRC, style drc(full): `drc check`, `drc catchup`, then every
# entry of `drc listall why` (pairs of rule text and a list of error boxes in
# internal units) is parsed; anything else fails the gate. A cell with
# subcells (the arrays of arrays.tcl) is flattened into a copy first and the
# copy is checked: Magic's hierarchical check keeps each subcell's errors as
# found in the subcell alone, so the tap rules of a lone logic cell would
# show inside an array whose taps satisfy them (the report's `checked` line
# names the copy).
# The style's rule count is read from Magic's own `drc rulestats` (its
# "Total number of rules" line) and written as `style_rules`; a style that
# gives no count, or none, fails.
# G2: the kit's KLayout deck sky130A_mr.drc run in batch with feol, beol and
# offgrid on (they default to off in the deck) and an absolute report path;
# the <item> elements of the .lyrdb are counted. A missing or garbled lyrdb
# fails. The rules run are the lyrdb's categories (KLayout writes one per
# `output` of the deck that ran, with or without items); the rules expected
# are the names of the deck's `output` calls in the branches its switches
# select, read from the deck itself (axle::klayout_deck_rules). The gate
# passes only when the two lists are the same and non-empty (236 with feol,
# beol and offgrid on in the kit's deck read on this machine) and no item
# is found: a run whose deck stopped early, or ran with other switches,
# fails.
#
# Report: `verdict: pass|fail`, `errors: N`, the subject and input lines,
# `rules:` the rules that found errors (`none` when none), G1 `style` and
# `style_rules: N`, G2 `switches`, `rules_run: N` and `rules_expected: N`,
# `reason`, then one line per error: `error: <rule text> | <llx lly urx ury
# um>`. Gate limit: 0 errors (the specification, section 11). No rule is
# filtered: a lone logic cell shows the kit's tap rules; the gates are run
# on each cell placed between two dpl_tap_1 and on the abutment array.
# Each proc deletes its old report before it checks its tool and inputs; on
# fail it writes its report, then raises a one-line error.

proc axle::drc_magic {subject what report} {
    axle::report_delete $report
    set f [dict create verdict fail subject $subject tool magic style drc(full) input $what]
    set lines {}
    set err ""
    set before [magic::cellname list allcells]
    # the kit first: with no kit Magic runs on its built-in technology
    if {[catch {axle::pdk} e]} { set cell $e; set rc 1 } else { set rc [catch {axle::drc_magic_load $what} cell] }
    if {$rc} {
        set err [string map {"axle: " ""} $cell]
    }
    set flat ""
    if {$err eq ""} {
        dict set f cell $cell
        # An assembly (cells placed as subcells) is checked as one flat copy:
        # Magic keeps the errors of each subcell checked alone (a logic cell
        # without its taps shows nwell.4, LU.2, LU.3), and those are not
        # errors of the assembly. The copy holds every shape of the assembly.
        set kids [magic::cellname list children $cell]
        if {[llength $kids]} {
            set flat "${cell}__axle_drcflat"
            if {[catch {
                if {[lsearch -exact [magic::cellname list allcells] $flat] >= 0} {
                    magic::cellname delete $flat
                }
                magic::select top cell
                magic::flatten $flat
                magic::select clear
                magic::load $flat
                if {[magic::cellname list self] ne $flat} { error "flattened copy $flat not loaded" }
                if {[llength [magic::cellname list children $flat]]} { error "flattened copy $flat still has subcells" }
            } e]} {
                set err "could not flatten $cell for the check: [lindex [split $e \n] 0]"
            } else {
                dict set f checked "flattened copy $flat of $cell (subcells: [lsort [lsort -unique $kids]])"
            }
        } else {
            dict set f checked "$cell (no subcells)"
        }
    }
    if {$err eq ""} {
        # `drc listall why` gives boxes in internal units and rule texts in
        # um only with the default units; the caller's setting is restored
        set units [magic::units]
        magic::units default
        if {[catch {
            magic::drc style drc(full)
            set nrules [axle::magic_rule_count]
            magic::drc on
            magic::select top cell
            magic::drc check
            magic::drc catchup
            # `drc listall why` lists the errors under the box; an error
            # box may lie just outside the cell's bounding box (the width
            # error of a lone shape does): the box is grown first
            magic::select top cell
            magic::box grow c 10um
            set why [magic::drc listall why]
            set total [magic::drc listall count total]
        } e]} {
            set err "Magic DRC did not run on $cell: [lindex [split $e \n] 0]"
        }
        magic::units $units
    }
    if {$err eq ""} {
        set parsed [axle::drc_magic_parse $why]
        set lines [dict get $parsed lines]
        set n [dict get $parsed count]
        dict set f errors $n
        dict set f rules [axle::drc_rule_list [dict get $parsed rules]]
        dict set f style_rules $nrules
        if {[dict get $parsed unparsed] ne ""} {
            set err "unparsed entry of 'drc listall why': [dict get $parsed unparsed]"
        } elseif {![string is integer -strict $total]} {
            set err "'drc listall count total' gave '$total' (not a count)"
        } elseif {$total > 0 && $n == 0} {
            set err "'drc listall count total' is $total but 'drc listall why' lists no error"
        } elseif {![string is integer -strict $nrules] || $nrules <= 0} {
            set err "Magic's 'drc rulestats' gives no rule for style drc(full) (style_rules '$nrules')"
        }
    }
    set f [axle::drc_verdict $f $err]
    axle::drc_write $report $f $lines
    # the check marks the cells modified, and Magic then refuses to load
    # another one: drop the cells this call read (and the flat copy)
    if {[string match *.mag $what] || [file exists $what]} {
        axle::magic_drop_new $before
    } elseif {$flat ne "" && [lsearch -exact [magic::cellname list allcells] $flat] >= 0} {
        magic::load $cell
        magic::feedback clear
        magic::cellname delete $flat
    }
    if {[dict get $f verdict] ne "pass"} {
        axle::fail "drc_magic $subject: fail ([dict get $f reason]); report $report"
    }
    return pass
}

# The rule count of the current DRC style: Magic prints it with `drc
# rulestats` ("Total number of rules specifed in tech file: N"); the print
# goes through Tcl's puts, which is caught here. Returns N, or the first
# line printed when it holds no count.
proc axle::magic_rule_count {} {
    set ::axle::captured ""
    rename ::puts ::axle::real_puts
    proc ::puts {args} {
        set a $args
        set nl "\n"
        if {[lindex $a 0] eq "-nonewline"} { set a [lrange $a 1 end]; set nl "" }
        if {[llength $a] == 1 || ([llength $a] == 2 && [lindex $a 0] eq "stdout")} {
            append ::axle::captured [lindex $a end] $nl
        } else {
            ::axle::real_puts {*}$args
        }
    }
    set rc [catch {magic::drc rulestats} e]
    rename ::puts {}
    rename ::axle::real_puts ::puts
    if {$rc} { return "drc rulestats failed: [lindex [split $e \n] 0]" }
    if {[regexp {Total number of rules spec[a-z]* in tech file:\s*([0-9]+)} $::axle::captured -> n]} {
        return $n
    }
    return "no count in: [lindex [split [string trim $::axle::captured] \n] 0]"
}

# The `rules` field: the rules that found errors, or `none`.
proc axle::drc_rule_list {rules} {
    return [expr {[llength $rules] ? $rules : "none"}]
}

# Load a .mag file (path) or a cell already in memory; returns the cell name.
proc axle::drc_magic_load {what} {
    if {[string match *.mag $what] || [file exists $what]} {
        if {![file readable $what]} { axle::fail "missing file $what" }
        set cell [file rootname [file tail $what]]
        set inmem [expr {[lsearch -exact [magic::cellname list allcells] $cell] >= 0}]
        if {$inmem && "modified" ni [magic::cellname flags $cell]} {
            # the copy in memory is the file's (read, not changed since)
            magic::load $cell
        } elseif {$inmem && [magic::cellname list parents $cell] eq ""} {
            # a changed top cell (a check or an extraction marks it so):
            # drop it and read the file
            magic::feedback clear
            magic::cellname delete $cell
            if {[lsearch -exact [magic::cellname list allcells] $cell] >= 0} {
                axle::fail "cell $cell of $what is in memory and could not be dropped to read the file"
            }
            if {[catch {magic::load [file normalize $what] -quiet} e]} { axle::fail "could not load $what: $e" }
        } elseif {$inmem} {
            axle::fail "cell $cell of $what is in memory, changed and used by [magic::cellname list parents $cell]: check it in its own Magic run"
        } else {
            if {[catch {magic::load [file normalize $what] -quiet} e]} { axle::fail "could not load $what: $e" }
        }
    } else {
        if {[lsearch -exact [magic::cellname list allcells] $what] < 0} {
            axle::fail "no file or cell '$what'"
        }
        set cell $what
        magic::load $cell
    }
    if {[magic::cellname list self] ne $cell} {
        axle::fail "could not load $what (top is '[magic::cellname list self]')"
    }
    axle::magic_check_loaded $cell
    return $cell
}

# Read every subcell of the loaded cell CELL (Magic reads them lazily) and
# fail if one could not be read: an unreadable subcell is an empty cell to
# Magic, and a check on it would pass.
proc axle::magic_check_loaded {cell} {
    magic::select top cell
    magic::expand
    magic::select clear
    foreach c [magic::cellname list allcells] {
        if {$c eq "(UNNAMED)"} continue
        set fl [magic::cellname flags $c]
        if {"available" ni $fl} {
            axle::fail "cell $c (used by $cell) could not be read (Magic flags: $fl)"
        }
    }
}

# Delete from memory every cell not in the list BEFORE (parents first).
proc axle::magic_drop_new {before} {
    # feedback areas (left by `gds write` or extraction) point at cells:
    # clear them before the cells go
    magic::feedback clear
    magic::select clear
    set todo {}
    foreach c [magic::cellname list allcells] {
        if {$c ni $before && $c ne "(UNNAMED)"} { lappend todo $c }
    }
    while {[llength $todo]} {
        set left {}
        foreach c $todo {
            magic::cellname delete $c
            if {[lsearch -exact [magic::cellname list allcells] $c] >= 0} { lappend left $c }
        }
        if {[llength $left] == [llength $todo]} break
        set todo $left
    }
}

# Parse the result of `drc listall why`: {why {{llx lly urx ury} ...} ...}.
# Returns dict count, lines, rules (distinct rule texts), unparsed (first
# entry that does not have this form, or empty).
proc axle::drc_magic_parse {why} {
    set lines {}
    set count 0
    set rules {}
    set unparsed ""
    if {[catch {llength $why} n]} {
        return [dict create count 0 lines {} rules {} unparsed "not a Tcl list: [string range $why 0 80]"]
    }
    if {$n % 2} {
        return [dict create count 0 lines {} rules {} unparsed "odd number of elements ($n)"]
    }
    foreach {text boxes} $why {
        if {[string trim $text] eq "" || [catch {llength $boxes}] || [llength $boxes] == 0} {
            set unparsed "rule '$text' with boxes '$boxes'"
            break
        }
        set bad 0
        foreach b $boxes {
            if {[llength $b] != 4} { set bad 1; break }
            foreach v $b { if {![string is integer -strict $v]} { set bad 1 } }
            if {$bad} break
            lassign $b x1 y1 x2 y2
            lappend lines [format "error: %s | %.3f %.3f %.3f %.3f" [string map {\n { } | /} $text] \
                [axle::um $x1] [axle::um $y1] [axle::um $x2] [axle::um $y2]]
            incr count
        }
        if {$bad} { set unparsed "rule '$text' box '$b'"; break }
        if {[regexp {\(([^()]+)\)\s*$} $text -> r]} { set text $r }
        if {$text ni $rules} { lappend rules $text }
    }
    return [dict create count $count lines $lines rules $rules unparsed $unparsed]
}

# The verdict of a DRC gate from its figures F (errors) and ERR (why it could
# not run, or empty): pass only when it ran and found no error.
proc axle::drc_verdict {f err} {
    if {$err ne ""} {
        if {![dict exists $f errors]} { dict set f errors unknown }
        dict set f reason $err
    } elseif {[dict get $f errors] == 0} {
        dict set f verdict pass
        dict set f reason ok
    } else {
        dict set f reason "[dict get $f errors] DRC errors"
    }
    return $f
}

proc axle::drc_write {report f lines} {
    set out "verdict: [dict get $f verdict]\nerrors: [dict get $f errors]\n"
    dict for {k v} $f {
        if {$k in {verdict errors}} continue
        append out "$k: [string map {\n { }} $v]\n"
    }
    foreach l $lines { append out "$l\n" }
    axle::write_atomic $report $out
}

# --- G2: the kit's KLayout deck ----------------------------------------------
proc axle::drc_klayout {subject gds top report} {
    axle::report_delete $report
    # the deck's switches: feol, beol and offgrid on (the deck's defaults are off)
    set switches [dict create feol 1 beol 1 offgrid 1]
    set f [dict create verdict fail subject $subject tool klayout input $gds cell $top \
        switches [join [lmap {k v} $switches {string cat $k = $v}] { }]]
    set lines {}
    set err ""
    set deck ""
    if {![file readable $gds]} {
        set err "missing GDS $gds"
    } elseif {[catch {set deck [axle::pdk_path libs.tech klayout drc [axle::pdk]_mr.drc]} e]} {
        set err [string map {"axle: " ""} $e]
    } elseif {![file readable $deck]} {
        set err "missing KLayout deck $deck"
    } elseif {[auto_execok klayout] eq ""} {
        set err "missing tool: klayout"
    }
    if {$err eq ""} {
        dict set f deck $deck
        if {[catch {axle::klayout_deck_rules $deck $switches} expected]} {
            set err "deck $deck: [string map {"axle: " ""} $expected]"
        } else {
            dict set f rules_expected [llength $expected]
        }
    }
    if {$err eq ""} {
        set rpt [file normalize $report]
        set lyrdb [file rootname $rpt].lyrdb
        set log [file rootname $rpt].klayout.log
        file mkdir [file dirname $rpt]
        file delete -force $lyrdb
        # the deck's own variable names: input, top_cell, report, feol, beol,
        # offgrid, thr (threads)
        set thr [axle::nproc]
        set rd {}
        dict for {k v} $switches { lappend rd -rd $k=$v }
        if {[catch {
            exec klayout -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top \
                -rd report=$lyrdb {*}$rd -rd thr=$thr \
                </dev/null >$log 2>@1
        } e]} {
            set err "klayout failed on $gds (cell $top): [lindex [split $e \n] 0]; log $log"
        }
        if {$err eq ""} {
            set parsed [axle::lyrdb_parse $lyrdb $top]
            if {[dict get $parsed error] ne ""} {
                set err [dict get $parsed error]
            } else {
                dict set f errors [dict get $parsed count]
                dict set f rules [axle::drc_rule_list [dict get $parsed rules]]
                set run [dict get $parsed categories]
                dict set f rules_run [llength $run]
                set lines [dict get $parsed lines]
                set missing {}
                foreach c $expected { if {$c ni $run} { lappend missing $c } }
                set extra {}
                foreach c $run { if {$c ni $expected} { lappend extra $c } }
                if {[llength $missing] || [llength $extra]} {
                    set err "KLayout report $lyrdb holds [llength $run] rule categories, the deck's [llength $expected] for [dict get $f switches]"
                    if {[llength $missing]} { append err " (missing: [lrange $missing 0 4][expr {[llength $missing] > 5 ? { ...} : {}}])" }
                    if {[llength $extra]} { append err " (not in the deck: [lrange $extra 0 4][expr {[llength $extra] > 5 ? { ...} : {}}])" }
                }
            }
        }
        dict set f lyrdb $lyrdb
    }
    set f [axle::drc_verdict $f $err]
    axle::drc_write $report $f $lines
    if {[dict get $f verdict] ne "pass"} {
        axle::fail "drc_klayout $subject: fail ([dict get $f reason]); report $report"
    }
    return pass
}

# Count the <item> elements of a KLayout report database and list its rule
# categories (the names of the <category> elements of its <categories>
# section, which KLayout writes for every `output` of the deck that ran).
# The file must be a whole report database (<report-database> ...
# </report-database>, a <categories> and an <items> section, every <item>
# closed) for the top cell TOP; otherwise the dict's error is set.
proc axle::lyrdb_parse {path top} {
    set r [dict create count 0 lines {} rules {} categories {} error ""]
    if {![file readable $path]} {
        dict set r error "missing KLayout report $path"
        return $r
    }
    set t [axle::read_file $path]
    set t [string trim $t]
    if {![regexp {^<\?xml[^>]*\?>\s*<report-database>} $t]} {
        dict set r error "garbled KLayout report $path: no <report-database> start"
        return $r
    }
    if {![regexp {</report-database>$} $t]} {
        dict set r error "garbled KLayout report $path: no </report-database> end (truncated)"
        return $r
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $t -> tc] || $tc ne $top} {
        dict set r error "KLayout report $path is not for cell $top"
        return $r
    }
    if {[regexp {<categories\s*/>} $t]} {
        set cats ""
    } elseif {![regexp {<categories>(.*)</categories>\s*<cells} $t -> cats]} {
        dict set r error "garbled KLayout report $path: no <categories> section"
        return $r
    }
    set categories {}
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $cats] {
        set name [string trim $name {'" }]
        if {$name ni $categories} { lappend categories $name }
    }
    dict set r categories $categories
    if {[regexp {<items\s*/>} $t]} {
        set items ""
    } elseif {![regexp {<items>(.*)</items>} $t -> items]} {
        dict set r error "garbled KLayout report $path: no <items> section"
        return $r
    }
    set nopen [regexp -all {<item>} $items]
    set nclose [regexp -all {</item>} $items]
    if {$nopen != $nclose} {
        dict set r error "garbled KLayout report $path: $nopen <item> but $nclose </item>"
        return $r
    }
    set lines {}
    set rules {}
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>([^<]*)</category>} $body -> cat]} {
            dict set r error "garbled KLayout report $path: an <item> without <category>"
            return $r
        }
        set cat [string trim $cat {'" }]
        set where ""
        if {[regexp {<value>([^<]*)</value>} $body -> v]} { set where [string trim $v] }
        lappend lines "error: $cat | $where"
        if {$cat ni $rules} { lappend rules $cat }
    }
    if {[llength $lines] != $nopen} {
        dict set r error "garbled KLayout report $path: $nopen <item> but [llength $lines] parsed"
        return $r
    }
    dict set r count $nopen
    dict set r lines $lines
    dict set r rules $rules
    return $r
}

# The rule names the kit's KLayout deck DECK writes with SWITCHES (a dict of
# the deck's variables: feol, beol, offgrid, seal, floating_met,
# sram_exclude): the first argument of every `.output(...)` call in the
# branches the switches select. The deck is read as Ruby text, one line at a
# time: `if`/`unless`/`elsif`/`else`/`end` on a line of their own, and
# blocks opened by `do`, `def`, `class`, `module`, `begin`, `case`, `while`,
# `until`. A condition is evaluated when it is one of the deck's flags
# (FEOL, BEOL, OFFGRID, SEAL, FLOATING_MET, SRAM_EXCLUDE, set from the
# switches as the deck sets them) or `backend_flow = AL` (the truth of the
# deck's constant); an `output` under any other condition, or blocks that
# do not close, fail the read (the count would not be the deck's).
proc axle::klayout_deck_rules {deck switches} {
    set t [axle::read_file $deck]
    set on [dict create]
    foreach {flag var} {FEOL feol BEOL beol OFFGRID offgrid SEAL seal FLOATING_MET floating_met} {
        set v [expr {[dict exists $switches $var] ? [dict get $switches $var] : ""}]
        dict set on $flag [expr {$v in {1 true}}]
    }
    set v [expr {[dict exists $switches sram_exclude] ? [dict get $switches sram_exclude] : ""}]
    dict set on SRAM_EXCLUDE [expr {$v ni {0 false}}]
    set consts [dict create]
    foreach {- k val} [regexp -all -inline -line {^(AL|CU)\s*=\s*(true|false)\M} $t] {
        dict set consts $k [expr {$val eq "true"}]
    }
    if {[regexp -line {^backend_flow\s*=\s*(AL|CU)\s*$} $t -> bf] && [dict exists $consts $bf]} {
        dict set on "backend_flow = AL" [dict get $consts $bf]
    }
    # stack of {active-before condition}; active is 1, 0 or unknown
    set stack {}
    set active 1
    set rules {}
    set n 0
    foreach line [split $t \n] {
        incr n
        set code [string trim $line]
        if {[string match "#*" $code]} continue
        if {[regexp {^(if|unless)\s+(.*)$} $code -> kw cond]} {
            regsub {\s+#[^"']*$} $cond {} cond
            set cond [string trim $cond]
            if {[dict exists $on $cond]} {
                set c [dict get $on $cond]
                if {$kw eq "unless"} { set c [expr {!$c}] }
            } else {
                set c unknown
            }
            lappend stack [list $active $c]
            set active [axle::deck_and $active $c]
            continue
        }
        if {[regexp {^elsif\y} $code]} {
            if {![llength $stack]} { axle::fail "line $n: elsif without if" }
            set pa [lindex $stack end 0]
            lset stack end [list $pa unknown]
            set active [axle::deck_and $pa unknown]
            continue
        }
        if {[regexp {^else\y} $code]} {
            if {![llength $stack]} { axle::fail "line $n: else without if" }
            lassign [lindex $stack end] pa c
            set nc [expr {$c eq "unknown" ? "unknown" : !$c}]
            lset stack end [list $pa $nc]
            set active [axle::deck_and $pa $nc]
            continue
        }
        if {[regexp {^end\y} $code]} {
            if {![llength $stack]} { axle::fail "line $n: end without a block" }
            set active [lindex $stack end 0]
            set stack [lrange $stack 0 end-1]
            continue
        }
        foreach {- name} [regexp -all -inline {\.output\(\s*["']([^"']+)["']} $code] {
            if {$active eq "unknown"} { axle::fail "line $n: output '$name' under a condition that is not one of the deck's switches" }
            if {$active && $name ni $rules} { lappend rules $name }
        }
        if {[regexp {^(def|class|module|begin|case|while|until)\y} $code] \
                || [regexp {\ydo\s*(\|[^|]*\|)?\s*$} $code]} {
            lappend stack [list $active 1]
        }
    }
    if {[llength $stack]} { axle::fail "[llength $stack] blocks not closed at the end" }
    if {![llength $rules]} { axle::fail "no output rule for the switches $switches" }
    return $rules
}
proc axle::deck_and {a b} {
    if {$a eq "0" || $b eq "0"} { return 0 }
    if {$a eq "unknown" || $b eq "unknown"} { return unknown }
    return 1
}

# Processor count (RULES: parallelism from nproc, never a fixed count).
proc axle::nproc {} {
    if {[catch {exec nproc} n] || ![string is integer -strict [string trim $n]]} { return 1 }
    return [string trim $n]
}

# --- G11: XOR of each half row against the kit's sky130_fd_sc_hd cells --------
#   axle::xor_hd CN GDS REPORT   (tclsh or Magic)
# Runs scripts/xor_hd.py with $PYTHON_EXE (it imports klayout.db), or with
# `klayout -b -r` when PYTHON_EXE is not set; the script writes REPORT. The
# report must exist, start with a verdict and carry empty_xors; the verdict
# must agree with the script's exit status. Otherwise the gate fails.
# The command that runs a KLayout Python SCRIPT with ARGS (--key value ...):
# $PYTHON_EXE (which has the klayout module) if set, else `klayout -b -r`
# with each pair as -rd key=value; empty when neither is there.
proc axle::klayout_python {script args_} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return [list $::env(PYTHON_EXE) $script {*}$args_]
    }
    if {[auto_execok klayout] ne ""} {
        set cmd [list klayout -b -r $script]
        foreach {k v} $args_ { lappend cmd -rd [string range $k 2 end]=$v }
        return $cmd
    }
    return {}
}

proc axle::xor_hd {cn gds report} {
    set script [file join [axle::root] scripts xor_hd.py]
    set kit [axle::pdk_path libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    set rpt [file normalize $report]
    file mkdir [file dirname $rpt]
    file delete -force $rpt
    set args [list --gds [file normalize $gds] --cell $cn --report $rpt --kit $kit --spec [axle::specfile]]
    set cmd [axle::klayout_python $script $args]
    set err ""
    set rc 0
    if {$cmd eq ""} {
        set err "missing tool: neither PYTHON_EXE nor klayout"
    } else {
        set rc [catch {exec {*}$cmd </dev/null 2>@1} out]
    }
    if {$err eq "" && ![file readable $rpt]} {
        set err "scripts/xor_hd.py wrote no report $rpt: [lindex [split $out \n] end]"
    }
    if {$err eq ""} {
        set t [axle::read_file $rpt]
        if {![regexp {^verdict: (pass|fail)\n} $t -> v]} {
            set err "report $rpt has no verdict line"
        } elseif {$v eq "pass" && ![regexp -line {^empty_xors: 0$} $t]} {
            set err "report $rpt says pass without 'empty_xors: 0'"
        } elseif {$v eq "pass" && $rc} {
            set err "scripts/xor_hd.py failed but its report says pass: [lindex [split $out \n] end]"
        } elseif {$v eq "fail"} {
            set reason ""
            regexp -line {^reason: (.*)$} $t -> reason
            axle::fail "xor_hd $cn: fail ($reason); report $report"
        }
    }
    if {$err ne ""} {
        axle::write_atomic $rpt "verdict: fail\ncell: $cn\ngds: $gds\nreason: $err\n"
        axle::fail "xor_hd $cn: fail ($err); report $report"
    }
    return pass
}
