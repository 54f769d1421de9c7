# rules.tcl -- every design-rule number the generator draws with, named by
# the kit's rule (sky130 periphery rules, um). Draw procedures read
# axle::rule NAME; template values come from the specification at run time
# (axle::spec template ...), never from here.
namespace eval axle {
    variable rules [dict create \
        difftap.1   0.15  \
        difftap.3   0.27  \
        difftap.8   0.18  \
        difftap.9   0.34  \
        difftap.10  0.13  \
        nwell.1     0.84  \
        nwell.2a    1.27  \
        poly.1a     0.15  \
        poly.2      0.21  \
        poly.4      0.075 \
        poly.7      0.13  \
        poly.8      0.25  \
        licon.1     0.17  \
        licon.2     0.17  \
        licon.5a    0.04  \
        licon.5c    0.06  \
        licon.7     0.12  \
        licon.8     0.05  \
        licon.8a    0.08  \
        licon.11    0.055 \
        licon.14    0.19  \
        li.1        0.17  \
        li.3        0.17  \
        li.5        0.08  \
        li.6        0.0561 \
        ct.1        0.17  \
        ct.2        0.19  \
        m1.1        0.14  \
        m1.2        0.14  \
        m1.4        0.03  \
        m1.5        0.06  \
        m1.6        0.083 \
        via.1a      0.15  \
        via.2       0.17  \
        via.4a      0.055 \
        via.5a      0.085 \
        m2.1        0.14  \
        m2.2        0.14  \
        m2.4        0.055 \
        m2.5        0.085 \
        nsd.1       0.38  \
        nsd.2       0.38  \
        nsd.5a      0.125 \
        psd.1       0.38  \
        psd.5a      0.125 \
    ]
}
proc axle::rule {name} {
    variable rules
    if {![dict exists $rules $name]} { axle::fail "no rule '$name' in tcl/rules.tcl" }
    return [dict get $rules $name]
}
