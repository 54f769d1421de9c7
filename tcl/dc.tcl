# dc.tcl -- gate G5, DC test of the tap and fill cells (the specification,
# section 7), on the extracted netlist.
#
#   axle::dc_tap CN NETLIST ?REPORT?   resistance VPWR-VPB and VGND-VNB
#        below functional.tap_max_ohm (1 uA forced through each pair)
#   axle::dc_fill CN NETLIST ?REPORT?  current from VPWR (and VPB) to VGND
#        (and VNB) at the tt corner's VDD below functional.fill_max_leak_a
# Reports: build/reports/G5/<cn>.rpt; first line `verdict: pass|fail`, an
# `error:` line when the bench could not run (missing or garbled netlist,
# ngspice error), which is a failure. Corner: tt_025C_1v80 (the
# specification, section 7, gives 1.8 V for the fill). Each call deletes the
# old report before it checks its inputs.
#
# What the extracted netlist can show: Magic's extraction writes no well or
# substrate resistance and no well diode; a tap whose contacts join VPWR to
# VPB (VGND to VNB) is written as a 0 V source or a 0 ohm resistor between
# the ports, so the tap reads 0 ohm, and a tap that does not join them reads
# the bench's 1 TOhm. A fill with no devices draws no current in the
# netlist. The kit's models are loaded only when the netlist names a kit
# device (sky130_fd_pr__...): a netlist of R, C and V elements needs none.

namespace eval axle::dc {
    # the DC corner and the current forced through each tap tie
    variable corner tt_025C_1v80
    variable iforce 1e-6
}

proc axle::dc::run {cn netlist bench tag vecs} {
    lassign [axle::split_cn $cn] name drive
    if {[axle::celldef $name kind] ne "physical"} { axle::fail "cell $cn is not a tap or fill cell" }
    if {![file readable $netlist]} { axle::fail "cell $cn: missing netlist $netlist" }
    axle::char::check_netlist $cn $netlist
    set corner $axle::dc::corner
    lassign [axle::spice::models $corner] lib section
    if {[regexp -nocase {sky130_fd_pr__} [axle::read_file $netlist]]} {
        set models ".lib \"$lib\" $section"
    } else {
        set models "* the netlist names no kit device: no models loaded"
    }
    set deck [axle::spice::template dc.sp [dict create CELL $cn MODELS $models \
        NETLIST [file normalize $netlist] TEMP [axle::spec corners $corner temp_c] \
        VDD [axle::spec corners $corner vdd] BENCH $bench PORTS [join [axle::ports $name] { }]]]
    set dir [axle::spice::rundir ${tag}_$cn]
    set h [axle::spice::start $dir $deck]
    if {[catch {axle::spice::do $h op "wrdata dc.dat [join $vecs { }]"} err opts]} {
        axle::spice::stop $h
        return -options $opts $err
    }
    axle::spice::stop $h
    axle::seq::check_log $h "cell $cn"
    return [axle::wave::load [file join $dir dc.dat]]
}

proc axle::dc::value {w key} {
    if {![dict exists $w $key]} { axle::fail "DC bench: no value $key" }
    return [lindex [dict get $w $key] 0]
}

proc axle::dc_tap {cn netlist {report ""}} {
    if {$report eq ""} { set report [axle::builddir reports G5 $cn.rpt] }
    axle::report_delete $report
    set lim [axle::spec functional tap_max_ohm]
    set vdd [axle::spec corners $axle::dc::corner vdd]
    set ia $axle::dc::iforce
    set pairs [list cell $cn netlist [file normalize $netlist] corner $axle::dc::corner limit_ohm $lim force_a $ia \
        note "resistance of the netlist's ties; Magic's extraction writes no well or substrate resistance"]
    set bench "vvpwr VPWR 0 $vdd\nvvgnd VGND 0 0\nivpb 0 VPB dc $ia\nivnb VNB 0 dc $ia\nrpb VPB VPWR 1e12\nrnb VNB VGND 1e12"
    if {[catch {
        set w [axle::dc::run $cn $netlist $bench dc {v(vpb) v(vpwr) v(vgnd) v(vnb)}]
        set rp [expr {([axle::dc::value $w v(vpb)] - [axle::dc::value $w v(vpwr)]) / $ia}]
        set rn [expr {([axle::dc::value $w v(vgnd)] - [axle::dc::value $w v(vnb)]) / $ia}]
    } err]} {
        lappend pairs error $err
        axle::report $report fail $pairs
        return fail
    }
    lappend pairs r_vpwr_vpb_ohm [format %.6g $rp] r_vgnd_vnb_ohm [format %.6g $rn]
    set ok [expr {abs($rp) < $lim && abs($rn) < $lim}]
    set v [expr {$ok ? "pass" : "fail"}]
    axle::report $report $v $pairs
    return $v
}

proc axle::dc_fill {cn netlist {report ""}} {
    if {$report eq ""} { set report [axle::builddir reports G5 $cn.rpt] }
    axle::report_delete $report
    set lim [axle::spec functional fill_max_leak_a]
    set vdd [axle::spec corners $axle::dc::corner vdd]
    set pairs [list cell $cn netlist [file normalize $netlist] corner $axle::dc::corner vdd $vdd limit_a $lim \
        note "current of the netlist's elements; Magic's extraction writes no well diode"]
    set bench "vvpwr VPWR 0 $vdd\nvvpb VPB 0 $vdd\nvvgnd VGND 0 0\nvvnb VNB 0 0"
    if {[catch {
        set w [axle::dc::run $cn $netlist $bench dc {i(vvpwr) i(vvpb)}]
        set i [expr {0.0 - ([axle::dc::value $w i(vvpwr)] + [axle::dc::value $w i(vvpb)])}]
    } err]} {
        lappend pairs error $err
        axle::report $report fail $pairs
        return fail
    }
    lappend pairs leak_a [format %.6g $i]
    set ok [expr {abs($i) < $lim}]
    set v [expr {$ok ? "pass" : "fail"}]
    axle::report $report $v $pairs
    return $v
}
