# lvs.tcl -- gate G3 (the specification, section 11): netgen LVS of a layout
# extraction against the reference schematic, with the kit's sky130A setup.
#
#   axle::lvs SUBJECT LAYOUT_SPICE REF_SPICE CELL REPORT
#
# First deletes REPORT and its netgen folder (REPORT's name with .netgen),
# so that no report of an earlier run outlives a run that cannot start.
# Then runs
#   netgen -batch lvs {LAYOUT CELL} {REF CELL} SETUP OUT
# (both files read as SPICE; netgen refuses a .cdl name), where SETUP is a
# run-time file in the netgen folder that names the kit's setup
# ($PDK_ROOT/<kit>/libs.tech/netgen/<kit>_setup.tcl) and the specification's
# template devices, then sources the project's setup scripts/netgen_setup.tcl:
# the kit's setup unchanged, with parallel merging turned off for those
# device classes, so that each device's W and L is compared one by one with
# the kit's tolerance (merged, one of two parallel devices could be off by
# about twice it). The report's verdict rests on these figures:
#   match            "Circuits match uniquely." is the final result of CELL
#                    (yes); or netgen compared nothing because neither
#                    netlist holds an element, a cell with no devices such
#                    as the fill (empty: only the port lists are compared)
#   property_errors  the number of property mismatches netgen printed (W or
#                    L beyond the setup's tolerance still prints "Circuits
#                    match uniquely"); 0 to pass
#   port_order       the ports of the '.subckt CELL' lines of the two files
#                    are the same names in the same order (netgen matches
#                    pins by name, so a swap in the subcircuit line is
#                    caught only here); same to pass
#   merged_devices   devices netgen merged, read from the "(N->M)" counts of
#                    every subcircuit summary; 0 to pass (the proof that the
#                    project's setup had its effect)
#   setup_errors     netgen's "Error ... (ignoring)" lines and its warning
#                    that the setup had errors; 0 to pass
#   sections         "N of M": the sections netgen prints on a completed
#                    comparison of CELL, found in its output, of those
#                    required (section_missing names the first one missing,
#                    or none; each has its own field section_<name>: found,
#                    missing or not expected):
#                      setup       "Reading setup file" and the project
#                                  setup's last line "axle netgen setup: done"
#                      contents    "Contents of circuit 1|2: Circuit: 'CELL'"
#                      summary     "Subcircuit summary:" of CELL, with the
#                                  device and net counts of both circuits
#                      properties  the result line after that summary
#                                  ("Netlists match uniquely." or "... with
#                                  N symmetries", with or without "with
#                                  property errors"): the property comparison
#                      pins        "Subcircuit pins:" of CELL
#                      classes     "Device classes CELL and CELL are equivalent."
#                      final       "Final result:" with a known result
#                    A cell without elements on either side (match empty)
#                    gets no summary and no property comparison from netgen:
#                    those two are "not expected" and M is 5.
# The report REPORT starts with `verdict: pass|fail`, then one `key: value`
# line per figure. A missing file, a netgen that does not run, or output that
# cannot be parsed gives `verdict: fail`. On fail the proc raises a one-line
# error after writing the report. Runs in plain tclsh or in Magic.

proc axle::lvs {subject layout ref cell report} {
    axle::lvs_clear $report
    set out [axle::lvs_run $subject $layout $ref $cell $report]
    set figures [axle::lvs_judge $subject $layout $ref $cell [dict get $out text] [dict get $out error] \
                     [dict get $out info]]
    axle::gate_report $report $figures
    if {[dict get $figures verdict] ne "pass"} {
        axle::fail "lvs $subject: fail ([dict get $figures reason]); report $report"
    }
    return pass
}

# The netgen folder of a report: REPORT's folder, REPORT's name with .netgen.
proc axle::lvs_workdir {report} {
    return [file join [file dirname [file normalize $report]] [file rootname [file tail $report]].netgen]
}

# Delete a G3 report and its netgen folder (before any check of tools and
# inputs: the issue's item 4).
proc axle::lvs_clear {report} {
    if {$report eq ""} { axle::fail "lvs: no report path" }
    axle::report_delete $report
    file delete -force [axle::lvs_workdir $report]
}

# The project's netgen setup (sourced by the run-time setup).
proc axle::lvs_project_setup {} {
    return [file join [axle::root] scripts netgen_setup.tcl]
}

