* pair -- reference of a test cell for gate G3 (tests/test_20_lvs.py): two
* nfets in parallel, as the clocked foot of dpl_nand2_1 (XNFT and XNFF,
* M CLK VGND VNB, W 0.64 um), and two pfets in parallel (W 0.42 um). The
* kit's netgen setup merges parallel devices and compares their summed W;
* G3's setup compares each device alone.
.subckt pair CLK M P VGND VNB VPB VPWR
XA M CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XB M CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XC P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD P CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends pair
