* EN gates a six-stage NAND2 delay line; the taps of an inverter chain on its left run past it to a NAND4
.SUBCKT spine A EN VGND VNB VPB VPWR Y
*.PININFO A:I EN:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 X1 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 X1 A VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN1 X1 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP1 X1 A VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN2 X2 X1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP2 X2 X1 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN3 X2 X1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP3 X2 X1 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN4 X3 X2 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP4 X3 X2 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN5 X3 X2 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP5 X3 X2 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNE1 M1 EN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MNI1 D1 X3 M1 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPE1 D1 EN VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MPI1 D1 X3 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNE2 M2 EN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MNI2 D2 D1 M2 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPE2 D2 EN VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MPI2 D2 D1 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNE3 M3 EN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MNI3 D3 D2 M3 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPE3 D3 EN VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MPI3 D3 D2 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNE4 M4 EN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MNI4 D4 D3 M4 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPE4 D4 EN VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MPI4 D4 D3 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNE5 M5 EN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MNI5 D5 D4 M5 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPE5 D5 EN VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MPI5 D5 D4 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNE6 M6 EN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MNI6 D6 D5 M6 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPE6 D6 EN VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MPI6 D6 D5 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNA0 K1 X1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MPA0 Y X1 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNA1 K2 X2 K1 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPA1 Y X2 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNA2 K3 X3 K2 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPA2 Y X3 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MNA3 Y D6 K3 VNB nfet_01v8 m=1 w=0.42 l=0.15
MPA3 Y D6 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
.ENDS spine