# The device classes whose parallel merging the project's setup turns off:
# the specification's template devices.
proc axle::lvs_serial_devices {} {
    return [list [axle::spec template devices nfet] [axle::spec template devices pfet]]
}

# Run netgen; returns dict text (netgen's own output + comparison log),
# error (empty or why netgen could not run) and info (setup files, for the
# report).
proc axle::lvs_run {subject layout ref cell report} {
    set err ""
    set text ""
    set info [dict create netgen_setup [axle::lvs_project_setup] kit_setup unknown]
    foreach {what f} [list layout $layout reference $ref] {
        if {![file readable $f]} { set err "missing $what netlist $f"; break }
        if {[string match -nocase *.cdl $f]} { set err "$what netlist $f has a .cdl name (read as SPICE)"; break }
    }
    if {$err eq "" && [file normalize $layout] eq [file normalize $ref]} {
        set err "layout and reference are the same file $layout"
    }
    if {$err eq ""} {
        set setup ""
        if {[catch {set setup [axle::pdk_path libs.tech netgen [axle::pdk]_setup.tcl]} e]} {
            set err [string map {"axle: " ""} $e]
        } elseif {![file readable $setup]} {
            set err "missing netgen setup $setup"
        } elseif {![file readable [axle::lvs_project_setup]]} {
            set err "missing project netgen setup [axle::lvs_project_setup]"
        } elseif {[catch {axle::lvs_serial_devices} devices]} {
            set err [string map {"axle: " ""} $devices]
        } elseif {[auto_execok netgen] eq ""} {
            set err "missing tool: netgen"
        } else {
            dict set info kit_setup $setup
        }
    }
    if {$err eq ""} {
        set work [axle::lvs_workdir $report]
        file delete -force $work
        file mkdir $work
        set log [file join $work comp.out]
        set stdout_ [file join $work netgen.stdout]
        set runsetup [file join $work setup.tcl]
        set t "# run-time netgen setup of gate G3 for $subject, written by axle::lvs\n"
        append t "set ::axle_netgen(kit) [list $setup]\n"
        append t "set ::axle_netgen(devices) [list $devices]\n"
        append t "source [list [axle::lvs_project_setup]]\n"
        axle::write_atomic $runsetup $t
        if {[catch {
            exec netgen -batch lvs [list [file normalize $layout] $cell] [list [file normalize $ref] $cell] \
                $runsetup $log </dev/null >$stdout_ 2>@1
        } e]} {
            # netgen exits 0 even on a mismatch; a non-zero exit is a crash
            set err "netgen did not run: [lindex [split $e \n] 0]"
        }
        if {$err eq "" && ![file readable $log]} { set err "netgen wrote no comparison file $log" }
        if {$err eq ""} {
            set text "[axle::read_file $stdout_]\n[axle::read_file $log]"
        }
    }
    return [dict create text $text error $err info $info]
}

# The sections of netgen's output that G3 requires, in report order.
proc axle::lvs_sections {} {
    return {setup contents summary properties pins classes final}
}

# The "Circuit 1: A |Circuit 2: B" header of netgen's two-column tables
# names CELL on both sides (netgen cuts a long name to its column).
proc axle::lvs_header_is {line cell} {
    if {![regexp {^Circuit 1: (.*?)\s*\|Circuit 2: (.*?)\s*$} $line -> a b]} { return 0 }
    if {$a ne $b || $a eq ""} { return 0 }
    if {$a eq $cell} { return 1 }
    return [expr {[string length $a] >= 24 && [string first $a $cell] == 0}]
}

