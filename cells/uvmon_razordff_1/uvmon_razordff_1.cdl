* uvmon_razordff_1: positive-edge flop with a shadow latch and an error latch (Razor)
.SUBCKT uvmon_razordff_1 CLK D VGND VNB VPB VPWR ERR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I ERR:O Q:O
* local clock
MN0 clkn CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 clkn CLK VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN1 clkp clkn VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP1 clkp clkn VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
* data input
MN2 dn D VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP2 dn D VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
* master latch, transparent while CLK is low
MN3 dn clkn m VNB nfet_01v8 m=1 w=0.42 l=0.15
MP3 dn clkp m VPB pfet_01v8 m=1 w=0.42 l=0.15
MN4 mb m VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP4 mb m VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN5 mkn mb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN6 m clkp mkn VNB nfet_01v8 m=1 w=0.42 l=0.15
MP5 mkp mb VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP6 m clkn mkp VPB pfet_01v8 m=1 w=0.42 l=0.15
* slave latch, transparent while CLK is high
MN7 mb clkp s VNB nfet_01v8 m=1 w=0.42 l=0.15
MP7 mb clkn s VPB pfet_01v8 m=1 w=0.42 l=0.15
MN8 sb s VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP8 sb s VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN9 skn sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN10 s clkn skn VNB nfet_01v8 m=1 w=0.42 l=0.15
MP9 skp sb VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP10 s clkp skp VPB pfet_01v8 m=1 w=0.42 l=0.15
MN11 sbb sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP11 sbb sb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
* Q driver
MN12 Q sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN13 Q sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP12 Q sb VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
MP13 Q sb VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
MP14 Q sb VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
MP15 Q sb VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
* shadow latch, transparent while CLK is high
MN14 dn clkp h VNB nfet_01v8 m=1 w=0.42 l=0.15
MP16 dn clkn h VPB pfet_01v8 m=1 w=0.42 l=0.15
MN15 hb h VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP17 hb h VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN16 hkn hb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN17 h clkn hkn VNB nfet_01v8 m=1 w=0.42 l=0.15
MP18 hkp hb VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP19 h clkp hkp VPB pfet_01v8 m=1 w=0.42 l=0.15
MN18 hbb hb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP20 hbb hb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
* comparison: x = !(sbb hb + sb hbb), high when the two latches disagree
MN19 x sbb xn0 VNB nfet_01v8 m=1 w=0.42 l=0.15
MN20 xn0 hb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN21 x sb xn1 VNB nfet_01v8 m=1 w=0.42 l=0.15
MN22 xn1 hbb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP21 xp sbb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP22 xp hb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP23 x sb xp VPB pfet_01v8 m=1 w=0.675 l=0.15
MP24 x hbb xp VPB pfet_01v8 m=1 w=0.675 l=0.15
* error latch, transparent while CLK is low
MN23 x clkn e VNB nfet_01v8 m=1 w=0.42 l=0.15
MP25 x clkp e VPB pfet_01v8 m=1 w=0.42 l=0.15
MN24 eb e VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP26 eb e VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN25 ekn eb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN26 e clkp ekn VNB nfet_01v8 m=1 w=0.42 l=0.15
MP27 ekp eb VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP28 e clkn ekp VPB pfet_01v8 m=1 w=0.42 l=0.15
* ERR driver
MN27 ERR eb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP29 ERR eb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
.ENDS uvmon_razordff_1
