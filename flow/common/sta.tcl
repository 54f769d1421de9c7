# sta.tcl -- OpenSTA timing of the routed block at one corner (the
# specification, section 10.2): the corner's Liberty, the routed netlist,
# the SPEF of the corner's RC rules and the SDC written from spec.json.
# Environment: AXLE_BLOCK, AXLE_OUT, AXLE_CORNER, AXLE_RC, AXLE_RCX_RULES,
# AXLE_LIB (Liberty files, space-separated), AXLE_SDC, AXLE_INPUT_DELAY
# (sdc.input_delay_ns), AXLE_INPUT_LEAD (functional.input_lead_ns).
# Writes <block>.sta.<corner>.txt in AXLE_OUT: one `key: value` line per
# figure, last line `end: sta`; flow/common/verdict.py judges the timing
# figures, flow/common/blocksim.py compares the arrivals with the block's
# simulation (the specification, section 10.2).
#
# Arrivals, after the sign-off figures: the latest rise arrival at each
# output port (the evaluate edge; the fall is the precharge), over the
# paths find_timing_paths returns to it (up to 1000 per port, not the one of
# least slack alone), for two input delays of every non-clock input:
#   case sdc   AXLE_INPUT_DELAY after CLK's rise (the SDC's input delay);
#   case lead  AXLE_INPUT_LEAD before CLK's rise (section 7's stream).
# arrival_<case>_<port>_ns is the figure with the SDC's derates (as signed
# off: the late derate on every cell and net delay of the path), then
# arrival_<case>_<port>_underated_ns the same without derates, and
# arrival_<case>_<port>_start the startpoint of the latest path. `none`
# when OpenSTA finds no path.
proc env_ {k} {
    if {![info exists ::env($k)] || $::env($k) eq ""} { error "sta: $k is not set" }
    return $::env($k)
}
proc num_ {v} {
    if {![string is double -strict $v]} { return $v }
    if {abs($v) >= 1e29} { return inf }
    return [format %.6f $v]
}
# The latest rise arrival at output PORT over the paths find_timing_paths
# returns to it (up to 1000): {arrival startpoint}, or {none none} when
# there is no path.
proc latest_rise {port} {
    set best none
    set start none
    foreach pe [find_timing_paths -rise_to [get_ports $port] -path_delay max \
                    -group_path_count 1000 -endpoint_path_count 1000 -unique_paths_to_endpoint] {
        set last [lindex [get_property $pe points] end]
        if {[get_full_name [get_property $last pin]] ne $port} { continue }
        set a [get_property $last arrival]
        if {$best eq "none" || $a > $best} {
            set best $a
            set start [get_full_name [get_property $pe startpoint]]
        }
    }
    return [list $best $start]
}
if {[catch {
    set block  [env_ AXLE_BLOCK]
    set out    [env_ AXLE_OUT]
    set corner [env_ AXLE_CORNER]
    set rc     [env_ AXLE_RC]
    set spef   [file join $out $block.$rc.spef]
    set sdc    [env_ AXLE_SDC]
    foreach lib [env_ AXLE_LIB] {
        if {![file readable $lib]} { error "sta: missing Liberty $lib" }
        read_liberty $lib
    }
    foreach f [list [file join $out $block.routed.v] $spef $sdc] {
        if {![file readable $f]} { error "sta: missing $f" }
    }
    read_verilog [file join $out $block.routed.v]
    link_design $block
    read_spef $spef
    read_sdc $sdc

    report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
    report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4
    report_check_types -max_slew -max_fanout -max_capacitance
    report_parasitic_annotation -report_unannotated

    # endpoints with no timing check (slack infinite) are counted
    set nend 0
    set unc 0
    foreach p [sta::endpoints] {
        incr nend
        set s [get_property $p slack_max]
        if {$s eq "" || ![string is double -strict $s] || abs($s) >= 1e29} { incr unc }
    }
    set t ""
    append t "block: $block\n"
    append t "corner: $corner\n"
    append t "rc: $rc\n"
    append t "rcx_rules: [env_ AXLE_RCX_RULES]\n"
    append t "spef: $spef\n"
    append t "liberty: [env_ AXLE_LIB]\n"
    append t "sdc: $sdc\n"
    append t "setup_wns_ns: [num_ [worst_slack -max]]\n"
    append t "hold_wns_ns: [num_ [worst_slack -min]]\n"
    append t "setup_tns_ns: [num_ [total_negative_slack -max]]\n"
    append t "hold_tns_ns: [num_ [total_negative_slack -min]]\n"
    append t "setup_violations: [sta::endpoint_violation_count max]\n"
    append t "hold_violations: [sta::endpoint_violation_count min]\n"
    append t "endpoints: $nend\n"
    append t "unconstrained_endpoints: $unc\n"
    append t "max_slew_violations: [sta::max_slew_violation_count]\n"
    append t "max_fanout_violations: [sta::max_fanout_violation_count]\n"
    append t "max_capacitance_violations: [sta::max_capacitance_violation_count]\n"

    # arrivals for the comparison with the simulation (blocksim.py)
    set clocks [all_clocks]
    if {[llength $clocks] != 1} { error "sta: [llength $clocks] clocks in $sdc, the arrivals need one" }
    set delays [list sdc [env_ AXLE_INPUT_DELAY] lead [expr {-1.0 * [env_ AXLE_INPUT_LEAD]}]]
    foreach {case d} $delays {
        if {![string is double -strict $d]} { error "sta: input delay of case $case is not a number: '$d'" }
        append t "input_delay_${case}_ns: [num_ $d]\n"
    }
    set ports {}
    # signal outputs (the supply ports of the routed netlist are inout)
    foreach p [all_outputs] {
        if {[get_property $p direction] eq "output"} { lappend ports [get_full_name $p] }
    }
    if {$ports eq ""} { error "sta: the block has no output port" }
    foreach derated {1 0} {
        if {!$derated} { unset_timing_derate }
        foreach {case d} $delays {
            set_input_delay $d -clock [lindex $clocks 0] [all_inputs -no_clocks]
            foreach port [lsort $ports] {
                lassign [latest_rise $port] arr start
                if {$derated} {
                    append t "arrival_${case}_${port}_ns: [num_ $arr]\n"
                    append t "arrival_${case}_${port}_start: $start\n"
                } else {
                    append t "arrival_${case}_${port}_underated_ns: [num_ $arr]\n"
                }
            }
        }
    }
    append t "end: sta\n"
    set f [file join $out $block.sta.$corner.txt]
    set fh [open $f.tmp w]
    puts -nonewline $fh $t
    close $fh
    file rename -force $f.tmp $f
    puts -nonewline $t
} err]} {
    puts stderr "sta: error: $err"
    exit 1
}
exit 0
