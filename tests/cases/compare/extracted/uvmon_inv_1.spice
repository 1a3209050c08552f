* uvmon_inv_1, cut down from an extraction by Magic
.subckt uvmon_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.15767 pd=1.72 as=0.0833 ps=0.875 w=0.595 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0833 pd=0.875 as=0.15767 ps=1.72 w=0.595 l=0.15
Cw0 A VGND 4e-17
Cw1 A Y 7e-17
Cw2 VGND Y 4e-17
Cw3 VPWR Y 5e-17
.ends uvmon_inv_1
