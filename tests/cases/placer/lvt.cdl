* lvt: an lvt stack, a lone lvt nfet, and the standard devices that the tests place beside them
.SUBCKT lvt A B C D E F VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I D:I E:I F:I VGND:P VNB:P VPB:P VPWR:P Y:O
MN0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN1 m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
MN3 Y D VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MN4 Y F VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MP0 Y E VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS lvt
