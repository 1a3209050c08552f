* a netlist whose subcircuit has another name
.subckt uvmon_other CLK D VGND VNB VPB VPWR ERR Q
Xinv D CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends uvmon_other
