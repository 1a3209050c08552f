* weak_pfet, an inverter netlist in the form that signoff extract writes, with no layout behind it
* The pfet is 0.42 um wide, the narrowest with a model, and 0.21 um long, so its
* W/L of 2.0 is about a quarter of the unit's 1.19/0.15 (7.9). To first order it gives a
* quarter of the unit's pull-up against the unit's nfet, so the output rises markedly
* slower than it falls.
.subckt weak_pfet A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.21
.ends weak_pfet
