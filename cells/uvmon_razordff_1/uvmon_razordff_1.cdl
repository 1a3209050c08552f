* uvmon_razordff_1: positive-edge flop with a shadow latch and an error latch (Razor)
.SUBCKT uvmon_razordff_1 CLK D VGND VNB VPB VPWR ERR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I ERR:O Q:O
* local clock
MN0 clkn CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN1 clkn CLK VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 clkn CLK VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP1 clkn CLK VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN2 clkp clkn VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN3 clkp clkn VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP2 clkp clkn VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP3 clkp clkn VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
* data input
MN4 dn D VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN5 dn D VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP4 dn D VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP5 dn D VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
* master latch, transparent while CLK is low
MN6 dn clkn m VNB nfet_01v8 m=1 w=0.42 l=0.15
MN7 dn clkn m VNB nfet_01v8 m=1 w=0.42 l=0.15
MP6 dn clkp m VPB pfet_01v8 m=1 w=0.42 l=0.15
MP7 dn clkp m VPB pfet_01v8 m=1 w=0.42 l=0.15
MN8 mb m VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN9 mb m VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP8 mb m VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP9 mb m VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN10 mkn mb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN11 m clkp mkn VNB nfet_01v8 m=1 w=0.42 l=0.15
MP10 mkp mb VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP11 m clkn mkp VPB pfet_01v8 m=1 w=0.42 l=0.15
* slave latch, transparent while CLK is high
MN12 mb clkp s VNB nfet_01v8 m=1 w=0.42 l=0.15
MN13 mb clkp s VNB nfet_01v8 m=1 w=0.42 l=0.15
MP12 mb clkn s VPB pfet_01v8 m=1 w=0.42 l=0.15
MP13 mb clkn s VPB pfet_01v8 m=1 w=0.42 l=0.15
MN14 sb s VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN15 sb s VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP14 sb s VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP15 sb s VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN16 skn sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN17 s clkn skn VNB nfet_01v8 m=1 w=0.42 l=0.15
MP16 skp sb VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP17 s clkp skp VPB pfet_01v8 m=1 w=0.42 l=0.15
MN18 sbb sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP18 sbb sb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
* Q driver
MN19 Q sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN20 Q sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN21 Q sb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP19 Q sb VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
MP20 Q sb VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
MP21 Q sb VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
MP22 Q sb VPWR VPB pfet_01v8 m=1 w=0.595 l=0.15
* shadow latch, transparent while CLK is high
MN22 dn clkp h VNB nfet_01v8 m=1 w=0.42 l=0.15
MP23 dn clkn h VPB pfet_01v8 m=1 w=0.42 l=0.15
MN23 hb h VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP24 hb h VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN24 hkn hb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN25 h clkn hkn VNB nfet_01v8 m=1 w=0.42 l=0.15
MP25 hkp hb VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP26 h clkp hkp VPB pfet_01v8 m=1 w=0.42 l=0.15
MN26 hbb hb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP27 hbb hb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
* comparison: x = !(sbb hb + sb hbb), high when the two latches disagree
MN27 x sbb xn0 VNB nfet_01v8 m=1 w=0.42 l=0.15
MN28 xn0 hb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN29 x sb xn1 VNB nfet_01v8 m=1 w=0.42 l=0.15
MN30 xn1 hbb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP28 xp sbb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP29 xp hb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MP30 x sb xp VPB pfet_01v8 m=1 w=0.675 l=0.15
MP31 x hbb xp VPB pfet_01v8 m=1 w=0.675 l=0.15
* error latch, transparent while CLK is low
MN31 x clkn e VNB nfet_01v8 m=1 w=0.42 l=0.15
MP32 x clkp e VPB pfet_01v8 m=1 w=0.42 l=0.15
MN32 eb e VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP33 eb e VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
MN33 ekn eb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN34 e clkp ekn VNB nfet_01v8 m=1 w=0.42 l=0.15
MP34 ekp eb VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP35 e clkn ekp VPB pfet_01v8 m=1 w=0.42 l=0.15
* ERR driver
MN35 ERR eb VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP36 ERR eb VPWR VPB pfet_01v8 m=1 w=0.675 l=0.15
.ENDS uvmon_razordff_1