# Parse netgen's "Subcircuit summary:" tables of TEXT: a list of dicts
# (header, cells: 1 if the header names CELL, classes, devices, nets,
# merged, result: the result line after the table, or "").
proc axle::lvs_summaries {text cell} {
    set lines [split $text \n]
    set n [llength $lines]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        if {[string trim [lindex $lines $i]] ne "Subcircuit summary:"} continue
        set h [lindex $lines [expr {$i + 1}]]
        set s [dict create header [string trim $h] cell [axle::lvs_header_is $h $cell] \
                   classes 0 devices {} nets {} merged 0 result "" closed 0]
        set j [expr {$i + 2}]
        if {![regexp {^-+\|-+\s*$} [lindex $lines $j]]} { lappend out $s; continue }
        for {incr j} {$j < $n} {incr j} {
            set l [lindex $lines $j]
            if {[regexp {^-+\s*$} $l]} { dict set s closed 1; break }
            if {[regexp {^Number of devices:\s*(\d+)[^|]*\|Number of devices:\s*(\d+)} $l -> a b]} {
                dict set s devices [list $a $b]
            } elseif {[regexp {^Number of nets:\s*(\d+)[^|]*\|Number of nets:\s*(\d+)} $l -> a b]} {
                dict set s nets [list $a $b]
            } elseif {[regexp {^(.*?)\s*\|(.*?)\s*$} $l -> a b]} {
                dict incr s classes
                foreach side [list $a $b] {
                    if {[regexp {\((\d+)->(\d+)\)\s*$} $side -> from to]} {
                        dict incr s merged [expr {$from - $to}]
                    }
                }
            }
        }
        if {[dict get $s closed]} {
            for {incr j} {$j < $n} {incr j} {
                set l [string trim [lindex $lines $j]]
                if {[string match "Resolving symmetries*" $l]} continue
                if {[string match "Netlists *" $l]} { dict set s result $l }
                break
            }
        }
        lappend out $s
        set i $j
    }
    return $out
}

