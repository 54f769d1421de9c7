# lint.tcl -- axle::lint, the netlist critique of the specification, section 9
# (gate G13 of section 11), in the manner of the design review of the RUBICC
# memorandum (Appendix E: E.4 Funny-Fet, E.5 Funny-Node, E.12 Charge-share
# Errors; output in the manner of section 5.5, Program Output Format).
#
#   axle::lint CN ?-cdl FILE? ?-pex FILE? ?-report FILE?
#
# CN is a cell-drive name (dpl_nand2_1). Defaults:
#   -cdl     build/cells/CN/CN.cdl        the generator netlist: one .subckt CN
#            whose ports are the cell's pins, one device a line
#            `Xname d g s b model w=W l=L` (W, L in um; `M` lines are read alike)
#   -pex     build/cells/CN/CN.pex.spice  Magic ext2spice output of the
#            flattened cell; its C lines (`Cname n1 n2 value`) give the
#            capacitance of each node (the sum of every C line naming it)
#   -report  build/reports/G13/CN.rpt
# Nothing in this file needs Magic; it runs in plain tclsh.
#
# Report: line 1 `verdict: pass` or `verdict: fail`, line 2 `findings: N`,
# line 3 `errors: E` (the findings of severity error), then `cell`, `cdl`,
# `pex`, `rules_run` (the rules below, all run on every call),
# `charge_share_max` (spec.json lint.charge_share_max), `devices` (of the
# CDL), `reason` (`ok`, or the count and first error), then N lines
# `severity rule subject: sentence`, rules in the order below, subjects in
# dictionary order. Severities: `error` (fails the verdict and
# the call) and `info` (the worst charge-share ratio of a dynamic node that is
# within the limit, as the memorandum's Feedback-Glitch-Flag reports nodes it
# computed to be safe, Appendix E.12). The call returns the report path; with
# any error finding it writes the report, then fails with one line naming the
# cell, the report and the first error (bin/axle exits non-zero).
#
# The old report is deleted first (a gate leaves no report of an earlier
# run). A check that cannot run fails with a one-line error naming the cell
# and the file, and writes a report `verdict: fail` with `findings: unknown`
# and that error as its reason: a missing CDL or extraction, a CDL line that is
# not a comment, `.subckt CN ports`, `.ends`, `.end` or a device line with
# exactly d g s b model w= l= (W and L plain numbers in um or with a `u`
# suffix), a duplicate device or port, no `.subckt CN`, an extraction C line
# that is not `Cname n1 n2 value`, an extraction V line that is not the 0 V
# short `Vname n1 n2 0` Magic writes between two ports of one net (ext2spice
# short voltage, the tap's VPWR/VPB and VGND/VNB), an extraction line of an
# unknown kind (C, X, M, R, D and V lines are read), an
# extraction with subcircuits but none named CN, and a precharge state that
# does not settle within a count of passes.
#
# Names. Supplies: VPWR and VPB are high, VGND and VNB low (also VSUBS, the
# name Magic gives the substrate, in the extraction). CLK is the clock. The
# dual-rail inputs are the port pairs P_T/P_F of which neither rail touches a
# source or drain in the cell (the rails of an SABL DPDN drive gates only);
# every other port is an output. The device type comes from the model: the
# template's nfet and pfet (spec.json template.devices), or any model whose
# name holds `nfet` / `pfet`; a device of neither kind conducts in no
# analysis below (it is a device-size error anyway).
#
# Node matching. Every node of the CDL other than the four supplies must be
# named by at least one C line of the extraction: the layout labels the
# internal nodes with the CDL's names, so the flattened extraction carries
# them; an unlabelled node gets a name of Magic's own (a_123_45#) and is not
# found. A node not found is an error finding of rule `node-match`, never a
# capacitance of zero. Ports are matched by the same name test.
#
# The rules (the specification, section 9), with the project's definitions:
#
# device-size (error), RUBICC Funny-Fet (Appendix E.4) with the template's
#   numbers (the specification, section 2; spec.json template.devices): a
#   device whose model is neither template.devices.nfet nor .pfet, whose L
#   differs from l_um by more than 1e-6 um, or whose W is below nfet_w_min_um
#   (nfet) or pfet_w_min_um (pfet) by more than 1e-6 um. W at the floor
#   passes. It does not judge W/L ratios (beta ratio), upper bounds, or
#   fingers (the generator draws single-finger devices only).
#
# single-connection (error), RUBICC Funny-Fet Single-Connection (E.4): a FET
#   whose drain or source node is not a port and connects to no terminal of
#   any other device (gate, drain, source or body). One finding per device.
#   It does not catch a node that reaches other devices but is still useless,
#   nor a port left unconnected.
#
# gate-only (error), RUBICC Funny-Node Gate-Only (E.5): a node that is not a
#   port whose device terminals are gates only (body terminals are not
#   counted: a body does not drive a node). It does not catch a node driven
#   only by an off device, nor a port that drives gates only (an input).
#
# no-precharge (error): a dynamic node is a node that is not a port, drives
#   at least one gate, has a path of nfet channels to VGND, and whose every
#   nfet-channel path to VGND passes through an nfet gated by CLK (paths stop
#   at supplies: they do not pass through VPWR, VPB, VGND or VNB). It is
#   evaluated by the clocked foot, so it floats when CLK is high and is only
#   restored during precharge. A dynamic node needs a path of pfet channels
#   to VPWR in which every pfet is gated by CLK (so it conducts while CLK is
#   low); a node without one is flagged. Removing one rail's precharge pfet
#   (fault F2 of the specification, section 12) gives this finding on that
#   rail. It does not judge whether the precharge pfet is strong enough, nor
#   nodes that float but drive no gate (those are judged by charge-share
#   only as members of an island), nor nodes evaluated through a pfet tree.
#
# charge-share (error when the ratio > spec.json lint.charge_share_max, else
#   info), after RUBICC Charge-share Errors (E.12). Switch-level, two phases:
#   1. Precharge state: CLK low, every input rail low (inputs return to zero),
#      VPWR/VPB high, VGND/VNB low, every dynamic node high (its design
#      value; no-precharge judges whether it gets there). The other nodes
#      start unknown and are evaluated by passes until nothing changes: a
#      device conducts when its gate is known and on (nfet high, pfet low);
#      a group of nodes joined by conducting devices takes the value of the
#      fixed nodes it touches (high, low, or unknown when it touches both),
#      and keeps its values when it touches none (stored charge); the passes
#      are limited to 2 x (number of other nodes) + 2. So an inverter driven by a dynamic node
#      is low, and nodes joined to a dynamic node by on nfets are high.
#   2. Evaluate, for each valid dual-rail input vector (one rail of each
#      input high, in binary order, first input most significant) with CLK
#      high: a device conducts when its gate is on, gates taking CLK high,
#      the supplies, the vector's input rails, and every other node its
#      precharge value (unknown: off). For a dynamic node D, its group is the
#      set of nodes joined to D through conducting devices, not passing
#      through a supply, CLK or an input rail. If any node of the group has a
#      conducting device to a supply, CLK or an input rail, D is driven (it
#      evaluates or is held) and the ratio is 0. Otherwise the group is a
#      floating island that only shares charge with D: C_shared is the
#      extracted capacitance of its nodes other than D and other than nodes
#      with their own precharge (a CLK-gated pfet path to VPWR: they sit at
#      D's level), and ratio = C_shared / (C_D + C_shared) (0 when both are
#      0). The worst (largest) ratio over the vectors is reported per dynamic
#      node, with the first vector that gives it and the island's nodes.
#   For the SABL DPDN with its always-on device every internal node reaches
#   VGND in every vector, so a correct cell has ratio 0 on both rails. It
#   does not model charge on the island's nodes left from the previous
#   cycle, threshold drops, coupling to switching nodes, the devices'
#   junction capacitance beyond what the extraction gives the node, or
#   glitches during the evaluate transient (the memorandum's W/L test is not
#   made).

