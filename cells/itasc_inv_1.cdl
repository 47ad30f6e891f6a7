* itasc_inv_1: static inverter, Y = !A
.SUBCKT itasc_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:P VNB:P VPB:P VPWR:P Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS itasc_inv_1
