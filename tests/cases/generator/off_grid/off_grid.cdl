* nfet width off the 0.005 um grid
.SUBCKT off_grid A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.4225 l=0.15
MP0 Y A VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
.ENDS off_grid