namespace eval axle::critique {
    variable high_supplies {VPWR VPB}
    variable low_supplies  {VGND VNB VSUBS}
    variable clk CLK
    variable rule_order {device-size single-connection gate-only node-match no-precharge charge-share}
}

proc axle::lint {cn args} {
    if {$cn eq "" || [string match {*[/\\ ]*} $cn]} {
        axle::fail "lint: bad cell name '$cn'"
    }
    if {[llength $args] % 2} {
        axle::fail "lint $cn: option '[lindex $args end]' has no value"
    }
    set opts [dict create \
        -cdl    [axle::builddir cells $cn $cn.cdl] \
        -pex    [axle::builddir cells $cn $cn.pex.spice] \
        -report [axle::builddir reports G13 $cn.rpt]]
    foreach {k v} $args {
        if {![dict exists $opts $k]} { axle::fail "lint $cn: unknown option '$k'" }
        dict set opts $k $v
    }
    set cdlf [dict get $opts -cdl]
    set pexf [dict get $opts -pex]
    set rptf [dict get $opts -report]
    # the old report goes before the inputs are read
    file delete -force $rptf
    set head [list cell $cn cdl [file normalize $cdlf] pex [file normalize $pexf] \
        rules_run $::axle::critique::rule_order charge_share_max [axle::spec lint charge_share_max]]
    if {[catch {
        if {![file isfile $cdlf] || ![file readable $cdlf]} {
            axle::fail "lint $cn: missing CDL file $cdlf"
        }
        if {![file isfile $pexf] || ![file readable $pexf]} {
            axle::fail "lint $cn: missing extraction file $pexf"
        }
        set net [axle::critique::read_cdl $cn $cdlf]
        set caps [axle::critique::read_pex $cn $pexf]
        set findings [axle::critique::run $cn $cdlf $pexf $net $caps]
    } err]} {
        set out "verdict: fail\nfindings: unknown\nerrors: unknown\n"
        foreach {k v} $head { append out "$k: $v\n" }
        append out "reason: [string map {"axle: " "" \n " "} $err]\n"
        axle::write_atomic $rptf $out
        return -code error -errorcode {AXLE} $err
    }

    set nerr 0
    set first ""
    set lines {}
    foreach f $findings {
        lassign $f sev rule subj text
        lappend lines "$sev $rule $subj: $text"
        if {$sev eq "error"} {
            incr nerr
            if {$first eq ""} { set first "$rule $subj" }
        }
    }
    set verdict [expr {$nerr ? "fail" : "pass"}]
    set out "verdict: $verdict\nfindings: [llength $lines]\nerrors: $nerr\n"
    foreach {k v} $head { append out "$k: $v\n" }
    append out "devices: [dict size [dict get $net devs]]\n"
    append out "reason: [expr {$nerr ? "$nerr error finding[expr {$nerr == 1 ? {} : {s}}] (first: $first)" : {ok}}]\n"
    foreach l $lines { append out $l\n }
    axle::write_atomic $rptf $out
    if {$nerr} {
        axle::fail "lint $cn: verdict fail, $nerr error finding[expr {$nerr == 1 ? {} : {s}}] (first: $first), report $rptf"
    }
    return $rptf
}

