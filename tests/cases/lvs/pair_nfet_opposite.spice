* pair_nfet_opposite -- test case of gate G3 (tests/test_20_lvs.py), compared with pair.spice:
* XA at W 0.65 um and XB at 0.63 um (reference 0.64 um each): the summed W equals the reference's
.subckt pair CLK M P VGND VNB VPB VPWR
XA M CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XB M CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XC P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends pair
