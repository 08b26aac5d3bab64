* Two inverters sharing one output, the second finger drawn the other way round, and a
* longer device on the same nets, which must stay apart.

.subckt parallel A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 as=0.2 pd=1.1 ps=2.1 w=0.42 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.3 as=0.4 pd=3.1 ps=4.1 w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 as=0.2 pd=1.1 ps=2.1 w=1 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 as=0.2 pd=1.1 ps=2.1 w=1 l=0.15
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
C0 A Y 0.5f
.ends