# --- reading ----------------------------------------------------------------

# Lines of a SPICE file with `+` continuations joined: list of {lineno text}.
proc axle::critique::spice_lines {path} {
    set fh [open $path r]
    set txt [read $fh]
    close $fh
    set out {}
    set n 0
    foreach raw [split $txt \n] {
        incr n
        set l [string trimright $raw "\r"]
        if {[string match {+*} $l] && [llength $out]} {
            lset out end 1 "[lindex $out end 1] [string range $l 1 end]"
            continue
        }
        lappend out [list $n $l]
    }
    return $out
}

# A length in um: plain number (um) or number with a `u` suffix.
proc axle::critique::um {v} {
    if {[regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)u?$} $v -> x]} {
        return [expr {double($x)}]
    }
    return ""
}

# A SPICE value in farads (suffixes f p n u m k meg g t a; trailing letters
# after the scale, as in `0.1fF`, are a unit and are ignored).
proc axle::critique::farads {v} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $v -> x suf]} {
        return ""
    }
    set suf [string tolower $suf]
    set scale 1.0
    if {[string match meg* $suf]} {
        set scale 1e6
    } elseif {$suf ne ""} {
        switch -- [string index $suf 0] {
            a { set scale 1e-18 }
            f { set scale 1e-15 }
            p { set scale 1e-12 }
            n { set scale 1e-9 }
            u { set scale 1e-6 }
            m { set scale 1e-3 }
            k { set scale 1e3 }
            g { set scale 1e9 }
            t { set scale 1e12 }
            default { return "" }
        }
    }
    return [expr {double($x) * $scale}]
}

