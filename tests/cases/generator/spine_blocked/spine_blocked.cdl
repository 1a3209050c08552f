* layout case: neighbouring EN and ENB pads shut L's first inverters in; L can leave them only along the ENB track
.SUBCKT spine_blocked EN ENB L VGND VNB VPB VPWR Y
*.PININFO EN:I ENB:I L:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 P EN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 P EN VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN1 P ENB VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP1 P ENB VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN2 R L VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP2 R L VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN3 R L VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP3 R L VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN4 R EN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP4 R EN VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN5 Y ENB VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP5 Y ENB VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN6 Y L VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP6 Y L VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
.ENDS spine_blocked
