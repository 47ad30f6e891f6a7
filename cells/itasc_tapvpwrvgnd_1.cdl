* itasc_tapvpwrvgnd_1: n-tap to VPWR and p-tap to VGND, no devices
.SUBCKT itasc_tapvpwrvgnd_1 VGND VNB VPB VPWR
*.PININFO VGND:P VNB:P VPB:P VPWR:P
.ENDS itasc_tapvpwrvgnd_1
