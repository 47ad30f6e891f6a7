* bar: cross-coupled pull-ups and an inverter on n2, as at the output of a DCVS cell
.SUBCKT bar VGND VNB VPB VPWR Y n1 n2
*.PININFO VGND:P VNB:P VPB:P VPWR:P Y:O n1:B n2:B
MP0 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MP1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MN0 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP2 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS bar
