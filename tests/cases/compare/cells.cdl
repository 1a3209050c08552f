* fingers written as m, continued lines, and a cell with no gate on A
.SUBCKT four_fingers A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=4 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIN1 Y A VGND VNB nfet_01v8 m=4 w=0.65
+ l=0.15 mult=1
MMTIE VGND Y VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS four_fingers
.SUBCKT no_gate_on_a A VGND VNB VPB VPWR Y
MMIN1 Y B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS no_gate_on_a
.SUBCKT no_width A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 l=0.15
.ENDS no_width
