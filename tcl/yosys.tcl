# yosys.tcl -- the Yosys gate: the committed views read by Yosys as a user
# of the library reads them (the README names Yosys among the tools).
#
#   axle::yosys SUBJECT CELLS LIBS ?VDIR? ?REPORT?
#        CELLS: the cells the library holds (e.g. "dpl_nand2_1 dpl_tap_1
#        dpl_fill_1"); LIBS: the merged Liberty files (lib/axle__<corner>.lib);
#        VDIR: the folder of the Verilog models <cell>.v (default verilog/);
#        REPORT: default build/reports/yosys/SUBJECT.rpt.
#
# One yosys process per run, each with its own script and log in
# build/run/yosys_SUBJECT/:
#   lib_<n>     read_liberty -lib of the n-th Liberty file, then a netlist
#               instantiating every cell by named ports, hierarchy -check
#   verilog     read_verilog of each model, the netlist, hierarchy -check
#   verilog_pg  the same with -DUSE_POWER_PINS and the supply pins wired
#   slang       read_slang (Yosys's built-in SystemVerilog front end, which
#               also checks the pins named in the specify blocks) of every
#               model and the netlist, hierarchy -check
# After each read the modules and their ports are listed with `select -list`
# and compared with the cell registry (tcl/cells.tcl): the cells of CELLS,
# no other, each with its ports (the Liberty and the plain models carry the
# signal pins, the models under USE_POWER_PINS the supply pins too).
#
# The gate fails on a missing tool or file, a run that does not reach Yosys's
# "End of script." with exit status 0, any error line, any warning not listed
# in axle::ys::justified (none is: a warning there needs its reason), and any
# missing, extra or mis-pinned cell. The report's first line is the verdict;
# a pass rests on: files = files_read, runs = runs_ok, every run_<r> "ok",
# every run_<r>_cells "<N> of <N>" with run_<r>_missing, run_<r>_extra and
# run_<r>_ports "none", errors 0 and warnings 0.

namespace eval axle::ys {}

# Warnings a run may print, each with the reason it is harmless: a list of
# {regexp reason}. Empty: the runs of the committed views print no warning
# (tests/test_35_yosys.py requires warnings 0 on them).
proc axle::ys::justified {} { return {} }

# Signal ports (no supply pins) and supply ports of a cell, from the registry.
proc axle::ys::ports {cn {pg 0}} {
    lassign [axle::split_cn $cn] name drive
    set all [axle::ports $name]
    if {$pg} { return $all }
    return [lsearch -all -inline -not -regexp $all {^(VGND|VNB|VPB|VPWR)$}]
}

proc axle::ys::is_input {cn port} {
    lassign [axle::split_cn $cn] name drive
    if {[axle::celldef $name kind] eq "logic"} {
        return [expr {$port ni [axle::char::out_rails $name]}]
    }
    return 1
}

# A netlist instantiating every cell of CELLS by named ports; with PG the
# supply pins are wired to top-level supplies (USE_POWER_PINS).
proc axle::ys::netlist {cells pg} {
    set top axle_yosys_top
    set ports {}
    set decl {}
    set inst {}
    if {$pg} {
        foreach s {VGND VNB VPB VPWR} {
            lappend ports $s
            lappend decl "    input $s;"
        }
    }
    foreach cn $cells {
        set conn {}
        foreach p [axle::ys::ports $cn] {
            set w u_${cn}_$p
            lappend ports $w
            lappend decl "    [expr {[axle::ys::is_input $cn $p] ? "input" : "output"}] $w;"
            lappend conn ".$p\($w\)"
        }
        if {$pg} { foreach s {VGND VNB VPB VPWR} { lappend conn ".$s\($s\)" } }
        lappend inst "    $cn u_$cn ([join $conn {, }]);"
    }
    set t "// netlist written by tcl/yosys.tcl: every cell of the library once\n"
    if {[llength $ports]} {
        append t "module $top ([join $ports {, }]);\n"
    } else {
        append t "module $top;\n"
    }
    append t "[join $decl \n]\n[join $inst \n]\nendmodule\n"
    return $t
}

# Run yosys on SCRIPT; returns {status log}: status ok, or why it is not.
proc axle::ys::run {dir tag script} {
    set ys [file join $dir $tag.ys]
    set log [file join $dir $tag.log]
    file delete -force $log
    axle::write_atomic $ys $script
    set rc [catch {exec yosys -Q -l $log -s $ys </dev/null >/dev/null 2>@1} out]
    set text ""
    if {[file readable $log]} { set text [axle::read_file $log] }
    if {$rc} {
        set e [lsearch -inline -regexp [split "$text\n$out" \n] {(?i)\merror\M}]
        if {$e eq ""} { set e [lindex [split [string trim $out] \n] end] }
        return [list "failed: [string trim $e]" $text]
    }
    if {![regexp {(?n)^End of script\.} $text]} {
        return [list "failed: no 'End of script.' in $log" $text]
    }
    return [list ok $text]
}

