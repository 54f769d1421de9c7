* pair_nfet_inside_above -- test case of gate G3 (tests/test_20_lvs.py), compared with pair.spice:
* XA of the parallel nfet pair at W 0.645 um (reference 0.64 um): the last 0.005 um grid value within the 1 % W tolerance
.subckt pair CLK M P VGND VNB VPB VPWR
XA M CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
XB M CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XC P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends pair