# The CDL: dict ports {..} devs {name {type model d g s b w l}} order {..}
proc axle::critique::read_cdl {cn path} {
    set nf [axle::spec template devices nfet]
    set pf [axle::spec template devices pfet]
    set ports {}
    set devs [dict create]
    set order {}
    set state before
    foreach item [spice_lines $path] {
        lassign $item ln l
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set toks [regexp -all -inline {\S+} $t]
        set key [string tolower [lindex $toks 0]]
        set bad "lint $cn: $path line $ln: unparsed line '$t'"
        switch -glob -- $key {
            .subckt {
                if {$state ne "before"} { axle::fail $bad }
                if {[lindex $toks 1] ne $cn} {
                    axle::fail "lint $cn: $path line $ln: subcircuit '[lindex $toks 1]' is not cell $cn"
                }
                set ports [lrange $toks 2 end]
                foreach p $ports {
                    if {[string first = $p] >= 0} { axle::fail $bad }
                }
                if {[llength [lsort -unique $ports]] != [llength $ports]} {
                    axle::fail "lint $cn: $path line $ln: duplicate port in '$t'"
                }
                set state in
            }
            .ends {
                if {$state ne "in"} { axle::fail $bad }
                set state after
            }
            .end {
                if {$state eq "in"} { axle::fail $bad }
            }
            x* - m* {
                if {$state ne "in"} { axle::fail $bad }
                set pos {}
                set par [dict create]
                foreach tk [lrange $toks 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $tk -> k v]} {
                        set k [string tolower $k]
                        if {$k ni {w l} || [dict exists $par $k]} {
                            axle::fail "lint $cn: $path line $ln: unparsed device line '$t'"
                        }
                        dict set par $k $v
                    } else {
                        if {[dict size $par]} {
                            axle::fail "lint $cn: $path line $ln: unparsed device line '$t'"
                        }
                        lappend pos $tk
                    }
                }
                if {[llength $pos] != 5 || ![dict exists $par w] || ![dict exists $par l]} {
                    axle::fail "lint $cn: $path line $ln: unparsed device line '$t'"
                }
                set w [um [dict get $par w]]
                set len [um [dict get $par l]]
                if {$w eq "" || $len eq "" || $w <= 0 || $len <= 0} {
                    axle::fail "lint $cn: $path line $ln: unparsed device line '$t'"
                }
                set name [lindex $toks 0]
                if {[dict exists $devs $name]} {
                    axle::fail "lint $cn: $path line $ln: duplicate device $name"
                }
                lassign $pos d g s b model
                if {$model eq $nf || [string match -nocase *nfet* $model]} {
                    set type n
                } elseif {$model eq $pf || [string match -nocase *pfet* $model]} {
                    set type p
                } else {
                    set type ?
                }
                dict set devs $name [dict create type $type model $model \
                    d $d g $g s $s b $b w $w l $len line $ln]
                lappend order $name
            }
            default { axle::fail $bad }
        }
    }
    if {$state eq "before"} { axle::fail "lint $cn: $path: no subcircuit $cn" }
    if {$state eq "in"} { axle::fail "lint $cn: $path: subcircuit $cn has no .ends" }
    return [dict create ports $ports devs $devs order $order]
}

