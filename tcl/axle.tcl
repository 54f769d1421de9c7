# axle.tcl -- package root: paths, the specification's values, errors,
# atomic writes and the call table. One file per concern is sourced below.
#
# Calls (the specification, section 1):
#   axle::cell   NAME -drive N ?-corners {..}?   build one cell and its views
#   axle::family ?-drives {1 2 4}? ?-corners ..?  every cell in every drive
#   axle::lint   CELL_DRIVE                       netlist critique (section 9)
#   axle::tile   BLOCK                            row file of a block (section 10)

package require json
package provide axle 0.1

namespace eval axle {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable specdict {}
    namespace export cell family lint tile
}

# --- paths ------------------------------------------------------------------
proc axle::root {} { variable root; return $root }
proc axle::builddir {args} {
    variable root
    if {[info exists ::env(AXLE_BUILD)] && $::env(AXLE_BUILD) ne ""} {
        set b [file normalize $::env(AXLE_BUILD)]
    } else {
        set b [file join $root build]
    }
    return [file join $b {*}$args]
}
proc axle::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        axle::fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}
# The kit: sky130A unless AXLE_PDK names another one (a wrong name fails).
proc axle::pdk {} {
    set p sky130A
    if {[info exists ::env(AXLE_PDK)] && $::env(AXLE_PDK) ne ""} { set p $::env(AXLE_PDK) }
    set dir [file join [axle::pdk_root] $p]
    if {![file isdirectory $dir]} {
        axle::fail "unknown kit '$p': no folder $dir"
    }
    return $p
}
proc axle::pdk_path {args} {
    return [file join [axle::pdk_root] [axle::pdk] {*}$args]
}

# --- errors -----------------------------------------------------------------
# Every user-facing error is one line and carries the errorcode AXLE.
proc axle::fail {msg} {
    return -code error -errorcode {AXLE} "axle: $msg"
}

# --- the specification ------------------------------------------------------
# axle::spec key ?key ...?   a value of docs/spec/spec.json (the project's copy)
proc axle::specfile {} {
    variable root
    if {[info exists ::env(AXLE_SPEC)] && $::env(AXLE_SPEC) ne ""} { return $::env(AXLE_SPEC) }
    return [file join $root docs spec spec.json]
}
proc axle::spec {args} {
    variable specdict
    if {$specdict eq ""} {
        set f [axle::specfile]
        if {![file readable $f]} { axle::fail "specification values missing: $f" }
        set fh [open $f r]
        set txt [read $fh]
        close $fh
        if {[catch {json::json2dict $txt} d]} {
            axle::fail "specification values unparsable: $f: $d"
        }
        set specdict $d
    }
    if {![dict exists $specdict {*}$args]} {
        axle::fail "specification has no value [join $args .] ([axle::specfile])"
    }
    return [dict get $specdict {*}$args]
}

# --- files ------------------------------------------------------------------
# Write to a temporary name beside the target, rename when complete.
proc axle::write_atomic {path content} {
    file mkdir [file dirname $path]
    set tmp "$path.tmp[pid]"
    set fh [open $tmp w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $content
    close $fh
    file rename -force $tmp $path
    return $path
}
# A gate's first step: its old report goes before it checks its tools and
# inputs, so that a run that stops early leaves no report to be judged.
proc axle::report_delete {path} {
    file delete -force $path
    if {[file exists $path]} { axle::fail "old report $path could not be deleted" }
}

proc axle::read_file {path} {
    if {![file readable $path]} { axle::fail "missing file $path" }
    set fh [open $path r]
    set t [read $fh]
    close $fh
    return $t
}
proc axle::say {msg} {
    puts stdout "axle: $msg"
    flush stdout
}

# --- units ------------------------------------------------------------------
# Magic internal units for sky130A with the kit's magicrc: 1 unit = 0.005 um.
proc axle::u {um} {
    set v [expr {$um / 0.005}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} { axle::fail "value $um um is off the 0.005 um grid" }
    return $r
}
proc axle::um {units} { return [expr {$units * 0.005}] }

foreach f {cells.tcl rules.tcl} {
    source [file join $axle::here $f]
}
# Parts that need Magic are sourced only inside Magic.
foreach f [lsort [glob -nocomplain -directory $axle::here *.tcl]] {
    set t [file tail $f]
    if {$t in {axle.tcl pkgIndex.tcl cells.tcl rules.tcl main.tcl}} continue
    source $f
}
