* itasc_dcvs_ao21_1: DCVS and-or, X = G | (P & C) and X_N = !(G | (P & C))
.SUBCKT itasc_dcvs_ao21_1 C C_N G G_N P P_N VGND VNB VPB VPWR X X_N
*.PININFO C:I C_N:I G:I G_N:I P:I P_N:I VGND:P VNB:P VPB:P VPWR:P X:O X_N:O
* true tree: n1 falls when G | (P & C)
MN0 n1 G VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN1 n1 P m1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN2 m1 C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
* complement tree: n2 falls when !G & (!P | !C)
MN3 n2 G_N m2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN4 m2 P_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN5 m2 C_N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
* cross-coupled pull-ups
MP0 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MP1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
* output inverters
MN6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MN7 X_N n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP3 X_N n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
.ENDS itasc_dcvs_ao21_1
