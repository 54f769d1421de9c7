# netgen_setup.tcl -- the project's netgen setup for gate G3 (the
# specification, section 11): the kit's sky130A setup, unchanged, followed by
# one change: parallel devices of the classes named below are not merged, so
# that netgen compares the W and L of each device with its own counterpart
# under the kit's tolerance ({w 0.01} {l 0.01} for the 1.8 V fets), instead of
# the summed W of a parallel group (one of two parallel devices could then be
# off by about twice the tolerance). No tolerance is changed.
#
# netgen reads a setup file one command at a time inside `namespace eval
# netgen`; axle::lvs (tcl/lvs.tcl) passes netgen a run-time setup that sets
#   ::axle_netgen(kit)      the kit's setup file
#                           ($PDK_ROOT/<kit>/libs.tech/netgen/<kit>_setup.tcl)
#   ::axle_netgen(devices)  the device classes whose parallel merging is
#                           turned off (the specification's template devices,
#                           read from docs/spec/spec.json)
# and then sources this file. A missing input, or an error in the kit's
# setup, stops this file before its last line: netgen prints "Error ...
# (ignoring)" and "There were errors reading the setup file", and G3 fails
# (it requires the line "axle netgen setup: done").
#
# Lines printed on netgen's standard output (G3 reads them):
#   axle netgen setup: kit setup PATH read
#   axle netgen setup: parallel merging disabled: CLASS circuitN   (per class and side)
#   axle netgen setup: done

foreach axle_k {kit devices} {
    if {![info exists ::axle_netgen($axle_k)]} {
        error "axle netgen setup: ::axle_netgen($axle_k) is not set"
    }
}
if {![file readable $::axle_netgen(kit)]} {
    error "axle netgen setup: missing kit setup $::axle_netgen(kit)"
}
source $::axle_netgen(kit)
puts stdout "axle netgen setup: kit setup $::axle_netgen(kit) read"

foreach axle_c {1 2} {
    set axle_cells [cells list -all -circuit$axle_c]
    foreach axle_dev $::axle_netgen(devices) {
        if {[lsearch -exact $axle_cells $axle_dev] < 0} continue
        property "-circuit$axle_c $axle_dev" parallel disable
        puts stdout "axle netgen setup: parallel merging disabled: $axle_dev circuit$axle_c"
    }
}
puts stdout "axle netgen setup: done"
