# char.tcl -- characterization of the dual-rail cells (the specification,
# section 6): CLK-to-output NLDM tables (delay and 20-80 % slew) for the
# evaluate (rising) and precharge (falling) edges of each output rail,
# evaluate-through arcs from each input rail to the output rails its rise
# can raise (delay and slew of the rise, with CLK already high), setup of
# each input rail to the rising CLK edge, input pin capacitance, internal
# power and leakage per input vector.
#
#   axle::characterize NAME DRIVE CORNER NETLIST  -> dict of tables
#   axle::char_corners NAME DRIVE NETLIST CORNERS ?OUTDIR?
#        one tclsh process per corner (at most `nproc` at a time), each
#        writing its Liberty piece; returns the list of written files
#
# One ngspice process per cell and corner: the deck (bench/char.sp) is read
# once (models loaded once), then this file drives ngspice through a pipe
# (`ngspice -p`): `alter` sets the sources and loads, `tran` runs a point,
# `wrdata` writes its waveforms, which are measured here. Every loop is a
# count (grid points, vectors, bisection steps). ngspice runs with HOME set
# to its run folder (axle::spice::start), where it leaves its history.
#
# Bench of one point: the clocked steady state of the specification,
# section 6. Times in ns; T = the clock period, H = T/2, R = the full CLK
# ramp (the table's CLK transition over the 20-80 % fraction), Ri = the full
# input ramp (functional input_slew_ns). T is the corner's functional period
# (section 7; axle::char::period) unless the ramp leaves a CLK level flat for
# less than a quarter of it: then H = R + T/4 (axle::char::timing). The
# transient starts from the DC operating point with CLK low and every input
# rail low, and drives the same stimulus in every period k = 0, 1, 2, ...:
#   k T                  CLK 50 % falling (precharge starts; k = 0: t = 0)
#   k T + H - L          the vector's input rails rise (50 %; L =
#                        functional input_lead_ns; return-to-zero)
#   k T + H              CLK 50 % rising (evaluate; delay reference)
#   (k+1) T              CLK 50 % falling, the input rails fall with it
# This is the input timing of the functional stream of section 7 (there
# with a new vector in every period; here the same one).
# CLK and the input rails are ngspice pulse sources with period T (50 % duty
# between the 50 % points). Periods 0 and 1 are the two full periods of the
# same stimulus that the specification asks for; the figures are taken from
# the evaluation of period 2 and the precharge that follows it (up to the
# start of the CLK rise of period 3, where the run ends). The same figures
# of period 1 are measured too, and each must agree with its period-2 value
# within the regeneration tolerance of the specification, section 6
# (liberty.regen_tol_rel, and regen_tol_abs_ns for times): a miss fails the
# characterization with one line naming the vector and both values
# (axle::char::steady_check). The run folder's steady.rpt holds the count of
# figures compared and the largest difference over its allowance.
# Per output rail the table entry is the largest delay (and slew) over the
# vectors that make that rail switch (the rail's worst case); internal
# energy is their mean. Energies: VDD times the charge from VPWR and VPB in
# the evaluate window (CLK rise start .. CLK fall start of period 2) and the
# precharge window (CLK fall start .. the next CLK rise start, which holds
# the next rise of the input rails: the two windows tile one period), less
# 1/2 C_load VDD^2 on each edge (the switching energy of the load, counted
# by the power tool on both edges). Leakage, CLK high: the supply power at
# the end of the evaluate phase of period 2 of the middle grid point, per
# vector; CLK low, inputs low: a run of the middle grid point whose CLK and
# input rails stop after period 2, so that the clock stays low from the
# precharge after the measured evaluation on; the supply power once that
# held precharge has settled (axle::char::leakage says why it is held), the
# mean over the vectors. Pin capacitance: the charge drawn from a rail's
# source while it rises in period 2 (up to the CLK rise), over VDD (middle
# grid point). Setup: bisection (axle::char::setup_all), the late rail at
# the same time in every period.
# Each run prints one line with its transient count, the steady-state
# figures compared and the wall time.
#
# Evaluate-through arcs (the specification, section 6; axle::char::through_all).
# In a cascade on one CLK net a gate's input rails arrive after its own CLK
# edge and it evaluates when they do. Arcs: for each input rail r, output o
# and vector v with r high under v and o depending on r's input given the
# other inputs (the Boolean difference of o's function in the cell registry,
# tcl/cells.tcl, axle::char::through_triples), an arc r -> the rail of o that
# v raises (positive_unate, rise only). The table entry at each grid point is
# the largest over the arc's vectors; index_1 is r's transition, index_2 the
# load. Bench of one point: the clocked steady state above (same warm-up
# periods and period-before check, the other rails of v rising at the
# section 7 lead), with
#   - CLK transition functional.input_slew_ns (the section 7 stream's), so
#     that CLK's ramp R is the same at every point;
#   - r rising late in every period: its ramp (of r's transition over the
#     20-80 % fraction, Rl) starts input_lead_ns after CLK's ramp has ended,
#     i.e. at k T + H + R/2 + input_lead_ns (CLK already high; the lead of
#     section 7 mirrored); r falls with CLK as the other rails do;
#   - H lengthened where the evaluate phase would not hold r's full ramp and
#     an eighth of the functional period after it (for the output's rise):
#     H = max(H, R/2 + input_lead_ns + Rl + T/8) (axle::char::through_timing).
# Measured from r's 50 % rise to the output rail's 50 % rise (cell_rise) and
# the rail's 20-80 % rise (rise_transition), with the CLK-to-output figures
# of the same run also checked against the period before. A run fails when
# r starts to rise before CLK is at 99 % of VDD, when the arc's output rail
# crosses 50 % before r starts to rise (r would not decide it) or when the
# other rail rises past functional.losing_rail_max_frac_vdd.
# How late r comes, read on the extracted dpl_nand2_1 with a deck of this
# stimulus (r's ramp starting 0, 0.05, 0.2, 0.5, 1.0 and 1.5 ns after CLK's
# ramp ends; transitions 0.01, 0.2 and 1.5 ns; loads 0.0005 and 0.045 pF;
# 2026-12-17): A_T -> X_T, B_T -> X_T and A_F -> X_F change by at most
# 0.7 ps at tt_025C_1v80 and 0.5 ps at ss_n40C_1v60; B_F -> X_F (vector 10,
# whose pull-down network has no path to the foot until B_F rises) grows
# with the wait, by 4.1 to 6.9 ps (tt) and 7.1 to 11.0 ps (ss) from 0 to
# 1.5 ns. The 0.2 ns wait of this bench lies at the early end of that range.

namespace eval axle::spice {
    variable mark 0
}
namespace eval axle::wave {}
namespace eval axle::char {
    variable ntran 0
}

# ---------------------------------------------------------------------------
# ngspice driver
# ---------------------------------------------------------------------------

# A fresh run folder under the build tree, with the kit's spinit as
# .spiceinit (plus one thread per process).
proc axle::spice::rundir {tag} {
    set d [axle::builddir run $tag]
    file delete -force $d
    file mkdir $d
    set spinit [axle::pdk_path libs.tech ngspice spinit]
    if {![file readable $spinit]} { axle::fail "run $tag: missing kit file $spinit" }
    set t [axle::read_file $spinit]
    axle::write_atomic [file join $d .spiceinit] "$t\nset num_threads=1\n"
    return $d
}

