* the two DCVS cells' pins in the extractor's order, the ao21 reversed, without devices
.subckt itasc_dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
.ends
.subckt itasc_dcvs_ao21_1 X_N X VPWR VPB VNB VGND P_N P G_N G C_N C
.ends
