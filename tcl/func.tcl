# func.tcl -- gate G4, functional simulation of the extracted netlist (the
# specification, section 7), and the sequence bench shared with the balance
# report (balance.tcl).
#
#   axle::func CN CORNER NETLIST ?REPORT?
#        simulate every ordered pair of input vectors; report
#        build/reports/G4/<cn>__<corner>.rpt (or REPORT); returns pass|fail
#   axle::func_judge NAME CORNER WAVE SEQ PERIOD REPORT ?PAIRS?
#        judge a waveform file (wrdata: time v(clk) v(<rail>)...) against
#        the function: SEQ lists the evaluated vectors in order (binary
#        strings in the order of the cell's inputs), PERIOD in ns
#   axle::pair_sequence K   vector indices in which every ordered pair of
#        0..K-1 occurs exactly once (a de Bruijn sequence of order 2, closed)
#
# Timing of cycle k (ns, T = period): precharge from kT to kT + T/2 (CLK's
# 50 % points), evaluate from kT + T/2 to (k+1)T; one final precharge phase
# follows the last evaluate. Judged in the last window_pct_of_phase of each
# phase: in evaluate the rail given by the function >= high_min_frac_vdd and
# the other <= low_max_frac_vdd; in precharge both rails <= low_max_frac_vdd;
# and the losing rail <= losing_rail_max_frac_vdd over the whole evaluate.
#
# Report (build/reports/G4/<cn>__<corner>.rpt): `verdict: pass|fail`, then
# cell, corner, netlist, period_ns, window_ns, the three limits in volts
# (high_min_v, low_max_v, losing_max_v), vectors_in_sequence,
# ordered_pairs, phases (precharge and evaluate phases judged, per output),
# phases_failed, min_high_v (least winning-rail level in an evaluate
# window), max_low_v (greatest rail level in a precharge window or of the
# losing rail in an evaluate window), max_losing_v (greatest losing-rail
# level over a whole evaluate), first_failure. A bench that cannot run
# (missing or garbled netlist or waveform, ngspice error or warning of an
# ignored line, unknown cell or corner) writes `error:` and fails. The old
# report is deleted before the inputs are checked (scripts/summary.py
# re-judges the fields above).

namespace eval axle::seq {}

proc axle::pair_sequence {k} {
    if {$k < 1} { axle::fail "pair sequence of $k symbols" }
    if {$k == 1} { return {0 0} }
    set a [lrepeat [expr {2 * $k + 1}] 0]
    set seq {}
    axle::seq::db 1 1 $k a seq
    lappend seq [lindex $seq 0]
    return $seq
}
proc axle::seq::db {t p k av seqv} {
    upvar $av a $seqv seq
    if {$t > 2} {
        if {2 % $p == 0} { lappend seq {*}[lrange $a 1 $p] }
        return
    }
    lset a $t [lindex $a [expr {$t - $p}]]
    axle::seq::db [expr {$t + 1}] $p $k a seq
    for {set j [expr {[lindex $a [expr {$t - $p}]] + 1}]} {$j < $k} {incr j} {
        lset a $t $j
        axle::seq::db [expr {$t + 1}] $t $k a seq
    }
}

proc axle::seq::period {corner} {
    set per [axle::spec functional period_ns]
    if {![dict exists $per $corner]} {
        axle::fail "corner $corner: the specification gives no functional period (functional.period_ns)"
    }
    return [dict get $per $corner]
}

# PWL text of a list of {t_ns v} points.
proc axle::seq::pwl {pts} {
    set s "pwl("
    foreach p $pts { append s [format " %.6gn %.6g" {*}$p] }
    return "$s )"
}

