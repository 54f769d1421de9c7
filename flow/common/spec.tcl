# spec.tcl -- the block flow's values from the specification (spec.json,
# read at run time through axle::spec), for flow/Makefile. Plain tclsh.
#   tclsh spec.tcl corners              the CI corners (ci_corners)
#   tclsh spec.tcl rc CORNER            the corner's RC corner (corners.C.rc)
#   tclsh spec.tcl rules RC             the kit's OpenRCX rule file (rc_rules.RC)
#   tclsh spec.tcl sdc BLOCK FILE       write the block's SDC (sdc, derate, limits)
#   tclsh spec.tcl tile BLOCK LEFDIR    axle::tile BLOCK -lefdir LEFDIR (the row file)
#   tclsh spec.tcl value KEY...         one number of spec.json (axle::spec KEY...)
# A bad call prints one line and exits 1.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] tcl]

proc sdc_text {block} {
    set s [list sdc]
    set clk [axle::spec sdc clock name]
    set port [axle::spec sdc clock port]
    set per [axle::spec sdc clock period_ns]
    set ctr [axle::spec sdc clock transition_ns]
    set edge [axle::spec sdc output_delay_edge]
    switch -- $edge {
        rise { set eopt "" }
        fall { set eopt " -clock_fall" }
        default { axle::fail "sdc: output_delay_edge '$edge' is not rise or fall ([axle::specfile])" }
    }
    set t "# $block.sdc -- written by flow/common/spec.tcl from [file tail [axle::specfile]]\n"
    append t "# (the specification, section 10.2: sdc, derate, limits). Units: ns, pF.\n"
    append t "create_clock -name $clk -period $per \[get_ports $port\]\n"
    append t "# the routed clock net is timed with its parasitics; the clock's\n"
    append t "# transition (sdc.clock.transition_ns) is the transition at its port\n"
    append t "set_propagated_clock \[get_clocks $clk\]\n"
    append t "set_input_transition $ctr \[get_ports $port\]\n"
    append t "set_input_delay [axle::spec sdc input_delay_ns] -clock $clk \[all_inputs -no_clocks\]\n"
    append t "set_input_transition [axle::spec sdc input_transition_ns] \[all_inputs -no_clocks\]\n"
    append t "set_output_delay [axle::spec sdc output_delay_ns] -clock $clk$eopt \[all_outputs\]\n"
    append t "set_load [axle::spec sdc output_load_pf] \[all_outputs\]\n"
    append t "set_timing_derate -early [axle::spec derate early]\n"
    append t "set_timing_derate -late [axle::spec derate late]\n"
    append t "set_max_transition [axle::spec limits max_transition_ns] \[current_design\]\n"
    append t "set_max_fanout [axle::spec limits max_fanout] \[current_design\]\n"
    return $t
}

set status 0
if {[catch {
    package require axle
    set args_ $argv
    switch -- [lindex $args_ 0] {
        corners { puts [join [axle::spec ci_corners] " "] }
        rc {
            set c [lindex $args_ 1]
            if {![dict exists [axle::spec corners] $c]} { axle::fail "spec: unknown corner '$c'" }
            puts [axle::spec corners $c rc]
        }
        rules {
            set rc [lindex $args_ 1]
            if {![dict exists [axle::spec rc_rules] $rc]} { axle::fail "spec: unknown RC corner '$rc'" }
            set f [axle::pdk_path libs.tech openlane [axle::spec rc_rules $rc]]
            if {![file readable $f]} { axle::fail "spec: missing OpenRCX rule file $f" }
            puts $f
        }
        sdc {
            lassign [lrange $args_ 1 2] block out
            if {$out eq ""} { axle::fail "spec: usage: spec.tcl sdc BLOCK FILE" }
            axle::write_atomic $out [sdc_text $block]
        }
        tile {
            lassign [lrange $args_ 1 2] block lefdir
            if {$lefdir eq ""} { axle::fail "spec: usage: spec.tcl tile BLOCK LEFDIR" }
            puts [axle::tile $block -lefdir $lefdir]
        }
        value {
            set keys [lrange $args_ 1 end]
            if {$keys eq ""} { axle::fail "spec: usage: spec.tcl value KEY..." }
            set v [axle::spec {*}$keys]
            if {![string is double -strict $v]} {
                axle::fail "spec: [join $keys .] is not a number: '$v' ([axle::specfile])"
            }
            puts $v
        }
        default { axle::fail "spec: unknown request '[lindex $args_ 0]'" }
    }
} err opts]} {
    puts stderr [lindex [split $err \n] 0]
    set status 1
}
exit $status
