* two inverters whose pfets of different widths share the VPWR contact
.SUBCKT width_step A B VGND VNB VPB VPWR Y Z
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN1 Z B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 Y A VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP1 Z B VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
.ENDS width_step
