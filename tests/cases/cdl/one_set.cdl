* Three devices of one cell, every one with the same stress values.

.SUBCKT sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
MN0 Q S1 VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MP0 Q S1 VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
+ topography=normal area=0.063 perim=1.14 corner=$odd
MN1 S1 D VGND VNB nfet_01v8 M=1 W=0.42 L=0.15 SA=0.2650 SB = 0.265 sd=0.28
.ENDS

.SUBCKT other A Y
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 sa=9 sb=9 sd=9
.ENDS
