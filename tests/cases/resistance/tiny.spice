* tiny, a DCVS and gate in the layout of an RC extraction, with made-up resistances
.subckt tiny A A_N B B_N VGND VNB VPB VPWR X X_N
X0 n1__p0 A__p0 m__p0 VNB sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.17 as=0.1386 ps=1.17 w=0.84 l=0.15
X1 m__p1 B VGND__p0 VNB sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.17 as=0.2268 ps=2.22 w=0.84 l=0.15
X2 n2__p0 A_N VGND__p1 VNB sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.17 as=0.2268 ps=2.22 w=0.84 l=0.15
X3 VGND__p1 B_N n2__p1 VNB sky130_fd_pr__nfet_01v8 ad=0.2268 pd=2.22 as=0.1386 ps=1.17 w=0.84 l=0.15
X4 n1__p1 n2__p2 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2268 pd=2.22 as=0.1386 ps=1.17 w=0.84 l=0.15
X5 VPWR n1__p2 n2__p3 VPB sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.17 as=0.2268 ps=2.22 w=0.84 l=0.15
X6 X n1__p3 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1998 pd=2.02 as=0.1998 ps=2.02 w=0.74 l=0.15
X7 X n1__p3 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2268 pd=2.22 as=0.1386 ps=1.17 w=0.84 l=0.15
X8 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1998 pd=2.02 as=0.1998 ps=2.02 w=0.74 l=0.15
X9 X_N n2 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2268 pd=2.22 as=0.1386 ps=1.17 w=0.84 l=0.15
Rw0 VGND__p0 VGND__n0 100
Rw1 VGND__n0 VGND 300
Rw2 VGND__n0 VGND__n1 250
Rw3 VGND__n1 VGND 350
Rw4 VGND__p1 VGND 50
Rw5 A A__p0 471.053
Rw6 m__p0 m__n0 30
Rw7 m__n0 m__p1 20
Rw8 m__n0 m__p1 20
Rw9 n1 n1__p0 200
Rw10 n1 n1__p1 150
Rw11 n1 n1__p2 100
Rw12 n1 n1__p3 120
Rw13 n2__p0 n2__p1 60
Rw14 n2__p1 n2 500
Rw15 n2 n2__p2 80
Rw16 n2__p2 n2__p3 90
Cw0 n1__p0 VGND__n0 1.5e-17
Cw1 n2 X 2.2e-17
.ends tiny