# The extraction: dict caps {node farads} names {node 1} (every name seen).
proc axle::critique::read_pex {cn path} {
    set lines [spice_lines $path]
    # Only the subcircuit CN when the file has subcircuits.
    set subs {}
    foreach item $lines {
        set toks [regexp -all -inline {\S+} [lindex $item 1]]
        if {[string equal -nocase [lindex $toks 0] .subckt]} { lappend subs [lindex $toks 1] }
    }
    if {[llength $subs] && $cn ni $subs} {
        axle::fail "lint $cn: $path: no subcircuit $cn (has [join $subs {, }])"
    }
    set inside [expr {[llength $subs] == 0}]
    set caps [dict create]
    set names [dict create]
    foreach item $lines {
        lassign $item ln l
        set t [string trim $l]
        set cut [string first "\$" $t]
        if {$cut >= 0} { set t [string trim [string range $t 0 [expr {$cut - 1}]]] }
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set toks [regexp -all -inline {\S+} $t]
        set key [string tolower [lindex $toks 0]]
        if {$key eq ".subckt"} {
            set inside [expr {[lindex $toks 1] eq $cn}]
            if {$inside} { foreach p [lrange $toks 2 end] { dict set names $p 1 } }
            continue
        }
        if {$key eq ".ends"} { set inside 0; continue }
        if {[string index $key 0] eq "."} continue
        if {!$inside} continue
        switch -glob -- $key {
            c* {
                set v [expr {[llength $toks] == 4 ? [farads [lindex $toks 3]] : ""}]
                if {$v eq ""} {
                    axle::fail "lint $cn: $path line $ln: unparsed capacitance line '$t'"
                }
                lassign $toks - a b
                foreach n [lsort -unique [list $a $b]] {
                    dict set names $n 1
                    dict set caps $n [expr {[dict exists $caps $n] ? [dict get $caps $n] + $v : $v}]
                }
            }
            x* - m* - r* - d* {
                foreach tk [lrange $toks 1 end] {
                    if {[string first = $tk] < 0} { dict set names $tk 1 }
                }
            }
            v* {
                # `ext2spice short voltage`: two ports on one net (the tap's
                # VPWR and VPB) joined by a 0 V source; any other source is
                # not an extraction's
                if {[llength $toks] != 4 || ![string is double -strict [lindex $toks 3]]
                        || [lindex $toks 3] != 0} {
                    axle::fail "lint $cn: $path line $ln: unparsed line '$t' (only a 0 V short 'Vname n1 n2 0' is read)"
                }
                foreach tk [lrange $toks 1 2] { dict set names $tk 1 }
            }
            default {
                axle::fail "lint $cn: $path line $ln: unparsed line '$t'"
            }
        }
    }
    return [dict create caps $caps names $names]
}

# --- analysis ---------------------------------------------------------------

# Adjacency over the channels of the devices for which {cmd dev} is true:
# dict node -> list of {other device}.
proc axle::critique::adjacency {devs cmd} {
    set adj [dict create]
    dict for {name dv} $devs {
        if {![{*}$cmd $dv]} continue
        set d [dict get $dv d]
        set s [dict get $dv s]
        dict lappend adj $d [list $s $name]
        dict lappend adj $s [list $d $name]
    }
    return $adj
}

# Nodes reached from start through adj without passing through a node of
# stop (a stop node is reached but not expanded). Returns dict node -> 1.
proc axle::critique::reach {adj start stop} {
    set seen [dict create $start 1]
    set todo [list $start]
    while {[llength $todo]} {
        set n [lindex $todo end]
        set todo [lrange $todo 0 end-1]
        if {$n ne $start && $n in $stop} continue
        if {![dict exists $adj $n]} continue
        foreach e [dict get $adj $n] {
            set o [lindex $e 0]
            if {![dict exists $seen $o]} {
                dict set seen $o 1
                lappend todo $o
            }
        }
    }
    return $seen
}

proc axle::critique::fmt_c {f} { return [format "%.4g fF" [expr {$f * 1e15}]] }