# Model library and section of a corner (the specification, section 5).
proc axle::spice::models {corner} {
    if {![dict exists [axle::spec corners] $corner]} { axle::fail "unknown corner '$corner'" }
    set lib [axle::pdk_path libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { axle::fail "corner $corner: missing model library $lib" }
    return [list $lib [axle::spec corners $corner models]]
}

# Fill a bench template of bench/ with a map of {{KEY}} -> value.
proc axle::spice::template {name map} {
    set f [file join [axle::root] bench $name]
    set t [axle::read_file $f]
    set m {}
    dict for {k v} $map { lappend m "{{$k}}" $v }
    set t [string map $m $t]
    if {[regexp {\{\{[A-Z_]+\}\}} $t hit]} { axle::fail "bench $f: placeholder $hit not filled" }
    return $t
}

# Start one ngspice process on DECK (text) in folder DIR; returns a handle.
# ngspice writes its command history (.ngspice_history) into HOME: the
# process gets HOME set to DIR (only its own environment), so that nothing
# of a run lands outside the build folder. It reads the .spiceinit of its
# working folder, DIR.
proc axle::spice::start {dir deck} {
    if {[auto_execok ngspice] eq ""} { axle::fail "missing tool: ngspice" }
    axle::write_atomic [file join $dir deck.sp] $deck
    set here [pwd]
    set home [expr {[info exists ::env(HOME)] ? [list $::env(HOME)] : ""}]
    cd $dir
    set ::env(HOME) [file normalize $dir]
    set rc [catch {::open |[list ngspice -p deck.sp 2>@1] r+} f]
    if {$home eq ""} { unset ::env(HOME) } else { set ::env(HOME) [lindex $home 0] }
    cd $here
    if {$rc} { axle::fail "ngspice did not start in $dir: $f" }
    fconfigure $f -buffering line -translation lf
    set h [dict create chan $f dir $dir log [file join $dir ngspice.log]]
    set lf [::open [dict get $h log] w]
    close $lf
    if {[catch {axle::spice::do $h {set num_threads=1} {set wr_singlescale} {set wr_vecnames} {set numdgt=12}} err opts]} {
        axle::spice::stop $h
        return -options $opts $err
    }
    return $h
}

# Send commands, wait for a marker echoed back; fail on any error line.
# Returns the lines printed by the commands.
proc axle::spice::do {h args} {
    variable mark
    set f [dict get $h chan]
    incr mark
    set m "AXLE_MARK_$mark"
    foreach c $args { puts $f $c }
    puts $f "echo $m"
    set out {}
    set lf [::open [dict get $h log] a]
    while {1} {
        if {[gets $f line] < 0} {
            close $lf
            catch {close $f}
            axle::fail "ngspice ended early in [dict get $h dir] (see ngspice.log)"
        }
        puts $lf $line
        if {[string match "$m*" [string trim $line]]} break
        lappend out $line
    }
    close $lf
    foreach line $out {
        # "... is not a valid ... line, ignored!": ngspice drops a bad
        # element line with a warning and goes on without it
        if {[regexp -nocase {(^|\s)error|could not find|singular matrix|timestep too small|simulation interrupted|unknown (subckt|model|parameter)|no such vector|can't find|not a valid|ignored} $line]} {
            axle::fail "ngspice in [dict get $h dir]: [string trim $line] (after: [join $args {; }])"
        }
    }
    return $out
}

# Stop: `quit`, then read what ngspice still prints until it exits (at most
# stop_polls polls 10 ms apart, a count), so that it ends normally (it writes
# its history into HOME, the run folder) rather than on a closed pipe.
proc axle::spice::stop_polls {} { return 500 }
proc axle::spice::stop {h} {
    set f [dict get $h chan]
    catch {puts $f quit; flush $f}
    catch {
        fconfigure $f -blocking 0
        set lf [::open [dict get $h log] a]
        for {set i 0} {$i < [axle::spice::stop_polls]} {incr i} {
            puts -nonewline $lf [::read $f]
            if {[eof $f]} break
            after 10
        }
        close $lf
    }
    catch {::close $f}
}

# ---------------------------------------------------------------------------
# waveforms (wrdata with wr_singlescale and wr_vecnames)
# ---------------------------------------------------------------------------

# Read a wrdata file: dict vector-name -> list of values (scale first).
proc axle::wave::load {file} {
    set fh [::open $file r]
    gets $fh head
    set names [string tolower $head]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        close $fh
        axle::fail "waveform $file: no header line"
    }
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    set n [llength $names]
    set ln 1
    set data [::read $fh]
    close $fh
    set lists [lrepeat $n {}]
    foreach line [split $data \n] {
        incr ln
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $n} { axle::fail "waveform $file: line $ln has [llength $line] fields, expected $n" }
        set i 0
        foreach v $line {
            if {![string is double -strict $v]} { axle::fail "waveform $file: line $ln: '$v' is not a number" }
            lset lists $i end+1 $v
            incr i
        }
    }
    set i 0
    foreach nm $names { dict set cols $nm [lindex $lists $i]; incr i }
    if {[llength [lindex $lists 0]] < 1} { axle::fail "waveform $file: no data" }
    return $cols
}

# First time in [t0, t1] at which V crosses LEVEL in direction DIR (rise|fall),
# linear between points; "" when it does not.
proc axle::wave::cross {t v level dir t0 t1} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $t $i]
        if {$tb < $t0} continue
        set ta [lindex $t [expr {$i - 1}]]
        if {$ta > $t1} break
        set va [lindex $v [expr {$i - 1}]]
        set vb [lindex $v $i]
        if {$dir eq "rise"} {
            set hit [expr {$va < $level && $vb >= $level}]
        } else {
            set hit [expr {$va > $level && $vb <= $level}]
        }
        if {$hit} {
            set tc [expr {$ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}]
            if {$tc >= $t0 && $tc <= $t1} { return $tc }
        }
    }
    return ""
}

# Integral of V over [t0, t1] (trapezoids, linear between points).
proc axle::wave::integ {t v t0 t1} {
    set s 0.0
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $t [expr {$i - 1}]]
        set tb [lindex $t $i]
        if {$tb <= $t0 || $ta >= $t1} continue
        set va [lindex $v [expr {$i - 1}]]
        set vb [lindex $v $i]
        set a [expr {max($ta, $t0)}]
        set b [expr {min($tb, $t1)}]
        set fa [expr {$va + ($vb - $va) * ($a - $ta) / ($tb - $ta)}]
        set fb [expr {$va + ($vb - $va) * ($b - $ta) / ($tb - $ta)}]
        set s [expr {$s + 0.5 * ($fa + $fb) * ($b - $a)}]
    }
    return $s
}

# Largest and smallest value of V over [t0, t1] (points inside the window and
# the interpolated values at its ends).
proc axle::wave::at {t v tx} {
    set n [llength $t]
    if {$tx <= [lindex $t 0]} { return [lindex $v 0] }
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $t $i]
        if {$tb >= $tx} {
            set ta [lindex $t [expr {$i - 1}]]
            set va [lindex $v [expr {$i - 1}]]
            set vb [lindex $v $i]
            if {$tb == $ta} { return $vb }
            return [expr {$va + ($vb - $va) * ($tx - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $v end]
}
proc axle::wave::extrema {t v t0 t1} {
    set lo [axle::wave::at $t $v $t0]
    set hi $lo
    foreach x [list [axle::wave::at $t $v $t1]] {
        set lo [expr {min($lo, $x)}]
        set hi [expr {max($hi, $x)}]
    }
    foreach tt $t vv $v {
        if {$tt < $t0} continue
        if {$tt > $t1} break
        set lo [expr {min($lo, $vv)}]
        set hi [expr {max($hi, $vv)}]
    }
    return [list $lo $hi]
}

# ---------------------------------------------------------------------------
# reductions (each judged/written worst value goes through one of these)
# ---------------------------------------------------------------------------
proc axle::char::worst_max {values} {
    if {[llength $values] == 0} { axle::fail "no values to take the largest of" }
    return [tcl::mathfunc::max {*}$values]
}
proc axle::char::least {values} {
    if {[llength $values] == 0} { axle::fail "no values to take the least of" }
    return [tcl::mathfunc::min {*}$values]
}
proc axle::char::mean {values} {
    if {[llength $values] == 0} { axle::fail "no values to average" }
    set s 0.0
    foreach v $values { set s [expr {$s + $v}] }
    return [expr {$s / [llength $values]}]
}

# Bisection for the smallest passing value of a monotone predicate:
# PRED x -> 1 (pass) or 0; the caller has seen LO fail and HI pass; N steps
# (a count). Returns the smallest passing value found (the last passing HI).
proc axle::char::bisect_least_pass {pred lo hi n} {
    for {set k 0} {$k < $n} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[{*}$pred $mid]} { set hi $mid } else { set lo $mid }
    }
    return $hi
}

