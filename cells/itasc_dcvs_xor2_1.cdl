* itasc_dcvs_xor2_1: DCVS exclusive or, X = A ^ B and X_N = !(A ^ B)
.SUBCKT itasc_dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:P VNB:P VPB:P VPWR:P X:O X_N:O
* shared tree: n1 falls when A ^ B, n2 when !(A ^ B)
MN0 n1 A a0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN1 n1 A_N a1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN2 n2 A a1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN3 n2 A_N a0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN4 a1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN5 a0 B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
* cross-coupled pull-ups
MP0 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MP1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
* output inverters
MN6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP3 X_N n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
.ENDS itasc_dcvs_xor2_1