# Judge netgen's output TEXT for CELL; returns the report figures
# (verdict first). Every verdict term has its own figure. INFO: extra
# figures (the setup files) written after the files.
proc axle::lvs_judge {subject layout ref cell text err {info {}}} {
    set f [dict create verdict fail subject $subject cell $cell layout $layout reference $ref]
    foreach k {netgen_setup kit_setup} {
        if {[dict exists $info $k]} { dict set f $k [dict get $info $k] }
    }
    if {$err ne ""} {
        foreach k {match property_errors port_order merged_devices setup_errors sections section_missing} {
            dict set f $k unknown
        }
        foreach s [axle::lvs_sections] { dict set f section_$s unknown }
        dict set f reason $err
        return $f
    }
    set why {}
    regsub -all {[][{}()*+?.\\^$|]} $cell {\\&} cre
    set found [dict create]
    # --- the setup -------------------------------------------------------------
    set nerr [llength [regexp -all -line -inline {^Error .*\(ignoring\).*$} $text]]
    foreach bad {"There were errors reading the setup file" "Cannot read the setup file"
                 "No setup file specified"} {
        if {[string first $bad $text] >= 0} { incr nerr }
    }
    incr nerr [llength [regexp -all -line -inline {^Error:\s+Setup file .* does not exist\.} $text]]
    dict set f setup_errors $nerr
    if {$nerr > 0} { lappend why "netgen: errors reading the setup ($nerr)" }
    dict set found setup [expr {[regexp -line {^Reading setup file \S} $text]
                                && [regexp -line {^axle netgen setup: done\s*$} $text]}]
    set disabled [regexp -all -line -inline {^axle netgen setup: parallel merging disabled: (\S+ circuit\d)\s*$} $text]
    set dl {}
    foreach {- d} $disabled { lappend dl [string map {" " :} $d] }
    dict set f parallel_merging_off [expr {$dl eq {} ? "none" : [join [lsort -unique $dl] { }]}]
    # --- the contents of CELL on both sides -----------------------------------------
    dict set found contents [expr {[regexp -line "^Contents of circuit 1:\\s+Circuit: '$cre'" $text]
                                   && [regexp -line "^Contents of circuit 2:\\s+Circuit: '$cre'" $text]}]
    # --- the subcircuit summaries and the property comparison --------------------
    set sums [axle::lvs_summaries $text $cell]
    set merged 0
    set top {}
    foreach s $sums {
        incr merged [dict get $s merged]
        if {[dict get $s cell]} { set top $s }
    }
    dict set found summary [expr {$top ne {} && [dict get $top closed] && [llength [dict get $top devices]] == 2
                                  && [llength [dict get $top nets]] == 2 && [dict get $top classes] > 0}]
    set resre {^Netlists match (uniquely|with \d+ symmetr(y|ies))( with property errors)?\.$}
    set props 1
    foreach s $sums {
        # every subcircuit netgen compared ends its summary with a result
        if {![regexp $resre [dict get $s result]] && [dict get $s result] ne "Netlists do not match."} { set props 0 }
    }
    dict set found properties [expr {$props && $top ne {} && [regexp $resre [dict get $top result]]}]
    dict set f merged_devices $merged
    if {$merged > 0} { lappend why "netgen merged $merged parallel or series devices (each is compared alone)" }
    # --- the pins and the class of CELL --------------------------------------------
    set lines [split $text \n]
    set pins 0
    for {set i 0} {$i < [llength $lines] - 2} {incr i} {
        if {[string trim [lindex $lines $i]] eq "Subcircuit pins:"
                && [axle::lvs_header_is [lindex $lines [expr {$i + 1}]] $cell]
                && [regexp {^-+\|-+\s*$} [lindex $lines [expr {$i + 2}]]]} {
            for {set j [expr {$i + 3}]} {$j < [llength $lines]} {incr j} {
                if {[regexp {^-+\s*$} [lindex $lines $j]]} { set pins 1; break }
            }
        }
    }
    dict set found pins $pins
    dict set found classes [regexp -line "^Device classes $cre and $cre are equivalent\\.\\s*$" $text]
    # --- the final result of the comparison --------------------------------
    set finals [regexp -all -inline -line {^Final result:\s*(.*)$} $text]
    set results {}
    foreach {- r} $finals { lappend results [string trim $r] }
    set known {
        "Circuits match uniquely."
        "Netlists do not match."
        "Circuits match correctly."
        "Circuits match with symmetries."
        "Top level cell failed pin matching."
        "Subcell(s) failed matching."
        ""
    }
    set match unknown
    dict set found final 0
    if {[llength $results] == 0} {
        lappend why "netgen output has no 'Final result' line (unparsable)"
    } else {
        set empty_re {^Verify:\s+cell .* has no elements and/or nodes\.\s+Not checked\.$}
        set unparsed 0
        foreach r $results {
            if {$r ni $known && ![regexp $empty_re $r]} { lappend why "unparsed netgen result '$r'"; set unparsed 1 }
        }
        # the final result is the last one printed; an empty one is followed
        # by its text on the next line
        set last [lindex $results end]
        if {$last eq ""} {
            if {[regexp -line {^Final result:\s*\n([^\n]*)} $text -> nxt]} {
                set last [string trim $nxt]
            }
        }
        dict set found final [expr {!$unparsed && $last ne ""}]
        if {![dict get $found contents]} {
            lappend why "netgen output does not show circuit $cell on both sides"
        }
        if {$last eq "Circuits match uniquely."} {
            set match yes
        } elseif {[regexp $empty_re $last]} {
            # netgen compares no cell without elements. When neither netlist
            # holds an element (a fill cell), the port lists compared below
            # are all there is to compare: match 'empty'. Otherwise it fails.
            set nl [axle::spice_elements $layout $cell]
            set nr [axle::spice_elements $ref $cell]
            dict set f layout_elements $nl
            dict set f reference_elements $nr
            if {$nl == 0 && $nr == 0} {
                set match empty
            } else {
                set match no
                lappend why "netgen did not compare: $last (elements: layout $nl, reference $nr)"
            }
        } else {
            set match no
            lappend why "netgen: $last"
        }
        foreach bad {"Netlists do not match" "failed pin matching" "Circuits match with symmetries"
                     "pin lists are altered" "altered to match" "contains no devices" "failed matching"} {
            if {$bad eq "contains no devices"} {
                # a placeholder cell for a kit model holds no devices (normal);
                # the cell under test holding none is not
                if {$match ne "empty" && [regexp -line "^Circuit $cre contains no devices" $text]} {
                    set match no
                    lappend why "netgen: circuit $cell contains no devices"
                }
                continue
            }
            if {[string first $bad $text] >= 0} {
                set match no
                lappend why "netgen printed '$bad'"
            }
        }
    }
    dict set f match $match
    # --- properties ----------------------------------------------------------
    # one mismatch per (device pair, property); netgen prints them both on
    # its console and in the comparison file
    set seen {}
    set prev ""
    foreach l $lines {
        if {[regexp {^\s*\S+\s+circuit1:\s+\S+\s+circuit2:\s+\S+\s+\(delta=} $l]} {
            lappend seen "$prev|[string trim $l]"
        } else {
            set prev [string trim $l]
        }
    }
    set nprop [llength [lsort -unique $seen]]
    set flagged [expr {[string first "Property errors were found" $text] >= 0
                       || [string first "with property errors" $text] >= 0}]
    if {$flagged && $nprop == 0} { set nprop 1 }
    dict set f property_errors $nprop
    if {$nprop > 0} { lappend why "netgen: property errors were found ($nprop)" }
    # --- the sections required ------------------------------------------------
    set want [axle::lvs_sections]
    if {$match eq "empty"} {
        # no elements on either side: netgen prints no summary and compares
        # no property
        set want [lsearch -all -inline -not -regexp $want {^(summary|properties)$}]
    }
    set nfound 0
    set missing none
    foreach s [axle::lvs_sections] {
        if {$s ni $want} {
            dict set f section_$s "not expected (no elements on either side)"
        } elseif {[dict get $found $s]} {
            dict set f section_$s found
            incr nfound
        } else {
            dict set f section_$s missing
            if {$missing eq "none"} { set missing $s }
        }
    }
    dict set f sections "$nfound of [llength $want]"
    dict set f section_missing $missing
    if {$missing ne "none"} { lappend why "netgen output lacks section '$missing' ($nfound of [llength $want] sections)" }
    # --- the port order of the two subcircuit lines ---------------------------
    set lp [axle::spice_ports_file $layout $cell]
    set rp [axle::spice_ports_file $ref $cell]
    if {$lp eq "" || $rp eq ""} {
        dict set f port_order unknown
        lappend why "no '.subckt $cell' line with ports in [expr {$lp eq {} ? $layout : $ref}]"
    } elseif {$lp eq $rp} {
        dict set f port_order same
    } else {
        dict set f port_order differs
        lappend why "port order differs: layout '$lp', reference '$rp'"
    }
    dict set f layout_ports $lp
    dict set f reference_ports $rp
    # report order: the files, the verdict terms, the sections, the ports
    set order {verdict subject cell layout reference netgen_setup kit_setup parallel_merging_off
               match property_errors port_order merged_devices setup_errors sections section_missing}
    set g [dict create]
    foreach k $order { if {[dict exists $f $k]} { dict set g $k [dict get $f $k] } }
    set f [dict merge $g $f]
    if {$match in {yes empty} && [dict get $f property_errors] == 0 && [dict get $f port_order] eq "same"
            && $merged == 0 && $nerr == 0 && $nfound == [llength $want] && $why eq {}} {
        dict set f verdict pass
        dict set f reason ok
    } else {
        dict set f reason [join $why {; }]
    }
    return $f
}

# The number of element lines (devices, subcircuit calls) inside
# '.subckt CELL' of a SPICE file; -1 if the file or the subcircuit is missing.
proc axle::spice_elements {path cell} {
    if {![file readable $path]} { return -1 }
    set fh [open $path r]
    set txt [read $fh]
    close $fh
    set in 0
    set n 0
    set found 0
    foreach l [split [string map {"\r" ""} $txt] \n] {
        set l [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> nm]} {
            set in [string equal -nocase $nm $cell]
            if {$in} { set found 1 }
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {!$in || $l eq "" || [string match {[*+.$]*} $l]} continue
        incr n
    }
    return [expr {$found ? $n : -1}]
}

# The ports of '.subckt CELL' in a SPICE file (case of the name ignored);
# empty if the file or the line is missing.
proc axle::spice_ports_file {path cell} {
    if {![file readable $path]} { return {} }
    set fh [open $path r]
    set txt [read $fh]
    close $fh
    set lines [split [string map {"\r" ""} $txt] \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $lines $i]
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $l -> nm rest]} continue
        if {![string equal -nocase $nm $cell]} continue
        set words $rest
        while {$i + 1 < $n && [regexp {^\s*\+(.*)$} [lindex $lines [expr {$i + 1}]] -> more]} {
            append words " " $more
            incr i
        }
        set ports {}
        foreach w [regexp -all -inline {\S+} $words] {
            if {[string first = $w] >= 0} break
            lappend ports $w
        }
        return $ports
    }
    return {}
}

# Write a gate report: `verdict: pass|fail` first, then `key: value` lines
# (values on one line). Written atomically.
proc axle::gate_report {path figures} {
    set out "verdict: [dict get $figures verdict]\n"
    dict for {k v} $figures {
        if {$k eq "verdict"} continue
        if {$k eq "lines"} continue
        append out "$k: [string map {\n { }} $v]\n"
    }
    if {[dict exists $figures lines]} {
        foreach l [dict get $figures lines] { append out "$l\n" }
    }
    axle::write_atomic $path $out
    return $path
}
