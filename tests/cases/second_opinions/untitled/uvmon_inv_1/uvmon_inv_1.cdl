.SUBCKT uvmon_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 Y A VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
MP1 Y A VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
.ENDS uvmon_inv_1
