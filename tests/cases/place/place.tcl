# place.tcl -- OpenROAD: floorplan, taps, global and detailed placement of
# a netlist of the library's cells on axle_dh rows, for tests/test_62_place.py
# (the specification, section 4: OpenROAD's own placement legalizes the
# cells on axle_dh rows in either orientation).
#
# Environment (set by the test):
#   AXLE_TLEF      the kit's tech LEF (sites unithd, layers)
#   AXLE_LEFS      the site LEF and the cell LEFs (space-separated)
#   AXLE_VERILOG   the netlist; AXLE_TOP its module
#   AXLE_UTIL      core utilization (percent) of initialize_floorplan
#   AXLE_TAP_CELL  the tap cell; AXLE_TAP_PITCH tapcell's -distance (um)
#   AXLE_SITE      the double-height site (axle_dh)
#   AXLE_OUT       folder for the placed DEF (<top>.def)
# The rows are made as flow/common/route.tcl makes them: site unithd with
# -additional_sites axle_dh, which adds axle_dh rows alternating R0 and MX.
# Prints `PLACE_STEP <step>` before each step and `PLACE_DONE` at the end;
# a Tcl error (a DPL error among them) prints `PLACE_ERROR <message>` and
# exits 1.
proc env_ {k} {
    if {![info exists ::env($k)] || $::env($k) eq ""} { error "place: $k is not set" }
    return $::env($k)
}
proc step {s} { puts "PLACE_STEP $s"; flush stdout }
if {[catch {
    step read
    read_lef [env_ AXLE_TLEF]
    foreach l [env_ AXLE_LEFS] { read_lef $l }
    read_verilog [env_ AXLE_VERILOG]
    link_design [env_ AXLE_TOP]
    step floorplan
    initialize_floorplan -utilization [env_ AXLE_UTIL] -aspect_ratio 1 -core_space 0 \
        -site unithd -additional_sites [env_ AXLE_SITE]
    step tapcell
    tapcell -distance [env_ AXLE_TAP_PITCH] -tapcell_master [env_ AXLE_TAP_CELL]
    step pins
    make_tracks
    place_pins -hor_layers met3 -ver_layers met2
    step global_placement
    global_placement
    step detailed_placement
    detailed_placement
    step check_placement
    check_placement -verbose
    step write
    set out [file join [env_ AXLE_OUT] [env_ AXLE_TOP].def]
    write_def $out.tmp
    file rename -force $out.tmp $out
} err]} {
    puts "PLACE_ERROR [lindex [split $err \n] 0]"
    flush stdout
    exit 1
}
puts "PLACE_DONE"
exit 0
