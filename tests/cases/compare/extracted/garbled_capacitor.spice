* a wiring capacitor without a readable value
.subckt garbled_capacitor A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.19 l=0.15
Cw0 A Y 7e-17
Cw1 VGND Y small
.ends garbled_capacitor
