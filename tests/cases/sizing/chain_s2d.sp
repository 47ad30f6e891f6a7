DCVS chain at tt_025C_1v80, 1.8 V, 25 C, after s2d
* models
.include TMP/cells.spice
* l9: itasc_dcvs_xor2_1 after s2d: A rises, B = 0
Vl9_vpwr l9_vpwr 0 1.8
Vl9_a l9_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl9_driver l9_a 0 0 l9_vpwr l9_vpwr l9_in l9_in_n itasc_s2d_1
Xl9_cell l9_in l9_in_n 0 l9_vpwr 0 0 l9_vpwr l9_vpwr l9_x l9_x_n itasc_dcvs_xor2_1
Xl9_next l9_x l9_x_n 0 l9_vpwr 0 0 l9_vpwr l9_vpwr l9_next_x l9_next_x_n itasc_dcvs_xor2_1
Cl9_next_x l9_next_x 0 5f
Cl9_next_x_n l9_next_x_n 0 5f
* l10: itasc_dcvs_xor2_1 after s2d: A rises, B = 1
Vl10_vpwr l10_vpwr 0 1.8
Vl10_a l10_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl10_driver l10_a 0 0 l10_vpwr l10_vpwr l10_in l10_in_n itasc_s2d_1
Xl10_cell l10_in l10_in_n l10_vpwr 0 0 0 l10_vpwr l10_vpwr l10_x l10_x_n itasc_dcvs_xor2_1
Xl10_next l10_x l10_x_n 0 l10_vpwr 0 0 l10_vpwr l10_vpwr l10_next_x l10_next_x_n itasc_dcvs_xor2_1
Cl10_next_x l10_next_x 0 5f
Cl10_next_x_n l10_next_x_n 0 5f
* l11: itasc_dcvs_xor2_1 after s2d: A falls, B = 0
Vl11_vpwr l11_vpwr 0 1.8
Vl11_a l11_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl11_driver l11_a 0 0 l11_vpwr l11_vpwr l11_in l11_in_n itasc_s2d_1
Xl11_cell l11_in l11_in_n 0 l11_vpwr 0 0 l11_vpwr l11_vpwr l11_x l11_x_n itasc_dcvs_xor2_1
Xl11_next l11_x l11_x_n 0 l11_vpwr 0 0 l11_vpwr l11_vpwr l11_next_x l11_next_x_n itasc_dcvs_xor2_1
Cl11_next_x l11_next_x 0 5f
Cl11_next_x_n l11_next_x_n 0 5f
* l12: itasc_dcvs_xor2_1 after s2d: A falls, B = 1
Vl12_vpwr l12_vpwr 0 1.8
Vl12_a l12_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl12_driver l12_a 0 0 l12_vpwr l12_vpwr l12_in l12_in_n itasc_s2d_1
Xl12_cell l12_in l12_in_n l12_vpwr 0 0 0 l12_vpwr l12_vpwr l12_x l12_x_n itasc_dcvs_xor2_1
Xl12_next l12_x l12_x_n 0 l12_vpwr 0 0 l12_vpwr l12_vpwr l12_next_x l12_next_x_n itasc_dcvs_xor2_1
Cl12_next_x l12_next_x 0 5f
Cl12_next_x_n l12_next_x_n 0 5f
* l13: itasc_dcvs_xor2_1 after s2d: B rises, A = 0
Vl13_vpwr l13_vpwr 0 1.8
Vl13_a l13_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl13_driver l13_a 0 0 l13_vpwr l13_vpwr l13_in l13_in_n itasc_s2d_1
Xl13_cell 0 l13_vpwr l13_in l13_in_n 0 0 l13_vpwr l13_vpwr l13_x l13_x_n itasc_dcvs_xor2_1
Xl13_next l13_x l13_x_n 0 l13_vpwr 0 0 l13_vpwr l13_vpwr l13_next_x l13_next_x_n itasc_dcvs_xor2_1
Cl13_next_x l13_next_x 0 5f
Cl13_next_x_n l13_next_x_n 0 5f
* l14: itasc_dcvs_xor2_1 after s2d: B rises, A = 1
Vl14_vpwr l14_vpwr 0 1.8
Vl14_a l14_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl14_driver l14_a 0 0 l14_vpwr l14_vpwr l14_in l14_in_n itasc_s2d_1
Xl14_cell l14_vpwr 0 l14_in l14_in_n 0 0 l14_vpwr l14_vpwr l14_x l14_x_n itasc_dcvs_xor2_1
Xl14_next l14_x l14_x_n 0 l14_vpwr 0 0 l14_vpwr l14_vpwr l14_next_x l14_next_x_n itasc_dcvs_xor2_1
Cl14_next_x l14_next_x 0 5f
Cl14_next_x_n l14_next_x_n 0 5f
* l15: itasc_dcvs_xor2_1 after s2d: B falls, A = 0
Vl15_vpwr l15_vpwr 0 1.8
Vl15_a l15_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl15_driver l15_a 0 0 l15_vpwr l15_vpwr l15_in l15_in_n itasc_s2d_1
Xl15_cell 0 l15_vpwr l15_in l15_in_n 0 0 l15_vpwr l15_vpwr l15_x l15_x_n itasc_dcvs_xor2_1
Xl15_next l15_x l15_x_n 0 l15_vpwr 0 0 l15_vpwr l15_vpwr l15_next_x l15_next_x_n itasc_dcvs_xor2_1
Cl15_next_x l15_next_x 0 5f
Cl15_next_x_n l15_next_x_n 0 5f
* l16: itasc_dcvs_xor2_1 after s2d: B falls, A = 1
Vl16_vpwr l16_vpwr 0 1.8
Vl16_a l16_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl16_driver l16_a 0 0 l16_vpwr l16_vpwr l16_in l16_in_n itasc_s2d_1
Xl16_cell l16_vpwr 0 l16_in l16_in_n 0 0 l16_vpwr l16_vpwr l16_x l16_x_n itasc_dcvs_xor2_1
Xl16_next l16_x l16_x_n 0 l16_vpwr 0 0 l16_vpwr l16_vpwr l16_next_x l16_next_x_n itasc_dcvs_xor2_1
Cl16_next_x l16_next_x 0 5f
Cl16_next_x_n l16_next_x_n 0 5f
* l35: itasc_dcvs_ao21_1 after s2d: C rises, G = 0, P = 1
Vl35_vpwr l35_vpwr 0 1.8
Vl35_a l35_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl35_driver l35_a 0 0 l35_vpwr l35_vpwr l35_in l35_in_n itasc_s2d_1
Xl35_cell l35_in l35_in_n 0 l35_vpwr l35_vpwr 0 0 0 l35_vpwr l35_vpwr l35_x l35_x_n itasc_dcvs_ao21_1
Xl35_next l35_x l35_x_n 0 l35_vpwr l35_vpwr 0 0 0 l35_vpwr l35_vpwr l35_next_x l35_next_x_n itasc_dcvs_ao21_1
Cl35_next_x l35_next_x 0 5f
Cl35_next_x_n l35_next_x_n 0 5f
* l36: itasc_dcvs_ao21_1 after s2d: C falls, G = 0, P = 1
Vl36_vpwr l36_vpwr 0 1.8
Vl36_a l36_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl36_driver l36_a 0 0 l36_vpwr l36_vpwr l36_in l36_in_n itasc_s2d_1
Xl36_cell l36_in l36_in_n 0 l36_vpwr l36_vpwr 0 0 0 l36_vpwr l36_vpwr l36_x l36_x_n itasc_dcvs_ao21_1
Xl36_next l36_x l36_x_n 0 l36_vpwr l36_vpwr 0 0 0 l36_vpwr l36_vpwr l36_next_x l36_next_x_n itasc_dcvs_ao21_1
Cl36_next_x l36_next_x 0 5f
Cl36_next_x_n l36_next_x_n 0 5f
* l37: itasc_dcvs_ao21_1 after s2d: G rises, C = 0, P = 0
Vl37_vpwr l37_vpwr 0 1.8
Vl37_a l37_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl37_driver l37_a 0 0 l37_vpwr l37_vpwr l37_in l37_in_n itasc_s2d_1
Xl37_cell 0 l37_vpwr l37_in l37_in_n 0 l37_vpwr 0 0 l37_vpwr l37_vpwr l37_x l37_x_n itasc_dcvs_ao21_1
Xl37_next l37_x l37_x_n 0 l37_vpwr l37_vpwr 0 0 0 l37_vpwr l37_vpwr l37_next_x l37_next_x_n itasc_dcvs_ao21_1
Cl37_next_x l37_next_x 0 5f
Cl37_next_x_n l37_next_x_n 0 5f
* l38: itasc_dcvs_ao21_1 after s2d: G rises, C = 0, P = 1
Vl38_vpwr l38_vpwr 0 1.8
Vl38_a l38_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl38_driver l38_a 0 0 l38_vpwr l38_vpwr l38_in l38_in_n itasc_s2d_1
Xl38_cell 0 l38_vpwr l38_in l38_in_n l38_vpwr 0 0 0 l38_vpwr l38_vpwr l38_x l38_x_n itasc_dcvs_ao21_1
Xl38_next l38_x l38_x_n 0 l38_vpwr l38_vpwr 0 0 0 l38_vpwr l38_vpwr l38_next_x l38_next_x_n itasc_dcvs_ao21_1
Cl38_next_x l38_next_x 0 5f
Cl38_next_x_n l38_next_x_n 0 5f
* l39: itasc_dcvs_ao21_1 after s2d: G rises, C = 1, P = 0
Vl39_vpwr l39_vpwr 0 1.8
Vl39_a l39_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl39_driver l39_a 0 0 l39_vpwr l39_vpwr l39_in l39_in_n itasc_s2d_1
Xl39_cell l39_vpwr 0 l39_in l39_in_n 0 l39_vpwr 0 0 l39_vpwr l39_vpwr l39_x l39_x_n itasc_dcvs_ao21_1
Xl39_next l39_x l39_x_n 0 l39_vpwr l39_vpwr 0 0 0 l39_vpwr l39_vpwr l39_next_x l39_next_x_n itasc_dcvs_ao21_1
Cl39_next_x l39_next_x 0 5f
Cl39_next_x_n l39_next_x_n 0 5f
* l40: itasc_dcvs_ao21_1 after s2d: G falls, C = 0, P = 0
Vl40_vpwr l40_vpwr 0 1.8
Vl40_a l40_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl40_driver l40_a 0 0 l40_vpwr l40_vpwr l40_in l40_in_n itasc_s2d_1
Xl40_cell 0 l40_vpwr l40_in l40_in_n 0 l40_vpwr 0 0 l40_vpwr l40_vpwr l40_x l40_x_n itasc_dcvs_ao21_1
Xl40_next l40_x l40_x_n 0 l40_vpwr l40_vpwr 0 0 0 l40_vpwr l40_vpwr l40_next_x l40_next_x_n itasc_dcvs_ao21_1
Cl40_next_x l40_next_x 0 5f
Cl40_next_x_n l40_next_x_n 0 5f
* l41: itasc_dcvs_ao21_1 after s2d: G falls, C = 0, P = 1
Vl41_vpwr l41_vpwr 0 1.8
Vl41_a l41_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl41_driver l41_a 0 0 l41_vpwr l41_vpwr l41_in l41_in_n itasc_s2d_1
Xl41_cell 0 l41_vpwr l41_in l41_in_n l41_vpwr 0 0 0 l41_vpwr l41_vpwr l41_x l41_x_n itasc_dcvs_ao21_1
Xl41_next l41_x l41_x_n 0 l41_vpwr l41_vpwr 0 0 0 l41_vpwr l41_vpwr l41_next_x l41_next_x_n itasc_dcvs_ao21_1
Cl41_next_x l41_next_x 0 5f
Cl41_next_x_n l41_next_x_n 0 5f
* l42: itasc_dcvs_ao21_1 after s2d: G falls, C = 1, P = 0
Vl42_vpwr l42_vpwr 0 1.8
Vl42_a l42_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl42_driver l42_a 0 0 l42_vpwr l42_vpwr l42_in l42_in_n itasc_s2d_1
Xl42_cell l42_vpwr 0 l42_in l42_in_n 0 l42_vpwr 0 0 l42_vpwr l42_vpwr l42_x l42_x_n itasc_dcvs_ao21_1
Xl42_next l42_x l42_x_n 0 l42_vpwr l42_vpwr 0 0 0 l42_vpwr l42_vpwr l42_next_x l42_next_x_n itasc_dcvs_ao21_1
Cl42_next_x l42_next_x 0 5f
Cl42_next_x_n l42_next_x_n 0 5f
* l43: itasc_dcvs_ao21_1 after s2d: P rises, C = 1, G = 0
Vl43_vpwr l43_vpwr 0 1.8
Vl43_a l43_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl43_driver l43_a 0 0 l43_vpwr l43_vpwr l43_in l43_in_n itasc_s2d_1
Xl43_cell l43_vpwr 0 0 l43_vpwr l43_in l43_in_n 0 0 l43_vpwr l43_vpwr l43_x l43_x_n itasc_dcvs_ao21_1
Xl43_next l43_x l43_x_n 0 l43_vpwr l43_vpwr 0 0 0 l43_vpwr l43_vpwr l43_next_x l43_next_x_n itasc_dcvs_ao21_1
Cl43_next_x l43_next_x 0 5f
Cl43_next_x_n l43_next_x_n 0 5f
* l44: itasc_dcvs_ao21_1 after s2d: P falls, C = 1, G = 0
Vl44_vpwr l44_vpwr 0 1.8
Vl44_a l44_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl44_driver l44_a 0 0 l44_vpwr l44_vpwr l44_in l44_in_n itasc_s2d_1
Xl44_cell l44_vpwr 0 0 l44_vpwr l44_in l44_in_n 0 0 l44_vpwr l44_vpwr l44_x l44_x_n itasc_dcvs_ao21_1
Xl44_next l44_x l44_x_n 0 l44_vpwr l44_vpwr 0 0 0 l44_vpwr l44_vpwr l44_next_x l44_next_x_n itasc_dcvs_ao21_1
Cl44_next_x l44_next_x 0 5f
Cl44_next_x_n l44_next_x_n 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2e-12 1.6e-09 0 2e-12
wrdata l9_s2d_a_rise_b0.txt v(l9_in) v(l9_in_n) v(l9_x) v(l9_x_n)
wrdata l10_s2d_a_rise_b1.txt v(l10_in) v(l10_in_n) v(l10_x) v(l10_x_n)
wrdata l11_s2d_a_fall_b0.txt v(l11_in) v(l11_in_n) v(l11_x) v(l11_x_n)
wrdata l12_s2d_a_fall_b1.txt v(l12_in) v(l12_in_n) v(l12_x) v(l12_x_n)
wrdata l13_s2d_b_rise_a0.txt v(l13_in) v(l13_in_n) v(l13_x) v(l13_x_n)
wrdata l14_s2d_b_rise_a1.txt v(l14_in) v(l14_in_n) v(l14_x) v(l14_x_n)
wrdata l15_s2d_b_fall_a0.txt v(l15_in) v(l15_in_n) v(l15_x) v(l15_x_n)
wrdata l16_s2d_b_fall_a1.txt v(l16_in) v(l16_in_n) v(l16_x) v(l16_x_n)
wrdata l35_s2d_c_rise_g0p1.txt v(l35_in) v(l35_in_n) v(l35_x) v(l35_x_n)
wrdata l36_s2d_c_fall_g0p1.txt v(l36_in) v(l36_in_n) v(l36_x) v(l36_x_n)
wrdata l37_s2d_g_rise_c0p0.txt v(l37_in) v(l37_in_n) v(l37_x) v(l37_x_n)
wrdata l38_s2d_g_rise_c0p1.txt v(l38_in) v(l38_in_n) v(l38_x) v(l38_x_n)
wrdata l39_s2d_g_rise_c1p0.txt v(l39_in) v(l39_in_n) v(l39_x) v(l39_x_n)
wrdata l40_s2d_g_fall_c0p0.txt v(l40_in) v(l40_in_n) v(l40_x) v(l40_x_n)
wrdata l41_s2d_g_fall_c0p1.txt v(l41_in) v(l41_in_n) v(l41_x) v(l41_x_n)
wrdata l42_s2d_g_fall_c1p0.txt v(l42_in) v(l42_in_n) v(l42_x) v(l42_x_n)
wrdata l43_s2d_p_rise_c1g0.txt v(l43_in) v(l43_in_n) v(l43_x) v(l43_x_n)
wrdata l44_s2d_p_fall_c1g0.txt v(l44_in) v(l44_in_n) v(l44_x) v(l44_x_n)
.endc
.end