# Module names and ports of a `select -list` output: dict module -> ports.
proc axle::ys::listing {file} {
    set d [dict create]
    if {![file readable $file]} { axle::fail "yosys: no listing $file" }
    foreach line [split [axle::read_file $file] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set parts [split $line /]
        set m [lindex $parts 0]
        if {![dict exists $d $m]} { dict set d $m {} }
        if {[llength $parts] == 2} { dict lappend d $m [lindex $parts 1] }
    }
    return $d
}

proc axle::yosys {subject cells libs {vdir ""} {report ""}} {
    if {$report eq ""} { set report [axle::builddir reports yosys $subject.rpt] }
    axle::report_delete $report
    if {$vdir eq ""} { set vdir [file join [axle::root] verilog] }
    set pairs [list subject $subject]
    # Yosys keeps a command history under XDG_STATE_HOME (default
    # ~/.local/state): it goes to the run folder, never to HOME
    set had [info exists ::env(XDG_STATE_HOME)]
    if {$had} { set old $::env(XDG_STATE_HOME) }
    set rc [catch {axle::ys::gate $subject $cells $libs $vdir} res]
    if {$had} { set ::env(XDG_STATE_HOME) $old } else { unset -nocomplain ::env(XDG_STATE_HOME) }
    if {$rc} {
        lappend pairs error [regsub {^axle: } $res {}]
        axle::report $report fail $pairs
        axle::fail "yosys $subject: [regsub {^axle: } $res {}]; report $report"
    }
    lassign $res ok fields why
    axle::report $report [expr {$ok ? "pass" : "fail"}] [concat $pairs $fields]
    if {!$ok} { axle::fail "yosys $subject: $why; report $report" }
    return pass
}

