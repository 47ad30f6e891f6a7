* itasc_s2d_1: single- to dual-rail converter, X = A and X_N = !A
.SUBCKT itasc_s2d_1 A VGND VNB VPB VPWR X X_N
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P X:O X_N:O
* first stage
MN0 ab A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP0 ab A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* pass gate, always on, in place of the first stage on the X_N side
MN1 c VPWR A VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 c VGND A VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* output inverters
MN2 X ab VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MP2 X ab VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MN3 X_N c VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MP3 X_N c VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS itasc_s2d_1
