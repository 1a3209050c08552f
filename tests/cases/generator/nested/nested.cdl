* second subcircuit opened before the first is closed
.SUBCKT nested A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 Y A VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
.SUBCKT nested_spare A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 Y A VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
.ENDS nested_spare
