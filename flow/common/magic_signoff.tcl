# magic_signoff.tcl -- Magic on the merged block GDS: gate G1 (DRC, style
# drc(full), through axle::drc_magic of tcl/drc.tcl) and the extraction for
# LVS (hierarchical ext2spice, lvs style). Run as
#   magic -dnull -noconsole -rcfile <kit magicrc> flow/common/magic_signoff.tcl
# Environment: AXLE_BLOCK, AXLE_OUT (build/blocks/<block>).
# Writes <block>.drc_magic.rpt (of a flattened copy), magic/<block>.lvs.spice,
# magic/extract.log, and magic/pex/<block>.pex.spice: the extraction for
# simulation (the specification, section 10.2: the block works after
# extraction), made as axle::extract_cell (tcl/extract.tcl) makes a cell's:
# the flattened copy, style ngspice(), every parasitic capacitance to
# substrate and between nets (cthresh 0, no resistance), one flat subcircuit
# named <block>, its ports the block's pins (VPB and VNB are the same nets
# as VPWR and VGND through the wells and taps, so Magic names them so).
# Magic exits 0 after a Tcl error, so every step is caught and the exit
# status set here: 1 when the script could not run to its end (a DRC fail
# is in the report and is not an exit status).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] tcl]
set status 0
if {[catch {
    package require axle
    foreach k {AXLE_BLOCK AXLE_OUT} {
        if {![info exists ::env($k)] || $::env($k) eq ""} { error "magic_signoff: $k is not set" }
    }
    set block $::env(AXLE_BLOCK)
    set out [file normalize $::env(AXLE_OUT)]
    set gds [file join $out $block.gds]
    if {![file readable $gds]} { error "magic_signoff: missing $gds" }
    set work [file join $out magic]
    file delete -force $work
    file mkdir $work
    cd $work
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $block] < 0} {
        error "magic_signoff: $gds holds no cell $block"
    }
    load $block
    # G1 on a flattened copy: Magic keeps a subcell's errors in the subcell,
    # and a logic cell alone shows the tap rules that the block's taps meet.
    # The copy is written to magic/<block>_flat.mag and checked from there.
    # The report is written either way; a fail is not a script error.
    select top cell
    flatten ${block}_flat
    cellname filepath ${block}_flat $work
    writeall force ${block}_flat
    cellname delete ${block}_flat
    set flat [file join $work ${block}_flat.mag]
    if {![file readable $flat]} { error "magic_signoff: could not write $flat" }
    if {[catch {axle::drc_magic $block $flat [file join $out $block.drc_magic.rpt]} e]} {
        puts "magic_signoff: $e"
    }
    load $block
    select top cell
    extract path $work
    extract all
    ext2spice lvs
    ext2spice hierarchy on
    ext2spice -p $work -o [file join $work $block.lvs.spice] $block
    if {![file readable [file join $work $block.lvs.spice]]} {
        error "magic_signoff: ext2spice wrote no [file join $work $block.lvs.spice]"
    }
    # the extraction for simulation, of the flattened copy written above,
    # in its own folder (its .ext files apart from the LVS extraction's)
    set pexd [file join $work pex]
    file mkdir $pexd
    load $flat
    select top cell
    cd $pexd
    extract path $pexd
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice subcircuit on
    ext2spice subcircuit top on
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice global off
    ext2spice merge none
    ext2spice short voltage
    set tmp [file join $pexd ${block}_flat.spice]
    ext2spice -p $pexd -o $tmp ${block}_flat
    cd $work
    if {![file readable $tmp]} { error "magic_signoff: ext2spice wrote no $tmp" }
    set txt [axle::extract_rename [axle::read_file $tmp] ${block}_flat $block]
    if {[axle::spice_ports $txt $block] eq ""} {
        error "magic_signoff: no '.subckt $block' line with ports in $tmp"
    }
    set ndev [axle::extract_check_models $block pex $txt]
    if {$ndev == 0} { error "magic_signoff: no device in the extraction $tmp" }
    axle::write_atomic [file join $pexd $block.pex.spice] $txt
    puts "magic_signoff: [file join $pexd $block.pex.spice]: $ndev devices"
} err]} {
    puts stderr "magic_signoff: error: [lindex [split $err \n] 0]"
    set status 1
}
flush stdout
flush stderr
exit $status
