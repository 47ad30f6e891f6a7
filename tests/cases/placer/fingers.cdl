* fingers: an inverter and a spare pfet, whose finger counts the tests set
.SUBCKT fingers A B VGND VNB VPB VPWR Y Z
*.PININFO A:I B:I VGND:P VNB:P VPB:P VPWR:P Y:O Z:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 Z B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS fingers
