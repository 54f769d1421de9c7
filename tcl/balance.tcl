# balance.tcl -- the balance report (the specification, section 8).
#
#   axle::balance CN NETLIST ?REPORT?
#        at balance.corner, the sequence bench of func.tcl (every ordered
#        pair of input vectors, both output rails loaded by the middle table
#        load, the input waveform of section 7); the energy of cycle k is
#        VDD times the charge drawn from the supplies of balance.supplies
#        (VPWR and VPB) over the full period from CLK's falling 50 % point
#        ending evaluate k-1 to the one ending evaluate k, i.e. the
#        precharge after vector k-1 and the evaluate of vector k; it is
#        labelled with the ordered pair "k-1>k" (16 cycles for 2 inputs).
#        Writes build/reports/balance/<cn>.rpt (or REPORT).
#   axle::balance_figures ENERGIES   ENERGIES: list of {label energy};
#        returns dict emin emax vec_emin vec_emax ned nsd mean count
#   axle::balance_energies WAVEFILE SEQ PERIOD VDD SUPPLIES -> {label energy}..
#
# The report: `verdict: pass` when the target is met (NED <= balance.ned_max
# and NSD <= balance.nsd_max), `verdict: fail` when it is missed or the
# figures could not be computed; then `target: met|unmet`, the load, the
# cycle count, emin_fj/vec_emin and emax_fj/vec_emax (the ordered pairs that
# gave them), mean_fj, ned, nsd (population standard deviation over the
# mean) and one e_fj_<a>><b> line per cycle. When the figures could not be
# computed (missing or garbled netlist or waveform, ngspice error, a cycle
# missing) the report has an `error:` line and no `target:` line.
#
# A missed target does not fail CI (the specification, section 8): the cell
# and its NED and NSD go on the unmet list (docs/unmet.tsv, section 14). A
# report with `error:`, or no report, is a check that could not run and
# fails CI. The old report is deleted before the inputs are checked.

proc axle::balance_figures {energies} {
    if {[llength $energies] == 0} { axle::fail "balance: no cycle energies" }
    set es [lmap p $energies {lindex $p 1}]
    foreach e $es {
        if {![string is double -strict $e]} { axle::fail "balance: energy '$e' is not a number" }
    }
    set emax [axle::char::worst_max $es]
    set emin [axle::char::least $es]
    if {$emax <= 0} { axle::fail "balance: largest cycle energy $emax is not positive" }
    set mean [axle::char::mean $es]
    set var 0.0
    foreach e $es { set var [expr {$var + ($e - $mean) ** 2}] }
    set sd [expr {sqrt($var / [llength $es])}]
    set vmax [lindex $energies [lsearch -exact -real -index 1 $energies $emax] 0]
    set vmin [lindex $energies [lsearch -exact -real -index 1 $energies $emin] 0]
    return [dict create emin $emin emax $emax vec_emin $vmin vec_emax $vmax \
        ned [expr {($emax - $emin) / $emax}] nsd [expr {$sd / $mean}] mean $mean count [llength $es]]
}

# Energy (J) per full period k = 1 .. n-1 from a sequence waveform.
proc axle::balance_energies {wavefile seq T vdd supplies} {
    set w [axle::wave::load $wavefile]
    if {![dict exists $w time]} { axle::fail "waveform $wavefile: no time scale" }
    set t [lmap x [dict get $w time] {expr {$x * 1e9}}]
    set n [llength $seq]
    if {[lindex $t end] < $n * $T - 1e-6} { axle::fail "waveform $wavefile ends before the last cycle" }
    set cur {}
    foreach s $supplies {
        set k "i(v[string tolower $s])"
        if {![dict exists $w $k]} { axle::fail "waveform $wavefile: no $k" }
        set v [dict get $w $k]
        if {$cur eq ""} {
            set cur [lmap x $v {expr {-$x}}]
        } else {
            set cur [lmap a $cur x $v {expr {$a - $x}}]
        }
    }
    set out {}
    for {set k 1} {$k < $n} {incr k} {
        set q [expr {[axle::wave::integ $t $cur [expr {$k * $T}] [expr {($k + 1) * $T}]] * 1e-9}]
        lappend out [list "[lindex $seq [expr {$k - 1}]]>[lindex $seq $k]" [expr {$q * $vdd}]]
    }
    return $out
}

proc axle::balance {cn netlist {report ""}} {
    if {$report eq ""} { set report [axle::builddir reports balance $cn.rpt] }
    axle::report_delete $report
    set corner [axle::spec balance corner]
    set pairs [list cell $cn corner $corner netlist [file normalize $netlist] \
        ned_max [axle::spec balance ned_max] nsd_max [axle::spec balance nsd_max]]
    if {[catch {
        lassign [axle::split_cn $cn] name drive
        set T [axle::seq::period $corner]
        set r [axle::seq::run $name $drive $corner $netlist $T balance]
        set es [axle::balance_energies [dict get $r file] [dict get $r seq] $T \
            [dict get $r vdd] [axle::spec balance supplies]]
        set nv [llength [axle::vectors $name]]
        if {[llength $es] != $nv * $nv} { axle::fail "balance: [llength $es] cycles, expected [expr {$nv * $nv}] ordered pairs" }
        set labels [lsort -unique [lmap e $es {lindex $e 0}]]
        if {[llength $labels] != $nv * $nv} { axle::fail "balance: the sequence repeats an ordered pair ([llength $labels] distinct of [expr {$nv * $nv}])" }
        lappend pairs vdd [dict get $r vdd] period_ns $T supplies [axle::spec balance supplies]
        set f [axle::balance_figures $es]
    } err]} {
        lappend pairs error $err
        axle::report $report fail $pairs
        return fail
    }
    return [axle::balance_write $report $pairs $f $es [dict get $r load_pf]]
}

proc axle::balance_write {report pairs f es load} {
    set met [expr {[dict get $f ned] <= [axle::spec balance ned_max] && [dict get $f nsd] <= [axle::spec balance nsd_max]}]
    lappend pairs load_pf $load cycles [dict get $f count] \
        emin_fj [format %.4f [expr {[dict get $f emin] * 1e15}]] vec_emin [dict get $f vec_emin] \
        emax_fj [format %.4f [expr {[dict get $f emax] * 1e15}]] vec_emax [dict get $f vec_emax] \
        mean_fj [format %.4f [expr {[dict get $f mean] * 1e15}]] \
        ned [format %.6f [dict get $f ned]] nsd [format %.6f [dict get $f nsd]] \
        target [expr {$met ? "met" : "unmet"}]
    foreach e $es { lappend pairs "e_fj_[lindex $e 0]" [format %.4f [expr {[lindex $e 1] * 1e15}]] }
    set v [expr {$met ? "pass" : "fail"}]
    axle::report $report $v $pairs
    return $v
}
