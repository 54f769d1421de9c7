# dpl_nand2 layout recipe (drive 1). Inside Magic, called by
# axle::draw_cell with an empty edit cell. Coordinates in um, cell
# coordinates; every device comes from the kit's device generator
# (axle::d::device).
#
# Floor plan (double height, 12 sites):
#   lower half (VGND y=0 .. VPWR y=2.72): the differential pull-down network
#     as one diffusion chain with its gate pads up; the input pins are the
#     gate pads themselves (pad centre on the li1 track y = 1.19):
#       NT -NA1(A_T)- NX -NB1(B_T)- M -NFT(CLK)- VGND -NFF(CLK)- M
#          -NB0(B_F)- NF -NA0(A_F)- NX
#     M on met1 track A (y 0.495), NX on track B (y 0.82); NT leaves on met1
#     at the left end, NF on li through the wide gap before NA0; NT runs on
#     the met1 row y 1.87 and CLK on the row y 2.21 to their crossings, NF
#     rises on met2 from its escape; the met1 tracks y 1.19 and 1.53 over
#     the pins stay free for the router.
#   upper half (VPWR y=2.72 .. VGND y=5.44): pfets by the middle rail, nfets
#     by the top rail, pads facing each other:
#       pfets  PO1 | P1 P3 (QT shared) | P4 P2 (QF shared) | PO0
#       nfets  NO1 |   N3 - N5 - N4 (NT, NF shared)       | NO0
#     QT and QF on met1 columns; the cross-coupling on met1 rows (QT to the
#     P4/N4 gate at y 3.64, QF to the P3/N3 gate at y 4.20); NT, NF and CLK
#     cross the middle rail on met2.

namespace eval axle::dpl_nand2 {}