proc axle::critique::run {cn cdlf pexf net pex} {
    variable high_supplies
    variable low_supplies
    variable clk
    variable rule_order
    set ports [dict get $net ports]
    set devs [dict get $net devs]
    set supplies [concat $high_supplies $low_supplies]
    set findings {}

    # terminals per node
    set terms [dict create]
    dict for {name dv} $devs {
        foreach t {d g s b} {
            dict lappend terms [dict get $dv $t] [list $name $t]
        }
    }

    # device-size
    set nf [axle::spec template devices nfet]
    set pf [axle::spec template devices pfet]
    set lum [axle::spec template devices l_um]
    set nwmin [axle::spec template devices nfet_w_min_um]
    set pwmin [axle::spec template devices pfet_w_min_um]
    dict for {name dv} $devs {
        set why {}
        set model [dict get $dv model]
        set w [dict get $dv w]
        set l [dict get $dv l]
        if {$model ne $nf && $model ne $pf} {
            lappend why "model $model is neither $nf nor $pf"
        }
        if {abs($l - $lum) > 1e-6} {
            lappend why "L = $l um differs from the template's $lum um"
        }
        if {$model eq $nf && $w < $nwmin - 1e-6} {
            lappend why "nfet W = $w um is below the floor $nwmin um"
        }
        if {$model eq $pf && $w < $pwmin - 1e-6} {
            lappend why "pfet W = $w um is below the floor $pwmin um"
        }
        if {[llength $why]} {
            lappend findings [list error device-size $name \
                "[join $why {; }] (the specification, section 2; RUBICC Funny-Fet, Appendix E.4)."]
        }
    }

    # single-connection
    dict for {name dv} $devs {
        set lone {}
        foreach t {d s} {
            set n [dict get $dv $t]
            if {$n in $ports || $n in $lone} continue
            set others 0
            foreach tm [dict get $terms $n] {
                if {[lindex $tm 0] ne $name} { incr others }
            }
            if {$others == 0} { lappend lone $n }
        }
        if {[llength $lone]} {
            set what [expr {[llength $lone] == 1 ? "node [lindex $lone 0]" : "nodes [join $lone { and }]"}]
            lappend findings [list error single-connection $name \
                "its source/drain $what connect[expr {[llength $lone] == 1 ? {s} : {}}] to no other device and to no port, so the device does nothing (RUBICC Funny-Fet Single-Connection, Appendix E.4)."]
        }
    }

    # gate-only
    dict for {n tl} $terms {
        if {$n in $ports} continue
        set gates {}
        set other 0
        foreach tm $tl {
            switch -- [lindex $tm 1] {
                g { lappend gates [lindex $tm 0] }
                b {}
                default { incr other }
            }
        }
        if {$other == 0 && [llength $gates]} {
            lappend findings [list error gate-only $n \
                "node $n is not a port and connects only to the gates of [join [lsort -dictionary -unique $gates] {, }], so nothing drives it (RUBICC Funny-Node Gate-Only, Appendix E.5)."]
        }
    }

    # node-match: every CDL node but the supplies has capacitance in the extraction
    set caps [dict get $pex caps]
    set names [dict get $pex names]
    dict for {n tl} $terms {
        if {$n in $supplies} continue
        if {[dict exists $caps $n]} continue
        if {[dict exists $names $n]} {
            set s "node $n of the CDL is named in the extraction $pexf but no capacitance line names it, so its capacitance is unknown."
        } else {
            set s "node $n of the CDL is not in the extraction $pexf (an unlabelled node carries a name of Magic's own), so its capacitance is unknown."
        }
        lappend findings [list error node-match $n $s]
    }

    # dynamic nodes
    set nadj [adjacency $devs {apply {{dv} {expr {[dict get $dv type] eq "n"}}}}]
    set nadj_noclk [adjacency $devs [list apply {{clk dv} {
        expr {[dict get $dv type] eq "n" && [dict get $dv g] ne $clk}}} $clk]]
    set padj_clk [adjacency $devs [list apply {{clk dv} {
        expr {[dict get $dv type] eq "p" && [dict get $dv g] eq $clk}}} $clk]]
    set dynamic {}
    set precharged [dict create]
    dict for {n tl} $terms {
        if {$n in $supplies} continue
        if {[dict exists [reach $padj_clk $n $supplies] VPWR]} { dict set precharged $n 1 }
        if {$n in $ports} continue
        set drives 0
        foreach tm $tl { if {[lindex $tm 1] eq "g"} { set drives 1 } }
        if {!$drives} continue
        if {![dict exists [reach $nadj $n $supplies] VGND]} continue
        if {[dict exists [reach $nadj_noclk $n $supplies] VGND]} continue
        lappend dynamic $n
    }
    set dynamic [lsort -dictionary $dynamic]

    foreach n $dynamic {
        if {![dict exists $precharged $n]} {
            lappend findings [list error no-precharge $n \
                "dynamic node $n (every nfet path to VGND passes a CLK-gated nfet, so it floats while CLK is high) has no path of CLK-gated pfets to VPWR, so it is never restored during precharge (the specification, section 9)."]
        }
    }

    # charge-share
    if {[llength $dynamic]} {
        lappend findings {*}[charge_share $cn $cdlf $net $terms $dynamic $precharged $caps]
    }

    # order: rule, then subject
    set out {}
    foreach r $rule_order {
        set sel {}
        foreach f $findings { if {[lindex $f 1] eq $r} { lappend sel $f } }
        lappend out {*}[lsort -dictionary -index 2 $sel]
    }
    return $out
}

