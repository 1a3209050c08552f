* a flop netlist with no devices
.subckt uvmon_razordff_1 CLK D VGND VNB VPB VPWR ERR Q
.ends uvmon_razordff_1
