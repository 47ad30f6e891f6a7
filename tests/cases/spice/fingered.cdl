* fingered: one nfet of two fingers
.SUBCKT fingered D G S B
*.PININFO D:B G:I S:B B:P
MN0 D G S B sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=2
.ENDS fingered