# Sources of the sequence bench; returns {sources-text tstop}.
proc axle::seq::sources {name corner seq T} {
    set vdd [axle::spec corners $corner vdd]
    set frac [expr {([axle::spec liberty slew_upper_pct] - [axle::spec liberty slew_lower_pct]) / 100.0}]
    set R [expr {[axle::spec functional input_slew_ns] / $frac}]
    set lead [axle::spec functional input_lead_ns]
    set vecs [axle::vectors $name]
    set n [llength $seq]
    set clk [list {0 0}]
    set rails [dict create]
    foreach r [axle::char::in_rails $name] { dict set rails $r [list {0 0}] }
    for {set k 0} {$k < $n} {incr k} {
        set tr [expr {$k * $T + $T / 2.0}]
        set tf [expr {($k + 1) * $T}]
        lappend clk [list [expr {$tr - $R / 2}] 0] [list [expr {$tr + $R / 2}] $vdd] \
            [list [expr {$tf - $R / 2}] $vdd] [list [expr {$tf + $R / 2}] 0]
        set v [lindex $vecs [lindex $seq $k]]
        foreach i [axle::celldef $name inputs] {
            set r [axle::char::high_rail $i $v]
            set ti [expr {$tr - $lead}]
            dict lappend rails $r [list [expr {$ti - $R / 2}] 0] [list [expr {$ti + $R / 2}] $vdd] \
                [list [expr {$tf - $R / 2}] $vdd] [list [expr {$tf + $R / 2}] 0]
        }
    }
    set tstop [expr {$n * $T + $T / 2.0}]
    set s "[axle::char::src CLK] CLK 0 [axle::seq::pwl $clk]\n"
    dict for {r pts} $rails {
        append s "[axle::char::src $r] $r 0 [axle::seq::pwl $pts]\n"
    }
    return [list $s $tstop]
}

# ngspice reads a bad element line with a warning ("... is not a valid
# resistor instance line, ignored!") and goes on without the element: after
# a run, a line of the folder's ngspice.log saying that something was
# ignored, not valid, unknown or undefined fails it.
proc axle::seq::check_log {h what} {
    set log [dict get $h log]
    foreach line [split [axle::read_file $log] \n] {
        if {[regexp -nocase {ignored|not a valid|unknown|undefined} $line]} {
            axle::fail "$what: ngspice in [dict get $h dir]: [string trim $line]"
        }
    }
}

# Run the sequence bench; returns dict {wave file seq period vdd}.
proc axle::seq::run {name drive corner netlist T tag} {
    set cn [axle::cellid $name $drive]
    if {[axle::celldef $name kind] ne "logic"} { axle::fail "cell $cn: no sequence bench for kind [axle::celldef $name kind]" }
    if {![file readable $netlist]} { axle::fail "cell $cn: missing netlist $netlist" }
    axle::char::check_netlist $cn $netlist
    set nv [llength [axle::vectors $name]]
    set seq [axle::pair_sequence $nv]
    lassign [axle::seq::sources $name $corner $seq $T] src tstop
    set j [expr {[llength [axle::spec liberty index_2_load_pf_drive1]] / 2}]
    set cl [expr {[lindex [axle::spec liberty index_2_load_pf_drive1] $j] * $drive}]
    set loads ""
    foreach p [axle::char::out_rails $name] {
        append loads [format "%s %s 0 %.6gp\n" [axle::char::load $p] $p $cl]
    }
    lassign [axle::spice::models $corner] lib section
    set vdd [axle::spec corners $corner vdd]
    set deck [axle::spice::template seq.sp [dict create CELL $cn CORNER $corner PERIOD $T \
        MODELS $lib SECTION $section NETLIST [file normalize $netlist] \
        TEMP [axle::spec corners $corner temp_c] VDD $vdd SOURCES [string trimright $src] \
        LOADS [string trimright $loads] PORTS [join [axle::ports $name] { }]]]
    set dir [axle::spice::rundir ${tag}_${cn}__$corner]
    set h [axle::spice::start $dir $deck]
    set vecs {v(clk)}
    foreach p [axle::char::out_rails $name] { lappend vecs "v([string tolower $p])" }
    lappend vecs {i(vvpwr)} {i(vvpb)}
    if {[catch {
        axle::spice::do $h [format "tran 0.001n %.6gn 0 0.005n" $tstop] "wrdata seq.dat [join $vecs { }]"
    } err opts]} {
        axle::spice::stop $h
        return -options $opts $err
    }
    axle::spice::stop $h
    axle::seq::check_log $h "cell $cn"
    set names [lmap s $seq {axle::char::vecname $name [lindex [axle::vectors $name] $s]}]
    return [dict create file [file join $dir seq.dat] seq $names period $T vdd $vdd load_pf $cl]
}

