DCVS chain at tt_025C_1v80, 1.8 V, 25 C, after mirrored
* models
.include TMP/cells.spice
* l17: itasc_dcvs_xor2_1 after mirrored: A rises, B = 0
Vl17_vpwr l17_vpwr 0 1.8
Vl17_in l17_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl17_in_n l17_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl17_cell l17_in l17_in_n 0 l17_vpwr 0 0 l17_vpwr l17_vpwr l17_x l17_x_n itasc_dcvs_xor2_1
Xl17_next l17_x l17_x_n 0 l17_vpwr 0 0 l17_vpwr l17_vpwr l17_next_x l17_next_x_n itasc_dcvs_xor2_1
Cl17_next_x l17_next_x 0 5f
Cl17_next_x_n l17_next_x_n 0 5f
* l18: itasc_dcvs_xor2_1 after mirrored: A rises, B = 1
Vl18_vpwr l18_vpwr 0 1.8
Vl18_in l18_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl18_in_n l18_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl18_cell l18_in l18_in_n l18_vpwr 0 0 0 l18_vpwr l18_vpwr l18_x l18_x_n itasc_dcvs_xor2_1
Xl18_next l18_x l18_x_n 0 l18_vpwr 0 0 l18_vpwr l18_vpwr l18_next_x l18_next_x_n itasc_dcvs_xor2_1
Cl18_next_x l18_next_x 0 5f
Cl18_next_x_n l18_next_x_n 0 5f
* l19: itasc_dcvs_xor2_1 after mirrored: A falls, B = 0
Vl19_vpwr l19_vpwr 0 1.8
Vl19_in l19_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl19_in_n l19_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl19_cell l19_in l19_in_n 0 l19_vpwr 0 0 l19_vpwr l19_vpwr l19_x l19_x_n itasc_dcvs_xor2_1
Xl19_next l19_x l19_x_n 0 l19_vpwr 0 0 l19_vpwr l19_vpwr l19_next_x l19_next_x_n itasc_dcvs_xor2_1
Cl19_next_x l19_next_x 0 5f
Cl19_next_x_n l19_next_x_n 0 5f
* l20: itasc_dcvs_xor2_1 after mirrored: A falls, B = 1
Vl20_vpwr l20_vpwr 0 1.8
Vl20_in l20_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl20_in_n l20_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl20_cell l20_in l20_in_n l20_vpwr 0 0 0 l20_vpwr l20_vpwr l20_x l20_x_n itasc_dcvs_xor2_1
Xl20_next l20_x l20_x_n 0 l20_vpwr 0 0 l20_vpwr l20_vpwr l20_next_x l20_next_x_n itasc_dcvs_xor2_1
Cl20_next_x l20_next_x 0 5f
Cl20_next_x_n l20_next_x_n 0 5f
* l21: itasc_dcvs_xor2_1 after mirrored: B rises, A = 0
Vl21_vpwr l21_vpwr 0 1.8
Vl21_in l21_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl21_in_n l21_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl21_cell 0 l21_vpwr l21_in l21_in_n 0 0 l21_vpwr l21_vpwr l21_x l21_x_n itasc_dcvs_xor2_1
Xl21_next l21_x l21_x_n 0 l21_vpwr 0 0 l21_vpwr l21_vpwr l21_next_x l21_next_x_n itasc_dcvs_xor2_1
Cl21_next_x l21_next_x 0 5f
Cl21_next_x_n l21_next_x_n 0 5f
* l22: itasc_dcvs_xor2_1 after mirrored: B rises, A = 1
Vl22_vpwr l22_vpwr 0 1.8
Vl22_in l22_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl22_in_n l22_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl22_cell l22_vpwr 0 l22_in l22_in_n 0 0 l22_vpwr l22_vpwr l22_x l22_x_n itasc_dcvs_xor2_1
Xl22_next l22_x l22_x_n 0 l22_vpwr 0 0 l22_vpwr l22_vpwr l22_next_x l22_next_x_n itasc_dcvs_xor2_1
Cl22_next_x l22_next_x 0 5f
Cl22_next_x_n l22_next_x_n 0 5f
* l23: itasc_dcvs_xor2_1 after mirrored: B falls, A = 0
Vl23_vpwr l23_vpwr 0 1.8
Vl23_in l23_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl23_in_n l23_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl23_cell 0 l23_vpwr l23_in l23_in_n 0 0 l23_vpwr l23_vpwr l23_x l23_x_n itasc_dcvs_xor2_1
Xl23_next l23_x l23_x_n 0 l23_vpwr 0 0 l23_vpwr l23_vpwr l23_next_x l23_next_x_n itasc_dcvs_xor2_1
Cl23_next_x l23_next_x 0 5f
Cl23_next_x_n l23_next_x_n 0 5f
* l24: itasc_dcvs_xor2_1 after mirrored: B falls, A = 1
Vl24_vpwr l24_vpwr 0 1.8
Vl24_in l24_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl24_in_n l24_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl24_cell l24_vpwr 0 l24_in l24_in_n 0 0 l24_vpwr l24_vpwr l24_x l24_x_n itasc_dcvs_xor2_1
Xl24_next l24_x l24_x_n 0 l24_vpwr 0 0 l24_vpwr l24_vpwr l24_next_x l24_next_x_n itasc_dcvs_xor2_1
Cl24_next_x l24_next_x 0 5f
Cl24_next_x_n l24_next_x_n 0 5f
* l45: itasc_dcvs_ao21_1 after mirrored: C rises, G = 0, P = 1
Vl45_vpwr l45_vpwr 0 1.8
Vl45_in l45_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl45_in_n l45_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl45_cell l45_in l45_in_n 0 l45_vpwr l45_vpwr 0 0 0 l45_vpwr l45_vpwr l45_x l45_x_n itasc_dcvs_ao21_1
Xl45_next l45_x l45_x_n 0 l45_vpwr l45_vpwr 0 0 0 l45_vpwr l45_vpwr l45_next_x l45_next_x_n itasc_dcvs_ao21_1
Cl45_next_x l45_next_x 0 5f
Cl45_next_x_n l45_next_x_n 0 5f
* l46: itasc_dcvs_ao21_1 after mirrored: C falls, G = 0, P = 1
Vl46_vpwr l46_vpwr 0 1.8
Vl46_in l46_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl46_in_n l46_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl46_cell l46_in l46_in_n 0 l46_vpwr l46_vpwr 0 0 0 l46_vpwr l46_vpwr l46_x l46_x_n itasc_dcvs_ao21_1
Xl46_next l46_x l46_x_n 0 l46_vpwr l46_vpwr 0 0 0 l46_vpwr l46_vpwr l46_next_x l46_next_x_n itasc_dcvs_ao21_1
Cl46_next_x l46_next_x 0 5f
Cl46_next_x_n l46_next_x_n 0 5f
* l47: itasc_dcvs_ao21_1 after mirrored: G rises, C = 0, P = 0
Vl47_vpwr l47_vpwr 0 1.8
Vl47_in l47_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl47_in_n l47_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl47_cell 0 l47_vpwr l47_in l47_in_n 0 l47_vpwr 0 0 l47_vpwr l47_vpwr l47_x l47_x_n itasc_dcvs_ao21_1
Xl47_next l47_x l47_x_n 0 l47_vpwr l47_vpwr 0 0 0 l47_vpwr l47_vpwr l47_next_x l47_next_x_n itasc_dcvs_ao21_1
Cl47_next_x l47_next_x 0 5f
Cl47_next_x_n l47_next_x_n 0 5f
* l48: itasc_dcvs_ao21_1 after mirrored: G rises, C = 0, P = 1
Vl48_vpwr l48_vpwr 0 1.8
Vl48_in l48_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl48_in_n l48_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl48_cell 0 l48_vpwr l48_in l48_in_n l48_vpwr 0 0 0 l48_vpwr l48_vpwr l48_x l48_x_n itasc_dcvs_ao21_1
Xl48_next l48_x l48_x_n 0 l48_vpwr l48_vpwr 0 0 0 l48_vpwr l48_vpwr l48_next_x l48_next_x_n itasc_dcvs_ao21_1
Cl48_next_x l48_next_x 0 5f
Cl48_next_x_n l48_next_x_n 0 5f
* l49: itasc_dcvs_ao21_1 after mirrored: G rises, C = 1, P = 0
Vl49_vpwr l49_vpwr 0 1.8
Vl49_in l49_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl49_in_n l49_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl49_cell l49_vpwr 0 l49_in l49_in_n 0 l49_vpwr 0 0 l49_vpwr l49_vpwr l49_x l49_x_n itasc_dcvs_ao21_1
Xl49_next l49_x l49_x_n 0 l49_vpwr l49_vpwr 0 0 0 l49_vpwr l49_vpwr l49_next_x l49_next_x_n itasc_dcvs_ao21_1
Cl49_next_x l49_next_x 0 5f
Cl49_next_x_n l49_next_x_n 0 5f
* l50: itasc_dcvs_ao21_1 after mirrored: G falls, C = 0, P = 0
Vl50_vpwr l50_vpwr 0 1.8
Vl50_in l50_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl50_in_n l50_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl50_cell 0 l50_vpwr l50_in l50_in_n 0 l50_vpwr 0 0 l50_vpwr l50_vpwr l50_x l50_x_n itasc_dcvs_ao21_1
Xl50_next l50_x l50_x_n 0 l50_vpwr l50_vpwr 0 0 0 l50_vpwr l50_vpwr l50_next_x l50_next_x_n itasc_dcvs_ao21_1
Cl50_next_x l50_next_x 0 5f
Cl50_next_x_n l50_next_x_n 0 5f
* l51: itasc_dcvs_ao21_1 after mirrored: G falls, C = 0, P = 1
Vl51_vpwr l51_vpwr 0 1.8
Vl51_in l51_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl51_in_n l51_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl51_cell 0 l51_vpwr l51_in l51_in_n l51_vpwr 0 0 0 l51_vpwr l51_vpwr l51_x l51_x_n itasc_dcvs_ao21_1
Xl51_next l51_x l51_x_n 0 l51_vpwr l51_vpwr 0 0 0 l51_vpwr l51_vpwr l51_next_x l51_next_x_n itasc_dcvs_ao21_1
Cl51_next_x l51_next_x 0 5f
Cl51_next_x_n l51_next_x_n 0 5f
* l52: itasc_dcvs_ao21_1 after mirrored: G falls, C = 1, P = 0
Vl52_vpwr l52_vpwr 0 1.8
Vl52_in l52_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl52_in_n l52_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl52_cell l52_vpwr 0 l52_in l52_in_n 0 l52_vpwr 0 0 l52_vpwr l52_vpwr l52_x l52_x_n itasc_dcvs_ao21_1
Xl52_next l52_x l52_x_n 0 l52_vpwr l52_vpwr 0 0 0 l52_vpwr l52_vpwr l52_next_x l52_next_x_n itasc_dcvs_ao21_1
Cl52_next_x l52_next_x 0 5f
Cl52_next_x_n l52_next_x_n 0 5f
* l53: itasc_dcvs_ao21_1 after mirrored: P rises, C = 1, G = 0
Vl53_vpwr l53_vpwr 0 1.8
Vl53_in l53_in 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl53_in_n l53_in_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl53_cell l53_vpwr 0 0 l53_vpwr l53_in l53_in_n 0 0 l53_vpwr l53_vpwr l53_x l53_x_n itasc_dcvs_ao21_1
Xl53_next l53_x l53_x_n 0 l53_vpwr l53_vpwr 0 0 0 l53_vpwr l53_vpwr l53_next_x l53_next_x_n itasc_dcvs_ao21_1
Cl53_next_x l53_next_x 0 5f
Cl53_next_x_n l53_next_x_n 0 5f
* l54: itasc_dcvs_ao21_1 after mirrored: P falls, C = 1, G = 0
Vl54_vpwr l54_vpwr 0 1.8
Vl54_in l54_in 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl54_in_n l54_in_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl54_cell l54_vpwr 0 0 l54_vpwr l54_in l54_in_n 0 0 l54_vpwr l54_vpwr l54_x l54_x_n itasc_dcvs_ao21_1
Xl54_next l54_x l54_x_n 0 l54_vpwr l54_vpwr 0 0 0 l54_vpwr l54_vpwr l54_next_x l54_next_x_n itasc_dcvs_ao21_1
Cl54_next_x l54_next_x 0 5f
Cl54_next_x_n l54_next_x_n 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2e-12 1.6e-09 0 2e-12
wrdata l17_mirrored_a_rise_b0.txt v(l17_in) v(l17_in_n) v(l17_x) v(l17_x_n)
wrdata l18_mirrored_a_rise_b1.txt v(l18_in) v(l18_in_n) v(l18_x) v(l18_x_n)
wrdata l19_mirrored_a_fall_b0.txt v(l19_in) v(l19_in_n) v(l19_x) v(l19_x_n)
wrdata l20_mirrored_a_fall_b1.txt v(l20_in) v(l20_in_n) v(l20_x) v(l20_x_n)
wrdata l21_mirrored_b_rise_a0.txt v(l21_in) v(l21_in_n) v(l21_x) v(l21_x_n)
wrdata l22_mirrored_b_rise_a1.txt v(l22_in) v(l22_in_n) v(l22_x) v(l22_x_n)
wrdata l23_mirrored_b_fall_a0.txt v(l23_in) v(l23_in_n) v(l23_x) v(l23_x_n)
wrdata l24_mirrored_b_fall_a1.txt v(l24_in) v(l24_in_n) v(l24_x) v(l24_x_n)
wrdata l45_mirrored_c_rise_g0p1.txt v(l45_in) v(l45_in_n) v(l45_x) v(l45_x_n)
wrdata l46_mirrored_c_fall_g0p1.txt v(l46_in) v(l46_in_n) v(l46_x) v(l46_x_n)
wrdata l47_mirrored_g_rise_c0p0.txt v(l47_in) v(l47_in_n) v(l47_x) v(l47_x_n)
wrdata l48_mirrored_g_rise_c0p1.txt v(l48_in) v(l48_in_n) v(l48_x) v(l48_x_n)
wrdata l49_mirrored_g_rise_c1p0.txt v(l49_in) v(l49_in_n) v(l49_x) v(l49_x_n)
wrdata l50_mirrored_g_fall_c0p0.txt v(l50_in) v(l50_in_n) v(l50_x) v(l50_x_n)
wrdata l51_mirrored_g_fall_c0p1.txt v(l51_in) v(l51_in_n) v(l51_x) v(l51_x_n)
wrdata l52_mirrored_g_fall_c1p0.txt v(l52_in) v(l52_in_n) v(l52_x) v(l52_x_n)
wrdata l53_mirrored_p_rise_c1g0.txt v(l53_in) v(l53_in_n) v(l53_x) v(l53_x_n)
wrdata l54_mirrored_p_fall_c1g0.txt v(l54_in) v(l54_in_n) v(l54_x) v(l54_x_n)
.endc
.end
