* a flop netlist that lacks ERR and Q
.subckt uvmon_razordff_1 CLK D VGND VNB VPB VPWR
Xinv D CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends uvmon_razordff_1
