* stuck, a two-input cell whose function never lets B switch the output
.subckt stuck A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends stuck