# ---------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------

# Source name of a port in the bench.
proc axle::char::src {port} { return "vin_[string tolower $port]" }
proc axle::char::load {port} { return "cl_[string tolower $port]" }

# Rails of a dual-rail cell: input rail ports, output rail ports.
proc axle::char::in_rails {name} {
    set r {}
    foreach i [axle::celldef $name inputs] { lappend r ${i}_T ${i}_F }
    return $r
}
proc axle::char::out_rails {name} {
    set r {}
    foreach o [axle::celldef $name outputs] { lappend r ${o}_T ${o}_F }
    return $r
}
# Rail of input I that is high for VECTOR (dict input -> 0/1).
proc axle::char::high_rail {i vector} {
    return [expr {[dict get $vector $i] ? "${i}_T" : "${i}_F"}]
}
# Output rail that rises in evaluate for VECTOR.
proc axle::char::winning_rail {name o vector} {
    return [expr {[axle::eval_function $name $o $vector] ? "${o}_T" : "${o}_F"}]
}
proc axle::char::other_rail {rail} {
    if {[string match *_T $rail]} { return "[string range $rail 0 end-2]_F" }
    return "[string range $rail 0 end-2]_T"
}
proc axle::char::vecname {name vector} {
    set s ""
    foreach i [axle::celldef $name inputs] { append s [dict get $vector $i] }
    return $s
}

# The bench deck of a logic cell.
proc axle::char::deck {name drive corner netlist} {
    set cn [axle::cellid $name $drive]
    if {[axle::celldef $name kind] ne "logic"} {
        axle::fail "cell $cn: characterization of kind '[axle::celldef $name kind]' is not built yet"
    }
    if {![file readable $netlist]} { axle::fail "cell $cn: missing netlist $netlist" }
    axle::char::check_netlist $cn $netlist
    lassign [axle::spice::models $corner] lib section
    set vdd [axle::spec corners $corner vdd]
    set src {}
    foreach p [concat CLK [axle::char::in_rails $name]] {
        append src "[axle::char::src $p] $p 0 pulse(0 0 1n 0.1n 0.1n 1n 100n)\n"
    }
    set loads {}
    foreach p [axle::char::out_rails $name] {
        append loads "[axle::char::load $p] $p 0 1f\n"
    }
    return [axle::spice::template char.sp [dict create \
        CELL $cn CORNER $corner MODELS $lib SECTION $section \
        NETLIST [file normalize $netlist] TEMP [axle::spec corners $corner temp_c] \
        VDD $vdd SOURCES [string trimright $src] LOADS [string trimright $loads] \
        PORTS [join [axle::ports $name] { }]]]
}

# The netlist must hold the cell's subcircuit with the port order of
# axle::ports.
proc axle::char::check_netlist {cn netlist} {
    set t [axle::read_file $netlist]
    set name [regsub {_[0-9]+$} $cn {}]
    # join continuation lines
    regsub -all {\n\+} $t { } t
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> sn rest]} {
            if {$sn ne $cn} continue
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            if {$ports ne [axle::ports $name]} {
                axle::fail "cell $cn: netlist $netlist has ports '$ports', expected '[axle::ports $name]'"
            }
            return
        }
    }
    axle::fail "cell $cn: netlist $netlist has no subcircuit $cn"
}

# Timing of the bench at one CLK transition (ns): dict with T (period), H
# (half period), R (CLK ramp), Ri (input ramp), warm (the count of full
# periods before the measured one) and tstop. The edges of period k are
# read with axle::char::edge.
proc axle::char::timing {corner clk_slew} {
    set lo [expr {[axle::spec liberty slew_lower_pct] / 100.0}]
    set hi [expr {[axle::spec liberty slew_upper_pct] / 100.0}]
    set frac [expr {$hi - $lo}]
    set R [expr {$clk_slew / $frac}]
    set Ri [expr {[axle::spec functional input_slew_ns] / $frac}]
    set Tf [axle::char::period $corner]
    # each CLK level stays flat for at least a quarter of the functional
    # period: at 1.5 ns CLK transition (R = 2.5 ns) no 4 ns period holds a
    # full-swing CLK with 50 % duty
    set H [expr {max(0.5 * $Tf, $R + 0.25 * $Tf)}]
    set d [dict create T [expr {2.0 * $H}] H $H P $H R $R Ri $Ri \
        lead [axle::spec functional input_lead_ns] warm [axle::char::warm_periods]]
    dict set d tstop [axle::char::edge $d [expr {[dict get $d warm] + 1}] rise0]
    return $d
}

# Full periods of the same stimulus before the measured evaluation (a count;
# the specification, section 6, asks for at least two).
proc axle::char::warm_periods {} { return 2 }

# One edge of period K of a bench timing TM (ns):
#   pre50   CLK 50 % falling at the start of the period (k T)
#   in0     start of the input rails' rise (their 50 % point lead ns before
#           CLK's rising 50 % point)
#   rise0, rise50   CLK rise start and 50 % point (k T + H)
#   fall0, fall50   CLK fall start and 50 % point ((k+1) T)
#   next0   start of the next CLK rise (end of the precharge after period K)
#   late0   start of the late rail's rise of an evaluate-through run
#           (axle::char::through_timing: late_start ns after CLK's rising
#           50 % point)
proc axle::char::edge {tm k which} {
    set T [dict get $tm T]; set H [dict get $tm H]; set R [dict get $tm R]
    set t0 [expr {$k * $T}]
    switch -- $which {
        pre50  { return $t0 }
        in0    { return [expr {$t0 + $H - [dict get $tm lead] - 0.5 * [dict get $tm Ri]}] }
        rise0  { return [expr {$t0 + $H - 0.5 * $R}] }
        rise50 { return [expr {$t0 + $H}] }
        fall0  { return [expr {$t0 + $T - 0.5 * $R}] }
        fall50 { return [expr {$t0 + $T}] }
        next0  { return [expr {$t0 + $T + $H - 0.5 * $R}] }
        late0  { return [expr {$t0 + $H + [dict get $tm late_start]}] }
    }
    axle::fail "bench: unknown edge '$which'"
}

# Bench period of a corner: the functional period of section 7 where the
# specification gives one, else the longest one it gives.
proc axle::char::period {corner} {
    set per [axle::spec functional period_ns]
    if {[dict exists $per $corner]} { return [dict get $per $corner] }
    return [tcl::mathfunc::max {*}[dict values $per]]
}

