* the same subcircuit defined twice
.SUBCKT twice A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 Y A VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
.ENDS twice
.SUBCKT twice A VGND VNB VPB VPWR Y
MP1 Y A VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
.ENDS twice
