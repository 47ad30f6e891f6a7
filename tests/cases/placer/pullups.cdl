* pullups: two cross-coupled pull-ups of two fingers each
.SUBCKT pullups VPB VPWR n1 n2
*.PININFO VPB:P VPWR:P n1:B n2:B
MP0 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=2
MP1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 M=2
.ENDS pullups