# --- G4 ---------------------------------------------------------------------

proc axle::func {cn corner netlist {report ""}} {
    if {$report eq ""} { set report [axle::builddir reports G4 ${cn}__$corner.rpt] }
    # the old report goes first: a run that stops before its report leaves none
    axle::report_delete $report
    set pairs [list cell $cn corner $corner netlist [file normalize $netlist]]
    if {[catch {
        lassign [axle::split_cn $cn] name drive
        if {![dict exists [axle::spec corners] $corner]} { axle::fail "unknown corner '$corner'" }
        set T [axle::seq::period $corner]
        set r [axle::seq::run $name $drive $corner $netlist $T func]
    } err]} {
        lappend pairs error $err
        axle::report $report fail $pairs
        return fail
    }
    set nv [llength [axle::vectors $name]]
    set v [axle::func_judge $name $corner [dict get $r file] [dict get $r seq] $T $report $pairs]
    # the sequence must hold every ordered pair
    set txt [axle::read_file $report]
    if {$v eq "pass" && ![regexp "\nordered_pairs: [expr {$nv * $nv}]\n" $txt]} {
        lappend pairs error "sequence does not hold all [expr {$nv * $nv}] ordered pairs"
        axle::report $report fail $pairs
        return fail
    }
    return $v
}

# Vector string -> dict input -> bit.
proc axle::seq::vecdict {name s} {
    set ins [axle::celldef $name inputs]
    if {[string length $s] != [llength $ins] || ![regexp {^[01]+$} $s]} {
        axle::fail "cell $name: vector '$s' does not fit inputs $ins"
    }
    set d [dict create]
    foreach i $ins b [split $s ""] { dict set d $i $b }
    return $d
}

proc axle::func_judge {name corner wavefile seq T report {pairs {}}} {
    set rc [catch {axle::seq::judge $name $corner $wavefile $seq $T} res]
    if {$rc} {
        lappend pairs error $res
        axle::report $report fail $pairs
        return fail
    }
    foreach k {period_ns window_ns high_min_v low_max_v losing_max_v vectors_in_sequence ordered_pairs \
               phases phases_failed min_high_v max_low_v max_losing_v first_failure} {
        lappend pairs $k [dict get $res $k]
    }
    set v [expr {[dict get $res phases_failed] == 0 && [dict get $res phases] > 0 ? "pass" : "fail"}]
    axle::report $report $v $pairs
    return $v
}