# Pulse vector (ns times) for alter; NP, when given, is the count of pulses
# (ngspice's eighth pulse parameter).
proc axle::char::pulse {v2 td tr tf pw per {np ""}} {
    set s [format {[ 0 %.6g %.6gn %.6gn %.6gn %.6gn %.6gn} $v2 $td $tr $tf $pw $per]
    if {$np ne ""} { append s " $np" }
    return "$s \]"
}

# Program the sources for one point, the same in every period: CLK with
# ramp R, the vector's input rails rising lead ns before CLK and falling
# with CLK (50 % points), the rail LATE (when given) rising with its 50 % point
# SETUP ns before CLK's 50 % point (negative: after it), with the ramp Rl
# of TM where TM has one (an evaluate-through run) and Ri else. NP, when
# given, stops every pulse after NP periods: CLK and the input rails then
# stay low (a clock stopped in precharge).
proc axle::char::program {h name corner tm vector {late ""} {setup ""} {np ""}} {
    set vdd [axle::spec corners $corner vdd]
    set T [dict get $tm T]; set H [dict get $tm H]
    set R [dict get $tm R]; set Ri [dict get $tm Ri]
    set cmds {}
    lappend cmds "alter @[axle::char::src CLK]\[pulse\] = [axle::char::pulse $vdd \
        [axle::char::edge $tm 0 rise0] $R $R [expr {$H - $R}] $T $np]"
    foreach i [axle::celldef $name inputs] {
        foreach rail [list ${i}_T ${i}_F] {
            set high [expr {$rail eq [axle::char::high_rail $i $vector]}]
            set t0 [axle::char::edge $tm 0 in0]
            set Rr $Ri
            if {$rail eq $late} {
                if {[dict exists $tm Rl]} { set Rr [dict get $tm Rl] }
                set t0 [expr {[axle::char::edge $tm 0 rise50] - $setup - 0.5 * $Rr}]
            }
            # the fall's 50 % point on CLK's
            set pw [expr {[axle::char::edge $tm 0 fall50] - 0.5 * $Ri - $t0 - $Rr}]
            if {$t0 <= 0 || $pw <= 0} {
                axle::fail "bench: rail $rail rises at [format %.4g $t0] ns, outside its period"
            }
            set v2 [expr {$high ? $vdd : 0}]
            lappend cmds "alter @[axle::char::src $rail]\[pulse\] = [axle::char::pulse $v2 $t0 $Rr $Ri $pw $T $np]"
        }
    }
    axle::spice::do $h {*}$cmds
}

# Set the load of every output rail (pF).
proc axle::char::set_loads {h name c} {
    set cmds {}
    foreach p [axle::char::out_rails $name] {
        lappend cmds [format "alter %s = %.6ge-12" [axle::char::load $p] $c]
    }
    axle::spice::do $h {*}$cmds
}

# Largest time step of a transient (ns): 5 ps. On the extracted dpl_nand2_1
# at tt_025C_1v80, the fastest CLK slew and the smallest load (the fastest
# output edges), vectors 00 and 11 of this clocked bench: delays with a 5 ps
# step differ from those with 0.5 ps by at most 0.6 ps (0.4 %), 20-80 %
# slews by at most 0.8 ps (2.4 % of a 31 ps slew), energies by less than
# 0.1 %; ngspice's own step control refines the edges.
proc axle::char::tmax {tm} {
    return 0.005
}

# Run one transient, write its waveforms, read them back. TMAX: the largest
# time step (ns), axle::char::tmax unless given.
proc axle::char::run_tran {h name tm tag {tmax ""}} {
    set vecs {v(clk)}
    foreach p [axle::char::out_rails $name] { lappend vecs "v([string tolower $p])" }
    lappend vecs {i(vvpwr)} {i(vvpb)} "i([axle::char::src CLK])"
    foreach p [axle::char::in_rails $name] { lappend vecs "i([axle::char::src $p])" }
    # the late rail of an evaluate-through run (its 50 % point is measured)
    if {[dict exists $tm late]} { lappend vecs "v([string tolower [dict get $tm late]])" }
    variable ::axle::char::ntran
    incr ntran
    set f [file join [dict get $h dir] $tag.dat]
    file delete -force $f
    if {$tmax eq ""} { set tmax [axle::char::tmax $tm] }
    axle::spice::do $h [format "tran 0.001n %.9gn 0 %.6gn" [dict get $tm tstop] $tmax] \
        "wrdata $tag.dat [join $vecs { }]"
    if {![file readable $f]} { axle::fail "ngspice wrote no waveform $f" }
    set w [axle::wave::load $f]
    if {![dict exists $w time] || [llength [dict get $w time]] < 2} { axle::fail "waveform $f: no time scale" }
    # measured here and not kept (a hundred files per cell and corner)
    file delete $f
    return $w
}

# Measure one bench run: the figures of the measured period (warm), checked
# against the same figures of the period before (axle::char::steady_check).
# LABEL names the point in an error.
proc axle::char::measure {name corner tm w vector cload label} {
    set k [dict get $tm warm]
    set now [axle::char::measure_period $name $corner $tm $w $vector $cload $k]
    set before [axle::char::measure_period $name $corner $tm $w $vector $cload [expr {$k - 1}]]
    axle::char::steady_check $name $vector $label $before $now
    return $now
}

# The figures of period K of one bench run: per output, the winning rail's
# edges and the energies; the losing rail's peak during evaluate; the
# charges drawn by CLK and the input rails while they rise; the supply
# power at the end of evaluate. Times in ns. In an evaluate-through run (TM
# names its late rail) also, per output, thru_delay: the late rail's 50 %
# rise to the winning rail's 50 % rise; and late_start_to_50: from the
# late rail's start (1 % of VDD) to its 50 % point. A late rail that starts
# to rise before CLK is at 99 % of VDD fails.
proc axle::char::measure_period {name corner tm w vector cload k} {
    set vdd [axle::spec corners $corner vdd]
    set dl [expr {[axle::spec liberty delay_threshold_pct] / 100.0 * $vdd}]
    set sl [expr {[axle::spec liberty slew_lower_pct] / 100.0 * $vdd}]
    set su [expr {[axle::spec liberty slew_upper_pct] / 100.0 * $vdd}]
    set t [lmap x [dict get $w time] {expr {$x * 1e9}}]
    set clk [dict get $w v(clk)]
    set H [dict get $tm H]
    set r0 [axle::char::edge $tm $k rise0]; set f0 [axle::char::edge $tm $k fall0]
    set tend [axle::char::edge $tm $k next0]
    if {[lindex $t end] < $tend - 1e-6} {
        axle::fail "bench: the run ends at [format %.4g [lindex $t end]] ns, before the end of period [expr {$k + 1}] ($tend ns)"
    }
    set c50r [axle::wave::cross $t $clk $dl rise $r0 $f0]
    set c50f [axle::wave::cross $t $clk $dl fall $f0 $tend]
    if {$c50r eq "" || $c50f eq ""} { axle::fail "bench: CLK does not cross [format %.3g $dl] V in period [expr {$k + 1}]" }
    set ivdd [lmap a [dict get $w i(vvpwr)] b [dict get $w i(vvpb)] {expr {-($a + $b)}}]
    # charge in C (time in ns -> s)
    set qe [expr {[axle::wave::integ $t $ivdd $r0 $f0] * 1e-9}]
    set qp [expr {[axle::wave::integ $t $ivdd $f0 $tend] * 1e-9}]
    set sw [expr {0.5 * $cload * 1e-12 * $vdd * $vdd}]
    set res [dict create]
    # static supply power (nW) at the end of the evaluate phase, and a
    # quarter phase earlier (the two agree once the state has settled)
    set tl [expr {$f0 - 0.01 * $H}]
    dict set res leak_eval_nw [expr {[axle::wave::at $t $ivdd $tl] * $vdd * 1e9}]
    dict set res leak_eval_early_nw [expr {[axle::wave::at $t $ivdd [expr {$tl - 0.25 * $H}]] * $vdd * 1e9}]
    set late ""
    if {[dict exists $tm late]} {
        set late [dict get $tm late]
        set vlate [dict get $w "v([string tolower $late])"]
        set l50 [axle::wave::cross $t $vlate $dl rise $c50r $f0]
        set lst [axle::wave::cross $t $vlate [expr {0.01 * $vdd}] rise $c50r $f0]
        set ctop [axle::wave::cross $t $clk [expr {0.99 * $vdd}] rise $r0 $f0]
        if {$l50 eq "" || $lst eq "" || $ctop eq ""} {
            axle::fail "vector [axle::char::vecname $name $vector]: late rail $late or CLK does not rise in the evaluate phase of period [expr {$k + 1}]"
        }
        if {$lst < $ctop} {
            axle::fail [format "vector %s: late rail %s starts to rise at %.4g ns, before CLK is high (%.4g ns)" \
                [axle::char::vecname $name $vector] $late $lst $ctop]
        }
        dict set res late_start_to_50 [expr {$l50 - $lst}]
    }
    foreach o [axle::celldef $name outputs] {
        set win [axle::char::winning_rail $name $o $vector]
        set lose [axle::char::other_rail $win]
        set v [dict get $w "v([string tolower $win])"]
        set vl [dict get $w "v([string tolower $lose])"]
        set d50r [axle::wave::cross $t $v $dl rise $c50r $f0]
        set d50f [axle::wave::cross $t $v $dl fall $c50f $tend]
        foreach {e x} [list rise $d50r fall $d50f] {
            if {$x eq ""} {
                axle::fail "vector [axle::char::vecname $name $vector]: rail $win does not $e through [format %.3g $dl] V in period [expr {$k + 1}]"
            }
        }
        set s20 [axle::wave::cross $t $v $sl rise $r0 $f0]
        set s80 [axle::wave::cross $t $v $su rise $r0 $f0]
        set f80 [axle::wave::cross $t $v $su fall $f0 $tend]
        set f20 [axle::wave::cross $t $v $sl fall $f0 $tend]
        if {$s20 eq "" || $s80 eq "" || $f80 eq "" || $f20 eq ""} {
            axle::fail "vector [axle::char::vecname $name $vector]: rail $win has no full 20-80 % edge in period [expr {$k + 1}]"
        }
        lassign [axle::wave::extrema $t $vl $c50r $c50f] -> lmax
        dict set res $o [dict create rail $win \
            rise_delay [expr {$d50r - $c50r}] rise_trans [expr {$s80 - $s20}] \
            fall_delay [expr {$d50f - $c50f}] fall_trans [expr {$f20 - $f80}] \
            rise_energy_pj [expr {($qe * $vdd - $sw) * 1e12}] \
            fall_energy_pj [expr {($qp * $vdd - $sw) * 1e12}] \
            losing_max_v $lmax]
        if {$late ne ""} { dict set res $o thru_delay [expr {$d50r - $l50}] }
    }
    # input charges during each rail's rise, and CLK's during its rise
    set Ri [dict get $tm Ri]
    foreach p [concat CLK [axle::char::in_rails $name]] {
        set i [lmap x [dict get $w "i([axle::char::src $p])"] {expr {-$x}}]
        if {$p eq "CLK"} {
            set a $r0; set b [expr {$r0 + [dict get $tm R] + 0.5 * $H}]
        } elseif {$p eq $late} {
            # the late rail's own ramp (CLK is high: what its gates draw
            # then belongs to the evaluation)
            set a [axle::char::edge $tm $k late0]
            set b [expr {$a + [dict get $tm Rl]}]
        } else {
            # the rail's ramp and what follows it up to the CLK rise (the
            # charge of the precharged cell, not of its evaluation)
            set a [axle::char::edge $tm $k in0]
            set b [expr {max($a + $Ri, min($a + $Ri + 0.25 * $H, $r0))}]
        }
        dict set res q_$p [expr {[axle::wave::integ $t $i $a $b] * 1e-9}]
    }
    return $res
}

# The clocked steady state (the specification, section 6): each figure of
# the measured period NOW lies within the regeneration tolerance of the same
# figure of the period BEFORE (liberty.regen_tol_rel of the larger
# magnitude, at least regen_tol_abs_ns for times): per output the delays
# and slews of both edges and the energies (and, in an evaluate-through
# run, the delay from the late rail); the charges of CLK and of the rails
# the vector raises. A miss fails with one line naming the vector, the
# point, the figure and both values. Each figure compared is counted in
# axle::char::steady (compared, worst ratio of difference to allowance).
namespace eval axle::char {
    variable steady [dict create compared 0 worst_ratio 0.0 worst none]
}
proc axle::char::steady_reset {} {
    variable steady
    set steady [dict create compared 0 worst_ratio 0.0 worst none]
}
proc axle::char::steady_figure {vn label key before now istime} {
    variable steady
    set rel [axle::spec liberty regen_tol_rel]
    set allow [expr {$rel * max(abs($before), abs($now))}]
    if {$istime} { set allow [expr {max($allow, [axle::spec liberty regen_tol_abs_ns])}] }
    set diff [expr {abs($now - $before)}]
    set ratio [expr {$allow > 0 ? $diff / $allow : ($diff > 0 ? 1e99 : 0.0)}]
    dict incr steady compared
    if {$ratio > [dict get $steady worst_ratio]} {
        dict set steady worst_ratio $ratio
        dict set steady worst "vector $vn $label $key"
    }
    if {$diff > $allow} {
        axle::fail [format "vector %s %s: %s is not in the clocked steady state: %.6g in the period before, %.6g in the measured one (allowed difference %.3g)" \
            $vn $label $key $before $now $allow]
    }
}
proc axle::char::steady_check {name vector label before now {keys ""}} {
    set vn [axle::char::vecname $name $vector]
    if {$keys eq ""} {
        set keys {rise_delay rise_trans fall_delay fall_trans rise_energy_pj fall_energy_pj}
        set qs [list q_CLK]
        foreach i [axle::celldef $name inputs] { lappend qs q_[axle::char::high_rail $i $vector] }
    } else {
        set qs {}
    }
    foreach o [axle::celldef $name outputs] {
        set ks $keys
        # an evaluate-through run: its delay from the late rail too
        if {[dict exists $now $o thru_delay]} { lappend ks thru_delay }
        foreach key $ks {
            axle::char::steady_figure $vn $label "$o $key" \
                [dict get $before $o $key] [dict get $now $o $key] [regexp {_(delay|trans)$} $key]
        }
    }
    foreach q $qs {
        axle::char::steady_figure $vn $label $q [dict get $before $q] [dict get $now $q] 0
    }
}

# ---------------------------------------------------------------------------
# evaluate-through arcs (the specification, section 6; timing in the head
# comment of this file)
# ---------------------------------------------------------------------------

# Triples {r o_rail vector} from the cell's function (tcl/cells.tcl): input
# rail r is high under VECTOR, and output o changes when r's input is
# flipped with the other inputs kept (the Boolean difference); o_rail is
# the rail of o that VECTOR raises. In input order, T rail before F rail,
# vectors in binary order.
proc axle::char::through_triples {name} {
    set out {}
    foreach i [axle::celldef $name inputs] {
        foreach pol {1 0} {
            set r [expr {$pol ? "${i}_T" : "${i}_F"}]
            foreach v [axle::vectors $name] {
                if {[dict get $v $i] != $pol} continue
                set flip [dict replace $v $i [expr {1 - $pol}]]
                foreach o [axle::celldef $name outputs] {
                    if {[axle::eval_function $name $o $v] != [axle::eval_function $name $o $flip]} {
                        lappend out [list $r [axle::char::winning_rail $name $o $v] $v]
                    }
                }
            }
        }
    }
    return $out
}

# The arcs: a list of {from r to o_rail vectors {v ...}} dicts, one per
# (r, o_rail) pair of axle::char::through_triples, in its order.
proc axle::char::through_arcs {name} {
    set arcs {}
    set keys {}
    foreach tr [axle::char::through_triples $name] {
        lassign $tr r o v
        set k [lsearch -exact $keys "$r $o"]
        if {$k < 0} {
            lappend keys "$r $o"
            lappend arcs [dict create from $r to $o vectors [list $v]]
        } else {
            set a [lindex $arcs $k]
            dict lappend a vectors $v
            lset arcs $k $a
        }
    }
    return $arcs
}

# Timing of an evaluate-through point at input transition SLEW (ns): the
# bench of axle::char::timing at the CLK transition functional.input_slew_ns,
# with Rl (the late rail's full ramp), late_start (its ramp start after
# CLK's rising 50 % point: CLK's half ramp plus functional.input_lead_ns)
# and H lengthened to hold that ramp and an eighth of the functional period
# after it.
proc axle::char::through_timing {corner slew} {
    set tm [axle::char::timing $corner [axle::spec functional input_slew_ns]]
    set frac [expr {([axle::spec liberty slew_upper_pct] - [axle::spec liberty slew_lower_pct]) / 100.0}]
    set Rl [expr {$slew / $frac}]
    set start [expr {0.5 * [dict get $tm R] + [axle::spec functional input_lead_ns]}]
    set H [expr {max([dict get $tm H], $start + $Rl + 0.125 * [axle::char::period $corner])}]
    dict set tm H $H
    dict set tm P $H
    dict set tm T [expr {2.0 * $H}]
    dict set tm Rl $Rl
    dict set tm late_start $start
    dict set tm tstop [axle::char::edge $tm [expr {[dict get $tm warm] + 1}] rise0]
    return $tm
}

# The largest over an arc's vectors, and the check that the late rail
# decides the arc's output rail: M is the measured period of the run of
# rail R and vector VN; the output rail must cross 50 % after R starts to
# rise and the other rail of the output stay below
# losing_rail_max_frac_vdd of VDD.
proc axle::char::through_check {name corner r o vn m label} {
    set out [string range $o 0 end-2]
    set mo [dict get $m $out]
    if {[dict get $mo rail] ne $o} {
        axle::fail "vector $vn $label: output $out raises [dict get $mo rail], not $o"
    }
    set d [dict get $mo thru_delay]
    if {$d <= -[dict get $m late_start_to_50]} {
        axle::fail [format "vector %s %s: %s crosses 50 %% %.4g ns after %s's 50 %%, before %s starts to rise: %s does not decide it" \
            $vn $label $o $d $r $r $r]
    }
    set lmax [expr {[axle::spec functional losing_rail_max_frac_vdd] * [axle::spec corners $corner vdd]}]
    if {[dict get $mo losing_max_v] > $lmax} {
        axle::fail [format "vector %s %s: the other rail of %s rises to %.4g V" $vn $label $out [dict get $mo losing_max_v]]
    }
    return $d
}

# Every evaluate-through arc of NAME on the grid IDX1 (input transition) x
# IDX2 (load): one run per input rail, vector and point (the runs of a rail
# serve each arc from it). Prints one progress line per input rail and its
# arcs. Returns the list of arcs of axle::char::through_arcs, each with
# delay and trans (rows over index_1, columns over index_2: the largest over
# the arc's vectors) and per_vector {vn {delay rows trans rows}}.
proc axle::char::through_all {h name corner cn idx1 idx2} {
    set arcs [axle::char::through_arcs $name]
    if {[llength $arcs] == 0} { axle::fail "cell $cn: its function gives no evaluate-through arc" }
    set out {}
    foreach r [axle::char::in_rails $name] {
        set mine [lsearch -all -inline -index 1 $arcs $r]
        if {[llength $mine] == 0} continue
        set t0 [clock milliseconds]
        set n0 $::axle::char::ntran
        # the vectors of every arc from r, each run once per point
        set vecs {}
        foreach a $mine { foreach v [dict get $a vectors] { if {$v ni $vecs} { lappend vecs $v } } }
        set raw [dict create]
        set i 0
        foreach s $idx1 {
            set tm [axle::char::through_timing $corner $s]
            dict set tm late $r
            set setup [expr {-([dict get $tm late_start] + 0.5 * [dict get $tm Rl])}]
            set j 0
            foreach c $idx2 {
                axle::char::set_loads $h $name $c
                foreach v $vecs {
                    set vn [axle::char::vecname $name $v]
                    set label [format "through rail %s at input transition %g ns, load %g pF" $r $s $c]
                    axle::char::program $h $name $corner $tm $v $r $setup
                    set w [axle::char::run_tran $h $name $tm t_${r}_${i}_${j}_$vn]
                    dict set raw $i $j $vn [axle::char::measure $name $corner $tm $w $v $c $label]
                }
                incr j
            }
            incr i
        }
        set names {}
        foreach a $mine {
            lappend out [axle::char::through_tables $name $corner $a $raw [llength $idx1] [llength $idx2]]
            lappend names "$r -> [dict get $a to] ([join [lmap v [dict get $a vectors] {axle::char::vecname $name $v}] { }])"
        }
        axle::say [format "characterization %s %s: through arc %s: %d points, %d transients, %.1f s" \
            $cn $corner [join $names {, }] [expr {[llength $idx1] * [llength $idx2]}] \
            [expr {$::axle::char::ntran - $n0}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    return $out
}

# Tables of one arc A from the raw results RAW ({i j vn} -> measured period
# of the runs of A's rail): the largest delay and slew over A's vectors.
proc axle::char::through_tables {name corner a raw n1 n2} {
    set r [dict get $a from]
    set o [dict get $a to]
    set out [string range $o 0 end-2]
    set dly {}; set trn {}
    set per [dict create]
    for {set i 0} {$i < $n1} {incr i} {
        set rd {}; set rt {}
        for {set j 0} {$j < $n2} {incr j} {
            set ds {}; set ts {}
            foreach v [dict get $a vectors] {
                set vn [axle::char::vecname $name $v]
                set m [dict get $raw $i $j $vn]
                set label "through arc $r -> $o at grid point $i $j"
                set d [axle::char::through_check $name $corner $r $o $vn $m $label]
                lappend ds $d
                lappend ts [dict get $m $out rise_trans]
                dict lappend per $vn [list $i $j $d [dict get $m $out rise_trans]]
            }
            lappend rd [axle::char::worst_max $ds]
            lappend rt [axle::char::worst_max $ts]
        }
        lappend dly $rd; lappend trn $rt
    }
    return [dict create from $r to $o vectors [lmap v [dict get $a vectors] {axle::char::vecname $name $v}] \
        delay $dly trans $trn per_vector $per]
}

# ---------------------------------------------------------------------------
# characterize
# ---------------------------------------------------------------------------

# Steps of the setup bisection (a count): the bracket is H wide, so the
# resolution is H / 2^steps (2 ps at H = 2 ns).
proc axle::char::setup_steps {} { return 10 }

proc axle::characterize {name drive corner netlist} {
    set cn [axle::cellid $name $drive]
    set deck [axle::char::deck $name $drive $corner $netlist]
    set vdd [axle::spec corners $corner vdd]
    set idx1 [axle::spec liberty index_1_transition_ns]
    set idx2 [lmap c [axle::spec liberty index_2_load_pf_drive1] {expr {$c * $drive}}]
    set vectors [axle::vectors $name]
    set dir [axle::spice::rundir char_${cn}__$corner]
    set ::axle::char::ntran 0
    axle::char::steady_reset
    set t0 [clock milliseconds]
    if {[catch {axle::spice::start $dir $deck} h]} {
        axle::fail "cell $cn corner $corner netlist $netlist: [regsub {^axle: } $h {}]"
    }
    set res [dict create cell $cn name $name drive $drive corner $corner vdd $vdd \
        temp [axle::spec corners $corner temp_c] netlist [file normalize $netlist] \
        index_1 $idx1 index_2 $idx2]
    set mid1 [expr {[llength $idx1] / 2}]
    set mid2 [expr {[llength $idx2] / 2}]
    if {[catch {
        # --- NLDM grid -----------------------------------------------------
        set raw [dict create]
        set i 0
        foreach s $idx1 {
            set tm [axle::char::timing $corner $s]
            set j 0
            foreach c $idx2 {
                axle::char::set_loads $h $name $c
                foreach v $vectors {
                    axle::char::program $h $name $corner $tm $v
                    set w [axle::char::run_tran $h $name $tm p_${i}_${j}_[axle::char::vecname $name $v]]
                    set m [axle::char::measure $name $corner $tm $w $v $c \
                        [format "at CLK transition %g ns, load %g pF" $s $c]]
                    dict set raw $i $j [axle::char::vecname $name $v] $m
                }
                incr j
            }
            incr i
        }
        dict set res raw $raw
        dict set res arcs [axle::char::tables $name $raw [llength $idx1] [llength $idx2]]
        # --- evaluate-through arcs (input rail -> output rail) -------------
        dict set res through [axle::char::through_all $h $name $corner $cn $idx1 $idx2]
        # --- pin capacitance (middle grid point) ---------------------------
        set cap [axle::char::pin_caps $name $raw $mid1 $mid2 $vdd]
        dict set res capacitance $cap
        # --- setup of each input rail (middle CLK slew and load) -----------
        dict set res setup [axle::char::setup_all $h $name $corner \
            [lindex $idx1 $mid1] [lindex $idx2 $mid2] $raw $mid1 $mid2]
        # --- leakage per input vector --------------------------------------
        dict set res leakage [axle::char::leakage $h $name $corner \
            [lindex $idx1 $mid1] [lindex $idx2 $mid2] $raw $mid1 $mid2]
        dict set res steady [axle::char::steady_report $dir $cn $corner]
    } err opts]} {
        axle::spice::stop $h
        if {[dict get $opts -errorcode] eq "AXLE"} {
            axle::fail "cell $cn corner $corner netlist $netlist: [regsub {^axle: } $err {}]"
        }
        return -options $opts $err
    }
    axle::spice::stop $h
    axle::say [format "characterization %s %s: %d transients, %d figures in the clocked steady state (largest difference %.3g of its allowance), %.1f s" \
        $cn $corner $::axle::char::ntran [dict get $res steady compared] \
        [dict get $res steady worst_ratio] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $res
}

# The steady-state check's figures of one characterization, written to
# steady.rpt in its run folder (first line the verdict; it passes only when
# figures were compared and none missed: a miss has already failed the
# run). Returns the figures.
proc axle::char::steady_report {dir cn corner} {
    variable steady
    set n [dict get $steady compared]
    set r [dict get $steady worst_ratio]
    set ok [expr {$n > 0 && $r <= 1.0}]
    axle::report [file join $dir steady.rpt] [expr {$ok ? "pass" : "fail"}] [list \
        cell $cn corner $corner warm_periods [axle::char::warm_periods] \
        tol_rel [axle::spec liberty regen_tol_rel] tol_abs_ns [axle::spec liberty regen_tol_abs_ns] \
        compared $n worst_ratio $r worst_figure [dict get $steady worst]]
    if {!$ok} {
        axle::fail "steady-state check: $n figures compared, largest difference [format %.3g $r] of its allowance"
    }
    return [dict create compared $n worst_ratio $r worst [dict get $steady worst]]
}

# Input pin capacitance (pF) from the middle grid point: the charge drawn
# from a rail's source while it rises, over VDD, the largest over the
# vectors that raise the rail; CLK: the largest over every vector.
proc axle::char::pin_caps {name raw mid1 mid2 vdd} {
    set cap [dict create]
    foreach p [concat CLK [axle::char::in_rails $name]] {
        set qs {}
        foreach v [axle::vectors $name] {
            set vn [axle::char::vecname $name $v]
            set m [dict get $raw $mid1 $mid2 $vn]
            if {$p ne "CLK"} {
                set in [string range $p 0 end-2]
                if {[axle::char::high_rail $in $v] ne $p} continue
            }
            lappend qs [expr {[dict get $m q_$p] / $vdd * 1e12}]
        }
        dict set cap $p [axle::char::worst_max $qs]
    }
    return $cap
}

# Tables per output rail and edge from the raw grid results.
proc axle::char::tables {name raw n1 n2} {
    set arcs [dict create]
    foreach o [axle::celldef $name outputs] {
        foreach rail [list ${o}_T ${o}_F] {
            foreach edge {rise fall} {
                set dly {}; set trn {}; set pwr {}
                for {set i 0} {$i < $n1} {incr i} {
                    set rd {}; set rt {}; set rp {}
                    for {set j 0} {$j < $n2} {incr j} {
                        set ds {}; set ts {}; set ps {}
                        dict for {vn m} [dict get $raw $i $j] {
                            set mo [dict get $m $o]
                            if {[dict get $mo rail] ne $rail} continue
                            lappend ds [dict get $mo ${edge}_delay]
                            lappend ts [dict get $mo ${edge}_trans]
                            lappend ps [dict get $mo ${edge}_energy_pj]
                        }
                        if {[llength $ds] == 0} {
                            axle::fail "rail $rail of [axle::celldef $name outputs] never switches"
                        }
                        lappend rd [axle::char::worst_max $ds]
                        lappend rt [axle::char::worst_max $ts]
                        lappend rp [axle::char::mean $ps]
                    }
                    lappend dly $rd; lappend trn $rt; lappend pwr $rp
                }
                dict set arcs $rail $edge [dict create delay $dly trans $trn energy $pwr]
            }
        }
    }
    return $arcs
}

# Setup of every input rail: for each vector that raises the rail, the
# least input-to-CLK time (rail 50 % to CLK 50 %) at which the CLK-to-output
# delay of every output is within setup_pushout_pct of its delay with the
# inputs settled, and every output is correct; the rail's setup is the
# largest over those vectors.
proc axle::char::setup_all {h name corner slew cload raw mid1 mid2} {
    set tm [axle::char::timing $corner $slew]
    axle::char::set_loads $h $name $cload
    set out [dict create]
    foreach p [axle::char::in_rails $name] {
        set in [string range $p 0 end-2]
        set per {}
        foreach v [axle::vectors $name] {
            if {[axle::char::high_rail $in $v] ne $p} continue
            set vn [axle::char::vecname $name $v]
            set base [dict get $raw $mid1 $mid2 $vn]
            set pred [list axle::char::setup_pass $h $name $corner $tm $v $p $base]
            # from the bench's own input lead (where the base delay was
            # measured) to H/2 after CLK
            set H [dict get $tm H]
            set hi [dict get $tm lead]
            set lo [expr {-0.5 * $H}]
            if {![{*}$pred $hi]} {
                axle::fail "cell $name rail $p vector $vn: setup search: the settled input ($hi ns before CLK) does not pass"
            }
            if {[{*}$pred $lo]} {
                # the rail does not decide the outputs in this vector
                dict set per $vn none
                continue
            }
            dict set per $vn [axle::char::bisect_least_pass $pred $lo $hi [axle::char::setup_steps]]
        }
        set vals [lsearch -all -inline -not -exact [dict values $per] none]
        if {[llength $vals] == 0} {
            axle::fail "cell $name rail $p: no vector in which the rail's arrival changes the outputs"
        }
        dict set out $p [dict create value [axle::char::worst_max $vals] per_vector $per]
    }
    return $out
}

# One setup trial: 1 when the outputs are correct and no delay grew by more
# than setup_pushout_pct. The late rail arrives at the same time in every
# period; the measured period and the one before must both give a full
# output edge or both not, and their CLK-to-output delays must agree
# (axle::char::steady_check), else the run is not in the steady state and
# the characterization fails.
proc axle::char::setup_pass {h name corner tm vector rail base setup} {
    variable setup_trial
    if {![info exists setup_trial]} { set setup_trial 0 }
    incr setup_trial
    axle::char::program $h $name $corner $tm $vector $rail $setup
    set w [axle::char::run_tran $h $name $tm setup]
    set vdd [axle::spec corners $corner vdd]
    set pct [axle::spec liberty setup_pushout_pct]
    set lmax_ok [expr {[axle::spec functional losing_rail_max_frac_vdd] * $vdd}]
    set k [dict get $tm warm]
    set bad_now [catch {axle::char::measure_period $name $corner $tm $w $vector 0 $k} m]
    set bad_before [catch {axle::char::measure_period $name $corner $tm $w $vector 0 [expr {$k - 1}]} mb]
    set label [format "setup of rail %s at %.4g ns" $rail $setup]
    if {$bad_now != $bad_before} {
        set say [lmap b [list $bad_before $bad_now] x [list $mb $m] {expr {$b ? [regsub {^axle: } $x {}] : "full output edges"}}]
        axle::fail "vector [axle::char::vecname $name $vector] $label: not in the clocked steady state: in the period before: [lindex $say 0]; in the measured one: [lindex $say 1]"
    }
    if {$bad_now} { return 0 }
    axle::char::steady_check $name $vector $label $mb $m {rise_delay}
    foreach o [axle::celldef $name outputs] {
        set b [dict get $base $o rise_delay]
        set d [dict get $m $o rise_delay]
        if {$d > $b * (1.0 + $pct / 100.0)} { return 0 }
        if {[dict get $m $o losing_max_v] > $lmax_ok} { return 0 }
    }
    return 1
}

# Leakage (nW) per input vector with CLK high (evaluated and held) and with
# CLK low (precharge, input rails low), both read in the settled phase of a
# clocked run (the specification, section 6), never from `op` (whose
# internal nodes start at other voltages; with CLK high the sense pair is a
# latch whose DC solutions include a metastable one, some uA on dpl_nand2_1
# at ss_n40C_1v60).
# CLK high: the supply power at the end of the evaluate phase of the
# measured period of the middle grid point, where every node is driven (the
# winning rail was checked high by axle::char::measure).
# CLK low: per vector, a run of the middle grid point whose CLK and input
# rails pulse in periods 0 to warm only: the clock then stops in precharge
# with the inputs low, and the run holds that state for leak_hold_periods
# periods. The supply power at the end of the hold (CLK and both output
# rails checked low there), the mean over the vectors. At the functional
# period the precharge does not settle: the DPDN tops, charged to about
# VDD - Vth when CLK falls, go on charging below threshold, and on
# dpl_nand2_1 (tt_025C_1v80) the supply power after 2 ns of precharge is
# some 150 nW, after 2 us still 10 % above its settled 1.04 nW; at
# ss_n40C_1v60 it settles within 1 % only after some 100 us. The hold
# measures no edge: its largest time step is the hold over leak_hold_steps.
# Each value must agree within leak_settle_rel with its value a quarter
# phase (CLK high) or a quarter of the hold (CLK low) earlier.
proc axle::char::leak_settle_rel {} { return 0.01 }
proc axle::char::leak_hold_periods {} { return [expr {1 << 20}] }
proc axle::char::leak_hold_steps {} { return 4096 }
proc axle::char::leakage {h name corner slew cload raw mid1 mid2} {
    set vdd [axle::spec corners $corner vdd]
    set out [axle::char::leak_eval $name $raw $mid1 $mid2]
    set tm [axle::char::timing $corner $slew]
    set k [dict get $tm warm]
    set hold [expr {[axle::char::leak_hold_periods] * [dict get $tm T]}]
    dict set tm tstop [expr {[axle::char::edge $tm $k fall50] + $hold}]
    set tmax [expr {$hold / [axle::char::leak_hold_steps]}]
    set tl [expr {[dict get $tm tstop] - 0.01 * $hold}]
    set tearly [expr {[dict get $tm tstop] - 0.26 * $hold}]
    set low [expr {[axle::spec functional low_max_frac_vdd] * $vdd}]
    axle::char::set_loads $h $name $cload
    set vals {}
    foreach v [axle::vectors $name] {
        set vn [axle::char::vecname $name $v]
        axle::char::program $h $name $corner $tm $v "" "" [expr {$k + 1}]
        set w [axle::char::run_tran $h $name $tm leak_pre_$vn $tmax]
        set t [lmap x [dict get $w time] {expr {$x * 1e9}}]
        foreach p [concat CLK [axle::char::out_rails $name]] {
            set x [axle::wave::at $t [dict get $w "v([string tolower $p])"] $tl]
            if {$x > $low} {
                axle::fail "vector $vn: $p is at [format %.4g $x] V at the end of the precharge ([format %.4g $tl] ns), not low"
            }
        }
        set ivdd [lmap a [dict get $w i(vvpwr)] b [dict get $w i(vvpb)] {expr {-($a + $b)}}]
        set a [expr {[axle::wave::at $t $ivdd $tl] * $vdd * 1e9}]
        set b [expr {[axle::wave::at $t $ivdd $tearly] * $vdd * 1e9}]
        axle::char::leak_settled $vn "a held precharge" $a $b
        lappend vals $a
    }
    set when {}
    foreach rail [concat [axle::char::in_rails $name] CLK] { lappend when "!$rail" }
    lappend out [dict create when [join $when &] value [axle::char::mean $vals]]
    return $out
}

# A leakage value A and the same a quarter phase earlier, B.
proc axle::char::leak_settled {vn phase a b} {
    if {abs($a - $b) > [axle::char::leak_settle_rel] * abs($a) + 1e-6} {
        axle::fail "vector $vn: supply power at the end of $phase has not settled ([format %.4g $b] nW, then [format %.4g $a] nW)"
    }
}

# The CLK-high entries from the grid results (no simulation).
proc axle::char::leak_eval {name raw mid1 mid2} {
    set out {}
    foreach v [axle::vectors $name] {
        set vn [axle::char::vecname $name $v]
        set m [dict get $raw $mid1 $mid2 $vn]
        set a [dict get $m leak_eval_nw]
        set b [dict get $m leak_eval_early_nw]
        axle::char::leak_settled $vn "evaluate" $a $b
        set when {}
        foreach i [axle::celldef $name inputs] {
            foreach rail [list ${i}_T ${i}_F] {
                lappend when [expr {[axle::char::high_rail $i $v] eq $rail ? $rail : "!$rail"}]
            }
        }
        lappend when CLK
        lappend out [dict create when [join $when &] value $a]
    }
    return $out
}

# ---------------------------------------------------------------------------
# corners in parallel: one tclsh process per corner, at most nproc at once
# ---------------------------------------------------------------------------
proc axle::char::nproc {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    return 1
}

# Characterize NAME DRIVE at each corner of CORNERS and write each Liberty
# piece to OUTDIR (default lib/pieces). Returns the written files.
proc axle::char_corners {name drive netlist corners {outdir ""}} {
    set cn [axle::cellid $name $drive]
    if {$outdir eq ""} { set outdir [file join [axle::root] lib pieces] }
    foreach c $corners {
        if {![dict exists [axle::spec corners] $c]} { axle::fail "cell $cn: unknown corner '$c'" }
    }
    # a plain tclsh for the corner processes (inside Magic, nameofexecutable is magic)
    set tclsh [auto_execok tclsh]
    if {$tclsh eq ""} { axle::fail "cell $cn: missing tool: tclsh" }
    set todo $corners
    set files {}
    set errs {}
    set n [axle::char::nproc]
    while {[llength $todo]} {
        set batch [lrange $todo 0 [expr {$n - 1}]]
        set todo [lrange $todo $n end]
        set chans {}
        foreach c $batch {
            set out [file join $outdir ${cn}__$c.lib]
            set script [format {lappend auto_path %s; package require axle; if {[catch {axle::liberty_piece %s %s %s %s %s} e]} {puts stderr $e; exit 1}; exit 0} \
                [list [file join [axle::root] tcl]] [list $name] [list $drive] [list $c] [list [file normalize $netlist]] [list $out]]
            lappend chans $c [open |[list $tclsh << $script 2>@1] r] $out
        }
        foreach {c ch out} $chans {
            # progress lines as they come (the first corner's live, the
            # others' once the first has ended)
            set txt ""
            while {[gets $ch line] >= 0} {
                append txt $line \n
                if {[string match "axle: characterization *" $line]} { puts stdout $line; flush stdout }
            }
            if {[catch {close $ch} e]} {
                lappend errs "cell $cn corner $c: [lindex [split [string trim $txt] \n] end]"
            } else {
                lappend files $out
            }
        }
    }
    if {[llength $errs]} { axle::fail [join $errs "; "] }
    return $files
}
