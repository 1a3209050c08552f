* an inverter without its wells
.subckt three_ports A VGND Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends three_ports