# Judge every phase. Returns a dict of figures.
proc axle::seq::judge {name corner wavefile seq T} {
    set vdd [axle::spec corners $corner vdd]
    set hi_min [expr {[axle::spec functional high_min_frac_vdd] * $vdd}]
    set lo_max [expr {[axle::spec functional low_max_frac_vdd] * $vdd}]
    set lose_max [expr {[axle::spec functional losing_rail_max_frac_vdd] * $vdd}]
    set win [expr {[axle::spec functional window_pct_of_phase] / 100.0 * $T / 2.0}]
    set w [axle::wave::load $wavefile]
    if {![dict exists $w time]} { axle::fail "waveform $wavefile: no time scale" }
    set t [lmap x [dict get $w time] {expr {$x * 1e9}}]
    set n [llength $seq]
    set tend [expr {$n * $T + $T / 2.0}]
    if {[lindex $t end] < $tend - 1e-6} {
        axle::fail "waveform $wavefile ends at [format %.4g [lindex $t end]] ns, before the sequence ends at $tend ns"
    }
    set outs [axle::celldef $name outputs]
    foreach o $outs {
        foreach r [list ${o}_T ${o}_F] {
            if {![dict exists $w "v([string tolower $r])"]} { axle::fail "waveform $wavefile: no v([string tolower $r])" }
        }
    }
    # every ordered pair once?
    set seen [dict create]
    for {set k 1} {$k < $n} {incr k} { dict incr seen "[lindex $seq [expr {$k-1}]]>[lindex $seq $k]" }
    set phases 0; set failed 0; set first none
    set min_high ""; set max_low ""; set max_lose ""
    for {set k 0} {$k <= $n} {incr k} {
        # precharge phase k: kT .. kT + T/2 (the last one follows evaluate n-1)
        set pe [expr {$k * $T + $T / 2.0}]
        foreach o $outs {
            incr phases
            set why {}
            foreach r [list ${o}_T ${o}_F] {
                set v [dict get $w "v([string tolower $r])"]
                lassign [axle::wave::extrema $t $v [expr {$pe - $win}] $pe] lo hi
                set max_low [expr {$max_low eq "" ? $hi : max($max_low, $hi)}]
                if {$hi > $lo_max} { lappend why [format "%s at %.4g V > %.4g V" $r $hi $lo_max] }
            }
            if {[llength $why]} {
                incr failed
                if {$first eq "none"} { set first [format "precharge %d (%.4g..%.4g ns): %s" $k [expr {$pe - $win}] $pe [join $why {; }]] }
            }
        }
        if {$k == $n} break
        # evaluate phase k
        set es [expr {$k * $T + $T / 2.0}]
        set ee [expr {($k + 1) * $T}]
        set vec [axle::seq::vecdict $name [lindex $seq $k]]
        foreach o $outs {
            set good [axle::char::winning_rail $name $o $vec]
            set bad [axle::char::other_rail $good]
            set vg [dict get $w "v([string tolower $good])"]
            set vb [dict get $w "v([string tolower $bad])"]
            lassign [axle::wave::extrema $t $vg [expr {$ee - $win}] $ee] glo ghi
            lassign [axle::wave::extrema $t $vb [expr {$ee - $win}] $ee] blo bhi
            lassign [axle::wave::extrema $t $vb $es $ee] -> lhi
            set min_high [expr {$min_high eq "" ? $glo : min($min_high, $glo)}]
            set max_low [expr {max($max_low, $bhi)}]
            set max_lose [expr {$max_lose eq "" ? $lhi : max($max_lose, $lhi)}]
            incr phases
            set why {}
            if {$glo < $hi_min} { lappend why [format "%s at %.4g V < %.4g V" $good $glo $hi_min] }
            if {$bhi > $lo_max} { lappend why [format "%s at %.4g V > %.4g V" $bad $bhi $lo_max] }
            if {$lhi > $lose_max} { lappend why [format "losing rail %s reaches %.4g V > %.4g V" $bad $lhi $lose_max] }
            if {[llength $why]} {
                incr failed
                if {$first eq "none"} { set first [format "evaluate %d vector %s (%.4g..%.4g ns): %s" $k [lindex $seq $k] $es $ee [join $why {; }]] }
            }
        }
    }
    return [dict create period_ns $T window_ns [format %.6g $win] high_min_v [format %.6g $hi_min] \
        low_max_v [format %.6g $lo_max] losing_max_v [format %.6g $lose_max] vectors_in_sequence $n ordered_pairs [dict size $seen] phases $phases \
        phases_failed $failed min_high_v [format %.6f $min_high] max_low_v [format %.6f $max_low] \
        max_losing_v [format %.6f $max_lose] first_failure $first]
}
