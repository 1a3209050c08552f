* transmission gate with its own clock inverter: the pass pair is a split column
.SUBCKT tgate A CK VGND VNB VPB VPWR Y
*.PININFO A:I CK:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 CKB CK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 CKB CK VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN1 Y CK A VNB nfet_01v8 m=1 w=0.42 l=0.15
MP1 Y CKB A VPB pfet_01v8 m=1 w=0.42 l=0.15
.ENDS tgate