# Dual-rail inputs: port pairs P_T/P_F whose rails touch no source or drain.
proc axle::critique::inputs {ports terms} {
    set ins {}
    foreach p $ports {
        if {![regexp {^(.+)_T$} $p -> base]} continue
        if {"${base}_F" ni $ports} continue
        set ok 1
        foreach r [list ${base}_T ${base}_F] {
            if {![dict exists $terms $r]} continue
            foreach tm [dict get $terms $r] {
                if {[lindex $tm 1] in {d s}} { set ok 0 }
            }
        }
        if {$ok} { lappend ins $base }
    }
    return $ins
}

# Devices conducting under gate values vals (dict node -> 0/1/x).
proc axle::critique::conducting {devs vals} {
    set on {}
    dict for {name dv} $devs {
        set g [dict get $dv g]
        if {![dict exists $vals $g]} continue
        set v [dict get $vals $g]
        switch -- [dict get $dv type] {
            n { if {$v eq "1"} { lappend on $name } }
            p { if {$v eq "0"} { lappend on $name } }
        }
    }
    return $on
}

proc axle::critique::charge_share {cn cdlf net terms dynamic precharged caps} {
    variable high_supplies
    variable low_supplies
    variable clk
    set limit [axle::spec lint charge_share_max]
    set ports [dict get $net ports]
    set devs [dict get $net devs]
    set ins [inputs $ports $terms]

    # 1. precharge state
    set fixed [dict create]
    foreach s $high_supplies { dict set fixed $s 1 }
    foreach s $low_supplies { dict set fixed $s 0 }
    dict set fixed $clk 0
    foreach i $ins { dict set fixed ${i}_T 0; dict set fixed ${i}_F 0 }
    foreach d $dynamic { dict set fixed $d 1 }
    set vals $fixed
    set free {}
    foreach n [dict keys $terms] {
        if {![dict exists $fixed $n]} { lappend free $n; dict set vals $n x }
    }
    set passes [expr {2 * [llength $free] + 2}]
    set settled 0
    for {set i 0} {$i < $passes} {incr i} {
        set adj [dict create]
        foreach name [conducting $devs $vals] {
            set d [dict get $devs $name d]
            set s [dict get $devs $name s]
            dict lappend adj $d $s
            dict lappend adj $s $d
        }
        set new $vals
        set done [dict create]
        foreach n $free {
            if {[dict exists $done $n]} continue
            set group [list $n]
            set touched {}
            dict set done $n 1
            for {set k 0} {$k < [llength $group]} {incr k} {
                set m [lindex $group $k]
                if {![dict exists $adj $m]} continue
                foreach o [dict get $adj $m] {
                    if {[dict exists $fixed $o]} {
                        lappend touched [dict get $fixed $o]
                    } elseif {![dict exists $done $o]} {
                        dict set done $o 1
                        lappend group $o
                    }
                }
            }
            set touched [lsort -unique $touched]
            if {[llength $touched] == 0} continue
            set v [expr {[llength $touched] == 1 ? [lindex $touched 0] : "x"}]
            foreach m $group { dict set new $m $v }
        }
        if {$new eq $vals} { set settled 1; break }
        set vals $new
    }
    if {!$settled} {
        axle::fail "lint $cn: $cdlf: precharge state does not settle after $passes passes"
    }

    # 2. evaluate, every valid vector
    set driven [concat $high_supplies $low_supplies [list $clk]]
    foreach i $ins { lappend driven ${i}_T ${i}_F }
    set nin [llength $ins]
    set worst [dict create]
    for {set v 0} {$v < (1 << $nin)} {incr v} {
        set ev $vals
        dict set ev $clk 1
        set vtext {}
        for {set k 0} {$k < $nin} {incr k} {
            set bit [expr {($v >> ($nin - 1 - $k)) & 1}]
            set i [lindex $ins $k]
            dict set ev ${i}_T $bit
            dict set ev ${i}_F [expr {1 - $bit}]
            lappend vtext "$i=$bit"
        }
        set vtext [expr {$nin ? [join $vtext { }] : "(no inputs)"}]
        set adj [dict create]
        foreach name [conducting $devs $ev] {
            set d [dict get $devs $name d]
            set s [dict get $devs $name s]
            dict lappend adj $d $s
            dict lappend adj $s $d
        }
        foreach D $dynamic {
            set group [list $D]
            set seen [dict create $D 1]
            set isdriven 0
            for {set k 0} {$k < [llength $group]} {incr k} {
                set m [lindex $group $k]
                if {![dict exists $adj $m]} continue
                foreach o [dict get $adj $m] {
                    if {$o in $driven} { set isdriven 1; continue }
                    if {![dict exists $seen $o]} {
                        dict set seen $o 1
                        lappend group $o
                    }
                }
            }
            set share {}
            set csh 0.0
            if {!$isdriven} {
                foreach m [lrange $group 1 end] {
                    if {[dict exists $precharged $m]} continue
                    lappend share $m
                    if {[dict exists $caps $m]} { set csh [expr {$csh + [dict get $caps $m]}] }
                }
            }
            set cd [expr {[dict exists $caps $D] ? [dict get $caps $D] : 0.0}]
            set ratio [expr {($cd + $csh) > 0 ? $csh / ($cd + $csh) : 0.0}]
            if {![dict exists $worst $D] || $ratio > [lindex [dict get $worst $D] 0]} {
                dict set worst $D [list $ratio $vtext [lsort -dictionary $share] $cd $csh $isdriven]
            }
        }
    }

    set out {}
    foreach D $dynamic {
        lassign [dict get $worst $D] ratio vtext share cd csh
        set r [format %.4f $ratio]
        if {$ratio > $limit} {
            lappend out [list error charge-share $D \
                "worst ratio $r > $limit at vector $vtext with CLK high: dynamic node $D ([fmt_c $cd]) floats with the island [join $share {, }] ([fmt_c $csh]) that reaches no supply (the specification, section 9; RUBICC Charge-share Errors, Appendix E.12)."]
        } elseif {[llength $share]} {
            lappend out [list info charge-share $D \
                "worst ratio $r <= $limit at vector $vtext with CLK high: dynamic node $D ([fmt_c $cd]) floats with the island [join $share {, }] ([fmt_c $csh]) (RUBICC Feedback-Glitch-Flag, Appendix E.12)."]
        } else {
            lappend out [list info charge-share $D \
                "worst ratio $r <= $limit at vector $vtext with CLK high: in every vector dynamic node $D is driven or floats with no unprecharged node (C_D [fmt_c $cd])."]
        }
    }
    return $out
}