# The gate's work; returns {ok fields why}, or raises an error when it
# cannot run (the caller writes a failing report).
proc axle::ys::gate {subject cells libs vdir} {
    if {[auto_execok yosys] eq ""} { axle::fail "missing tool: yosys" }
    if {[llength $cells] == 0} { axle::fail "no cell given" }
    if {[llength $libs] == 0} { axle::fail "no Liberty file given" }
    foreach cn $cells { axle::split_cn $cn }
    set dir [axle::builddir run yosys_$subject]
    file delete -force $dir
    file mkdir $dir
    set ::env(XDG_STATE_HOME) [file join $dir state]
    set f {}
    set ver [string trim [exec yosys -V]]
    lappend f yosys $ver cells_expected "[llength $cells] ([join $cells { }])"
    # every file, read or not
    set files {}
    foreach l $libs { lappend files [file normalize $l] }
    foreach cn $cells { lappend files [file normalize [file join $vdir $cn.v]] }
    set n 0
    set nread 0
    set missing {}
    foreach p $files {
        incr n
        if {![file isfile $p] || ![file readable $p]} {
            lappend f file_$n "$p: missing"; lappend missing $p
        } elseif {[file size $p] == 0} {
            lappend f file_$n "$p: empty"; lappend missing $p
        } else {
            lappend f file_$n "$p: present"
            incr nread
        }
    }
    lappend f files $n files_read $nread
    if {[llength $missing]} {
        lappend f runs 0 runs_ok 0 errors 0 warnings 0
        return [list 0 $f "file [lindex $missing 0] missing or empty"]
    }
    axle::write_atomic [file join $dir netlist.v] [axle::ys::netlist $cells 0]
    axle::write_atomic [file join $dir netlist_pg.v] [axle::ys::netlist $cells 1]
    set models [lmap cn $cells {file normalize [file join $vdir $cn.v]}]
    set net [file join $dir netlist.v]
    set netpg [file join $dir netlist_pg.v]
    # the runs: {tag script pg source}, pg 1 when the supply pins are ports
    set runs {}
    set i 0
    foreach l $libs {
        incr i
        set tag lib_$i
        set s "read_liberty -lib [axle::ys::q [file normalize $l]]\n"
        append s "tee -q -o [axle::ys::q $dir/$tag.mods] select -list =*\n"
        append s "tee -q -o [axle::ys::q $dir/$tag.ports] select -list =*/x:*\n"
        append s "read_verilog [axle::ys::q $net]\nhierarchy -check -top axle_yosys_top\n"
        lappend runs [list $tag $s 0 [file normalize $l]]
    }
    foreach {tag def nl pg} [list verilog "" $net 0 verilog_pg " -DUSE_POWER_PINS" $netpg 1] {
        set s ""
        foreach m $models { append s "read_verilog$def [axle::ys::q $m]\n" }
        append s "tee -q -o [axle::ys::q $dir/$tag.mods] select -list =*\n"
        append s "tee -q -o [axle::ys::q $dir/$tag.ports] select -list =*/x:*\n"
        append s "read_verilog$def [axle::ys::q $nl]\nhierarchy -check -top axle_yosys_top\n"
        lappend runs [list $tag $s $pg $vdir]
    }
    set s "read_slang --std 1364-2005 --top axle_yosys_top [join [lmap m [concat $models [list $net]] {axle::ys::q $m}] { }]\n"
    append s "hierarchy -check -top axle_yosys_top\n"
    append s "tee -q -o [axle::ys::q $dir/slang.mods] select -list =*\n"
    append s "tee -q -o [axle::ys::q $dir/slang.ports] select -list =*/x:*\n"
    lappend runs [list slang $s 0 $vdir]

    set ok 1
    set why ""
    set nok 0
    set errs 0
    set warns 0
    set justified 0
    set first_error none
    set first_warning none
    foreach r $runs {
        lassign $r tag script pg src
        lassign [axle::ys::run $dir $tag $script] status log
        # error and warning lines of the log
        foreach line [split $log \n] {
            if {[regexp {(?i)\merror:} $line]} {
                incr errs
                if {$first_error eq "none"} { set first_error "$tag: [string trim $line]" }
            } elseif {[regexp {(?i)\mwarning:} $line]} {
                set just 0
                foreach jr [axle::ys::justified] {
                    if {[regexp [lindex $jr 0] $line]} { set just 1 }
                }
                if {$just} { incr justified; continue }
                incr warns
                if {$first_warning eq "none"} { set first_warning "$tag: [string trim $line]" }
            }
        }
        set miss {}
        set extra {}
        set badp {}
        set found 0
        set listed 0
        # the listings are written before hierarchy -check: a run that
        # stops there still says which cells it found
        if {$status eq "ok" || ([file exists $dir/$tag.mods] && [file exists $dir/$tag.ports])} {
            if {[catch {
                set mods [axle::ys::listing $dir/$tag.mods]
                set ports [axle::ys::listing $dir/$tag.ports]
            } e]} {
                set status "failed: [regsub {^axle: } $e {}]"
            } else {
                set listed 1
                foreach cn $cells {
                    if {![dict exists $mods $cn]} { lappend miss $cn; continue }
                    incr found
                    set have [expr {[dict exists $ports $cn] ? [lsort [dict get $ports $cn]] : {}}]
                    set want [lsort [axle::ys::ports $cn $pg]]
                    if {$have ne $want} { lappend badp "$cn has {$have}, not {$want}" }
                }
                dict for {m -} $mods {
                    if {$m ni $cells && $m ne "axle_yosys_top"} { lappend extra $m }
                }
            }
        }
        if {$status eq "ok"} { incr nok }
        lappend f run_$tag $status run_${tag}_source $src
        if {$listed} {
            lappend f run_${tag}_cells "$found of [llength $cells]" \
                run_${tag}_missing [expr {[llength $miss] ? [join $miss { }] : "none"}] \
                run_${tag}_extra [expr {[llength $extra] ? [join $extra { }] : "none"}] \
                run_${tag}_ports [expr {[llength $badp] ? [join $badp {; }] : "none"}]
        } else {
            foreach k {cells missing extra ports} { lappend f run_${tag}_$k "not listed" }
        }
        if {$status ne "ok" || [llength $miss] || [llength $extra] || [llength $badp]} {
            set ok 0
            if {$why eq ""} {
                if {$status ne "ok"} {
                    set why "run $tag ($src) $status"
                } elseif {[llength $miss]} {
                    set why "run $tag ($src): cell [lindex $miss 0] not found"
                } elseif {[llength $extra]} {
                    set why "run $tag ($src): cell [lindex $extra 0] not expected"
                } else {
                    set why "run $tag ($src): [lindex $badp 0]"
                }
            }
        }
    }
    lappend f runs [llength $runs] runs_ok $nok errors $errs warnings $warns \
        warnings_justified $justified first_error $first_error first_warning $first_warning
    if {$errs > 0 || $warns > 0} {
        set ok 0
        if {$why eq ""} {
            set why [expr {$errs > 0 ? "error: $first_error" : "warning: $first_warning"}]
        }
    }
    return [list $ok $f $why]
}

# A file name in a Yosys script (the script reader splits words at blanks:
# a name with a blank or quote is refused).
proc axle::ys::q {path} {
    if {[regexp {[\s"]} $path]} { axle::fail "yosys: file name with a blank or quote: '$path'" }
    return $path
}