proc axle::dpl_nand2::layout {drive} {
    namespace import -force ::axle::d::*
    set width [axle::cell_width dpl_nand2 $drive]
    frame $width
    set mw 0.14      ;# met1 wire width between contacts

    # ---- lower half: the pull-down chain ---------------------------------
    set wn 0.64
    set ynt 0.915                ;# nfet diffusion top: pad centre at y 1.19
    set yd1 [expr {$ynt - $wn}]
    set sy1 [expr {$yd1 - 0.02}]; set sy2 [expr {$ynt + 0.02}]
    set g0 0.69
    set g1 [expr {$g0 + 0.54}]   ;# B_T
    set g2 [expr {$g1 + 0.54}]   ;# CLK
    set g3 [expr {$g2 + 0.54}]   ;# CLK
    set g4 [expr {$g3 + 0.62}]   ;# B_F
    set g5 [expr {$g4 + 0.90}]   ;# A_F (wide gap: NF leaves upwards)
    device NA1 n $wn top $g0 $ynt
    device NB1 n $wn top $g1 $ynt
    device NFT n $wn top $g2 $ynt
    device NFF n $wn top $g3 $ynt
    device NB0 n $wn top $g4 $ynt
    device NA0 n $wn top $g5 $ynt
    rect ndiff [expr {$g4+0.365}] $yd1 [expr {$g5-0.365}] $ynt
    # NFF-NB0 share M at a 0.62 um pitch: one contact region, one li stripe
    rect ndiffc [expr {$g3+0.22}] [expr {$yd1+0.06}] [expr {$g4-0.22}] [expr {$ynt-0.06}]
    rect locali [expr {$g3+0.22}] $sy1 [expr {$g4-0.22}] $sy2
    rect locali [expr {$g4+0.22}] $sy1 [expr {$g5-0.22}] $sy2
    set xNT [expr {$g0-0.22}]
    set xNXa [expr {$g0+0.27}]
    set xMa [expr {$g1+0.27}]
    set xVG [expr {$g2+0.27}]
    set xMb [expr {($g3+$g4)/2.0}]
    set xNF [expr {($g4+$g5)/2.0}]
    set xNXb [expr {$g5+0.22}]
    # VGND: the foot's shared source down to the rail
    rect locali [expr {$xVG-0.085}] -0.085 [expr {$xVG+0.085}] $sy2
    mcon $xVG 0.0 h
    # track A: M;  track B: NX
    set yA 0.495; set yB 0.82
    mcon $xMa $yA h; mcon $xMb $yA h
    hwire metal1 $xMa $xMb $yA $mw
    mcon $xNXa $yB h; mcon $xNXb $yB h
    hwire metal1 $xNXa $xNXb $yB $mw
    # CLK: the two foot pads joined; the pin sits on the join
    set padli [dev NFT padli]
    rect locali [expr {$g2+0.165}] [lindex $padli 1] [expr {$g3-0.165}] [lindex $padli 3]
    # rows of the free zone
    set yNT 1.87; set yNF 1.87; set yCK 2.21
    # NT: mcon on track A at the chain's left end, met1 to x 0.17, up to its row
    set xNTv 0.17
    mcon $xNT $yA h
    # (the joint starts 0.07 um in from the edge: a mirrored neighbour's
    # joint then lies at the met1 spacing, m1.2)
    rect metal1 [expr {$xNTv-0.07}] [expr {$yA-0.115}] $xNT [expr {$yA+0.115}]
    vwire metal1 $xNTv $yA $yNT $mw
    # NF: li up through the wide gap, met1 to its crossing
    rect locali [expr {$xNF-0.085}] $sy2 [expr {$xNF+0.085}] [expr {$yNF+0.085}]
    mcon $xNF $yNF h
    # CLK: li up from the pad join to the clock row
    set xCKp 2.07
    rect locali [expr {$xCKp-0.085}] [lindex $padli 3] [expr {$xCKp+0.085}] [expr {$yCK+0.085}]
    mcon $xCKp $yCK h

    # ---- upper half ---------------------------------------------------------
    set wp 0.42
    set xA 0.54
    set xP1 [expr {$xA+1.00}]
    set xB [expr {$xP1+0.54}]
    set xN5 [expr {$xB+0.58}]
    set xC [expr {$xN5+0.58}]
    set xP2 [expr {$xC+0.54}]
    set xD [expr {$xP2+1.00}]
    set ypu 2.90            ;# pfet diffusion bottom (chain)
    set ynu 4.475           ;# nfet diffusion bottom (0.34 um above the n-well)
    set ypo [expr {$ynu - 0.595}]   ;# PO top: its pad meets the NO pad
    device PO1 p 1.00 top $xA  $ypo
    device P1  p $wp  top $xP1 [expr {$ypu+$wp}]
    device P3  p $wp  top $xB  [expr {$ypu+$wp}]
    device P4  p $wp  top $xC  [expr {$ypu+$wp}]
    device P2  p $wp  top $xP2 [expr {$ypu+$wp}]
    device PO0 p 1.00 top $xD  $ypo
    device NO1 n 0.65 bot $xA  $ynu
    device N3  n $wn  bot $xB  $ynu
    device N5  n $wn  bot $xN5 $ynu
    device N4  n $wn  bot $xC  $ynu
    device NO0 n 0.65 bot $xD  $ynu
    # poly bridges: P3-N3 (QF) and P4-N4 (QT); the inverter pads overlap
    foreach x [list $xB $xC] {
        rect poly [expr {$x-0.165}] [lindex [dev P3 padpoly] 3] [expr {$x+0.165}] [lindex [dev N3 padpoly] 1]
    }
    # VPWR sources down to the middle rail
    foreach {x y2} [list [expr {$xA+0.22}] 3.92 [expr {$xP1-0.22}] 3.34 \
                         [expr {$xB+0.22}] 3.34 [expr {$xC-0.22}] 3.34 \
                         [expr {$xP2+0.22}] 3.34 [expr {$xD-0.22}] 3.92] {
        rect locali [expr {$x-0.085}] 2.635 [expr {$x+0.085}] $y2
        mcon $x 2.72 h
    }
    # VGND sources up to the top rail
    foreach x [list [expr {$xA+0.22}] [expr {$xD-0.22}]] {
        rect locali [expr {$x-0.085}] 4.455 [expr {$x+0.085}] 5.525
        mcon $x 5.44 h
    }
    # N5 gate to VPWR: li from its pad down to the source of P3
    set n5pad [dev N5 padli]
    rect locali [expr {$xN5-0.085}] 3.17 [expr {$xN5+0.085}] [lindex $n5pad 1]
    rect locali [expr {$xB+0.22}] 3.17 [expr {$xN5+0.085}] 3.34
    # drain columns on met1: X_T, QT, QF, X_F. The output columns take
    # their lower contact on the pin's own track-grid point (y 3.57), where
    # a router's contact coincides with it; the pfet drain reaches it on li.
    set yr1 3.23; set yr4 4.93; set ypin 3.57
    set xXT [expr {$xA-0.22}]; set xQT [expr {$xB-0.22}]
    set xQF [expr {$xC+0.22}]; set xXF [expr {$xD+0.22}]
    foreach x [list $xQT $xQF] {
        mcon $x $yr1 h
        mcon $x $yr4 h
        vwire metal1 $x $yr1 $yr4 0.23
    }
    foreach {x xp} [list $xXT 0.23 $xXF [expr {$width-0.23}]] {
        mcon $xp $ypin h
        mcon $x $yr4 h
        vwire metal1 $x $ypin $yr4 0.23
        hwire metal1 $x $xp $ypin 0.23
    }
    set yR2 3.64; set yR3 4.20
    # QT to the inverter A gate
    rect locali [expr {$xA+0.165}] 4.115 [expr {$xA+0.635}] 4.285
    mcon [expr {$xA+0.55}] $yR3 h
    hwire metal1 [expr {$xA+0.55}] $xQT $yR3 $mw
    # QF to the inverter D gate
    rect locali [expr {$xD-0.635}] 4.115 [expr {$xD-0.165}] 4.285
    mcon [expr {$xD-0.55}] $yR3 h
    # QT to the P4/N4 gate (row y 3.64)
    rect locali [expr {$xC-0.24}] 3.555 [expr {$xC-0.10}] 3.725
    mcon [expr {$xC-0.155}] $yR2 v
    hwire metal1 $xQT [expr {$xC-0.155}] $yR2 $mw
    # QF to the P3/N3 gate (row y 4.20), on to the inverter D landing
    rect locali [expr {$xB+0.10}] 4.115 [expr {$xB+0.24}] 4.285
    mcon [expr {$xB+0.155}] $yR3 v
    hwire metal1 [expr {$xB+0.155}] [expr {$xD-0.55}] $yR3 $mw
    # CLK landings on the P1 and P2 pads
    set xCK1 [expr {$xP1-0.07}]; set xCK2 [expr {$xP2+0.07}]
    foreach x [list $xCK1 $xCK2] {
        mcon $x $yR2 v
        via1 $x $yR2
    }
    # NT, NF stacks on the shared nodes of the N3-N5-N4 chain
    set xNTu [expr {($xB+$xN5)/2.0}]; set xNFu [expr {($xN5+$xC)/2.0}]
    set ys 4.85
    foreach x [list $xNTu $xNFu] {
        mcon $x $ys v
        via1 $x $ys
    }

    # ---- crossings on met2 and the rows of the free zone ------------------
    set m2w 0.14
    # CLK: row y 2.21 from the P1 landing column to the P2 landing column
    via1 $xCK1 $yCK r
    via1 $xCK2 $yCK r
    hwire metal1 $xCK1 $xCK2 $yCK $mw
    vwire metal2 $xCK1 $yCK $yR2 $m2w
    vwire metal2 $xCK2 $yCK $yR2 $m2w
    # NT: row y 1.87 to x 2.53, met2 straight up, a jog onto the upper
    # stack at its via
    set xNTl 2.53
    hwire metal1 $xNTv $xNTl $yNT $mw
    via1 $xNTl $yNT r
    vwire metal2 $xNTl $yNT $ys $m2w
    hwire metal2 $xNTu $xNTl $ys $m2w
    # NF: a via1 on the escape's mcon, met2 up, a jog onto the upper stack
    via1 $xNF $yNF r
    vwire metal2 $xNF $yNF $ys $m2w
    hwire metal2 $xNFu $xNF $ys $m2w

    # ---- implants to the cell edges ----------------------------------------
    # Magic grows nsdm/psdm nsd.5a (psd.5a) around each diffusion, which stops
    # them short of the side edges and of the rows' outer edges; run each
    # implant band out to the edges so that the bands of abutting cells (side
    # by side, mirrored, or in the rows above and below) meet and merge in
    # any GDS merge, not only in Magic's (nsd.2/psd.2 spacing, 0.38 um)
    set imp [axle::rule nsd.5a]
    maskhint nsdm 0 0 $width [expr {$ynt + $imp}]
    maskhint nsdm 0 [expr {$ynu - $imp}] $width [axle::spec template cell_height_um]
    set impp [axle::rule psd.5a]
    set ymid [lindex [axle::spec template rails VPWR_y_um] 0]
    maskhint psdm 0 [expr {min(min($ypu, $ypo - 1.00) - $impp, $ymid - [axle::rule psd.1] / 2.0)}] $width [expr {$ypo + $impp}]

    # ---- p-well body, labels, pins ------------------------------------------
    rect pwell 0 0 $width 1.0
    rect pwell 0 4.44 $width 5.44
    label_port VNB pwell 0.10 0.60 inout ground
    foreach {net x} [list A_T $g0 B_T 1.15 CLK 2.07 B_F 2.99 A_F 3.91] {
        label_port $net locali $x 1.19 input signal
    }
    # output pins on the inverter drains (li1 widened over the grid point)
    rect locali 0.145 3.485 [expr {$xXT+0.085}] 3.655
    label_port X_T locali 0.23 3.57 output signal
    rect locali [expr {$xXF-0.085}] 3.485 5.375 3.655
    label_port X_F locali 5.29 3.57 output signal
    # internal node names (the generator netlist's names, for lint and LVS)
    label_node QT metal1 $xQT 3.90
    label_node QF metal1 $xQF 3.90
    label_node NT metal1 $xNTv 1.0
    label_node NF locali $xNF 1.20
    label_node NX metal1 2.5 $yB
    label_node M  metal1 2.0 $yA
    return
}
