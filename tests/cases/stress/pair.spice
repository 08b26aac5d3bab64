* One nfet_01v8 and one pfet_01v8_hvt of dfxtp_1's size, each on its own drain and gate.

.subckt suture_stress_pair ND NG PD PG VGND VNB VPB VPWR
X0 ND NG VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15
X1 PD PG VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.05775 pd=0.695 as=0.1092 ps=1.36 w=0.42 l=0.15
.ends
