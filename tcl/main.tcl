# main.tcl -- entry for `bin/axle CALL ARGS...` inside magic -dnull.
# Magic exits 0 after a Tcl error in its script, so the call is caught here
# and the exit status set explicitly.
set here [file dirname [file normalize [info script]]]
lappend auto_path $here
set status 0
if {[catch {
    package require axle
    # Magic locks each .mag it reads; gate runs that read one assembly side
    # by side (make -j) then fail to load it in all but the first. Nothing
    # here edits a file that another run reads, so locking is off.
    if {[info commands locking] ne ""} { locking disable }
    set argv_ [lrange $::argv [expr {[lsearch -exact $::argv --] + 1}] end]
    if {[llength $argv_] == 0} { axle::fail "usage: axle CALL ARGS..." }
    set call [lindex $argv_ 0]
    # the user calls of the specification, section 1, and the gate calls
    # that the Makefile runs (one gate, one subject per call)
    set calls {cell family lint tile
               array_between_taps array_abut drc_magic drc_klayout lvs lvs_array
               xor_hd pins func dc_tap dc_fill balance g6 g7 liberty_compare g9
               merge_liberty write_verilog yosys extract_kit}
    if {$call ni $calls} {
        axle::fail "unknown call '$call'"
    }
    axle::$call {*}[lrange $argv_ 1 end]
} err opts]} {
    if {[dict get $opts -errorcode] eq "AXLE"} {
        puts stderr $err
    } else {
        puts stderr "axle: internal error: [lindex [split $err \n] 0]"
        puts stderr $::errorInfo
    }
    set status 1
}
flush stdout
flush stderr
if {[info commands quit] ne ""} {
    # magic: leave without asking about unsaved cells
    exit $status
}
exit $status
