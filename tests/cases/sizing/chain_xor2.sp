DCVS chain at tt_025C_1v80, 1.8 V, 25 C, after xor2
* models
.include TMP/cells.spice
* l1: itasc_dcvs_xor2_1 after xor2: A rises, B = 0
Vl1_vpwr l1_vpwr 0 1.8
Vl1_a l1_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl1_a_n l1_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl1_driver l1_a l1_a_n 0 l1_vpwr 0 0 l1_vpwr l1_vpwr l1_in l1_in_n itasc_dcvs_xor2_1
Xl1_cell l1_in l1_in_n 0 l1_vpwr 0 0 l1_vpwr l1_vpwr l1_x l1_x_n itasc_dcvs_xor2_1
Xl1_next l1_x l1_x_n 0 l1_vpwr 0 0 l1_vpwr l1_vpwr l1_next_x l1_next_x_n itasc_dcvs_xor2_1
Cl1_next_x l1_next_x 0 5f
Cl1_next_x_n l1_next_x_n 0 5f
* l2: itasc_dcvs_xor2_1 after xor2: A rises, B = 1
Vl2_vpwr l2_vpwr 0 1.8
Vl2_a l2_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl2_a_n l2_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl2_driver l2_a l2_a_n 0 l2_vpwr 0 0 l2_vpwr l2_vpwr l2_in l2_in_n itasc_dcvs_xor2_1
Xl2_cell l2_in l2_in_n l2_vpwr 0 0 0 l2_vpwr l2_vpwr l2_x l2_x_n itasc_dcvs_xor2_1
Xl2_next l2_x l2_x_n 0 l2_vpwr 0 0 l2_vpwr l2_vpwr l2_next_x l2_next_x_n itasc_dcvs_xor2_1
Cl2_next_x l2_next_x 0 5f
Cl2_next_x_n l2_next_x_n 0 5f
* l3: itasc_dcvs_xor2_1 after xor2: A falls, B = 0
Vl3_vpwr l3_vpwr 0 1.8
Vl3_a l3_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl3_a_n l3_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl3_driver l3_a l3_a_n 0 l3_vpwr 0 0 l3_vpwr l3_vpwr l3_in l3_in_n itasc_dcvs_xor2_1
Xl3_cell l3_in l3_in_n 0 l3_vpwr 0 0 l3_vpwr l3_vpwr l3_x l3_x_n itasc_dcvs_xor2_1
Xl3_next l3_x l3_x_n 0 l3_vpwr 0 0 l3_vpwr l3_vpwr l3_next_x l3_next_x_n itasc_dcvs_xor2_1
Cl3_next_x l3_next_x 0 5f
Cl3_next_x_n l3_next_x_n 0 5f
* l4: itasc_dcvs_xor2_1 after xor2: A falls, B = 1
Vl4_vpwr l4_vpwr 0 1.8
Vl4_a l4_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl4_a_n l4_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl4_driver l4_a l4_a_n 0 l4_vpwr 0 0 l4_vpwr l4_vpwr l4_in l4_in_n itasc_dcvs_xor2_1
Xl4_cell l4_in l4_in_n l4_vpwr 0 0 0 l4_vpwr l4_vpwr l4_x l4_x_n itasc_dcvs_xor2_1
Xl4_next l4_x l4_x_n 0 l4_vpwr 0 0 l4_vpwr l4_vpwr l4_next_x l4_next_x_n itasc_dcvs_xor2_1
Cl4_next_x l4_next_x 0 5f
Cl4_next_x_n l4_next_x_n 0 5f
* l5: itasc_dcvs_xor2_1 after xor2: B rises, A = 0
Vl5_vpwr l5_vpwr 0 1.8
Vl5_a l5_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl5_a_n l5_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl5_driver l5_a l5_a_n 0 l5_vpwr 0 0 l5_vpwr l5_vpwr l5_in l5_in_n itasc_dcvs_xor2_1
Xl5_cell 0 l5_vpwr l5_in l5_in_n 0 0 l5_vpwr l5_vpwr l5_x l5_x_n itasc_dcvs_xor2_1
Xl5_next l5_x l5_x_n 0 l5_vpwr 0 0 l5_vpwr l5_vpwr l5_next_x l5_next_x_n itasc_dcvs_xor2_1
Cl5_next_x l5_next_x 0 5f
Cl5_next_x_n l5_next_x_n 0 5f
* l6: itasc_dcvs_xor2_1 after xor2: B rises, A = 1
Vl6_vpwr l6_vpwr 0 1.8
Vl6_a l6_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl6_a_n l6_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl6_driver l6_a l6_a_n 0 l6_vpwr 0 0 l6_vpwr l6_vpwr l6_in l6_in_n itasc_dcvs_xor2_1
Xl6_cell l6_vpwr 0 l6_in l6_in_n 0 0 l6_vpwr l6_vpwr l6_x l6_x_n itasc_dcvs_xor2_1
Xl6_next l6_x l6_x_n 0 l6_vpwr 0 0 l6_vpwr l6_vpwr l6_next_x l6_next_x_n itasc_dcvs_xor2_1
Cl6_next_x l6_next_x 0 5f
Cl6_next_x_n l6_next_x_n 0 5f
* l7: itasc_dcvs_xor2_1 after xor2: B falls, A = 0
Vl7_vpwr l7_vpwr 0 1.8
Vl7_a l7_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl7_a_n l7_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl7_driver l7_a l7_a_n 0 l7_vpwr 0 0 l7_vpwr l7_vpwr l7_in l7_in_n itasc_dcvs_xor2_1
Xl7_cell 0 l7_vpwr l7_in l7_in_n 0 0 l7_vpwr l7_vpwr l7_x l7_x_n itasc_dcvs_xor2_1
Xl7_next l7_x l7_x_n 0 l7_vpwr 0 0 l7_vpwr l7_vpwr l7_next_x l7_next_x_n itasc_dcvs_xor2_1
Cl7_next_x l7_next_x 0 5f
Cl7_next_x_n l7_next_x_n 0 5f
* l8: itasc_dcvs_xor2_1 after xor2: B falls, A = 1
Vl8_vpwr l8_vpwr 0 1.8
Vl8_a l8_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl8_a_n l8_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl8_driver l8_a l8_a_n 0 l8_vpwr 0 0 l8_vpwr l8_vpwr l8_in l8_in_n itasc_dcvs_xor2_1
Xl8_cell l8_vpwr 0 l8_in l8_in_n 0 0 l8_vpwr l8_vpwr l8_x l8_x_n itasc_dcvs_xor2_1
Xl8_next l8_x l8_x_n 0 l8_vpwr 0 0 l8_vpwr l8_vpwr l8_next_x l8_next_x_n itasc_dcvs_xor2_1
Cl8_next_x l8_next_x 0 5f
Cl8_next_x_n l8_next_x_n 0 5f
* l25: itasc_dcvs_ao21_1 after xor2: C rises, G = 0, P = 1
Vl25_vpwr l25_vpwr 0 1.8
Vl25_a l25_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl25_a_n l25_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl25_driver l25_a l25_a_n 0 l25_vpwr 0 0 l25_vpwr l25_vpwr l25_in l25_in_n itasc_dcvs_xor2_1
Xl25_cell l25_in l25_in_n 0 l25_vpwr l25_vpwr 0 0 0 l25_vpwr l25_vpwr l25_x l25_x_n itasc_dcvs_ao21_1
Xl25_next l25_x l25_x_n 0 l25_vpwr l25_vpwr 0 0 0 l25_vpwr l25_vpwr l25_next_x l25_next_x_n itasc_dcvs_ao21_1
Cl25_next_x l25_next_x 0 5f
Cl25_next_x_n l25_next_x_n 0 5f
* l26: itasc_dcvs_ao21_1 after xor2: C falls, G = 0, P = 1
Vl26_vpwr l26_vpwr 0 1.8
Vl26_a l26_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl26_a_n l26_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl26_driver l26_a l26_a_n 0 l26_vpwr 0 0 l26_vpwr l26_vpwr l26_in l26_in_n itasc_dcvs_xor2_1
Xl26_cell l26_in l26_in_n 0 l26_vpwr l26_vpwr 0 0 0 l26_vpwr l26_vpwr l26_x l26_x_n itasc_dcvs_ao21_1
Xl26_next l26_x l26_x_n 0 l26_vpwr l26_vpwr 0 0 0 l26_vpwr l26_vpwr l26_next_x l26_next_x_n itasc_dcvs_ao21_1
Cl26_next_x l26_next_x 0 5f
Cl26_next_x_n l26_next_x_n 0 5f
* l27: itasc_dcvs_ao21_1 after xor2: G rises, C = 0, P = 0
Vl27_vpwr l27_vpwr 0 1.8
Vl27_a l27_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl27_a_n l27_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl27_driver l27_a l27_a_n 0 l27_vpwr 0 0 l27_vpwr l27_vpwr l27_in l27_in_n itasc_dcvs_xor2_1
Xl27_cell 0 l27_vpwr l27_in l27_in_n 0 l27_vpwr 0 0 l27_vpwr l27_vpwr l27_x l27_x_n itasc_dcvs_ao21_1
Xl27_next l27_x l27_x_n 0 l27_vpwr l27_vpwr 0 0 0 l27_vpwr l27_vpwr l27_next_x l27_next_x_n itasc_dcvs_ao21_1
Cl27_next_x l27_next_x 0 5f
Cl27_next_x_n l27_next_x_n 0 5f
* l28: itasc_dcvs_ao21_1 after xor2: G rises, C = 0, P = 1
Vl28_vpwr l28_vpwr 0 1.8
Vl28_a l28_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl28_a_n l28_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl28_driver l28_a l28_a_n 0 l28_vpwr 0 0 l28_vpwr l28_vpwr l28_in l28_in_n itasc_dcvs_xor2_1
Xl28_cell 0 l28_vpwr l28_in l28_in_n l28_vpwr 0 0 0 l28_vpwr l28_vpwr l28_x l28_x_n itasc_dcvs_ao21_1
Xl28_next l28_x l28_x_n 0 l28_vpwr l28_vpwr 0 0 0 l28_vpwr l28_vpwr l28_next_x l28_next_x_n itasc_dcvs_ao21_1
Cl28_next_x l28_next_x 0 5f
Cl28_next_x_n l28_next_x_n 0 5f
* l29: itasc_dcvs_ao21_1 after xor2: G rises, C = 1, P = 0
Vl29_vpwr l29_vpwr 0 1.8
Vl29_a l29_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl29_a_n l29_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl29_driver l29_a l29_a_n 0 l29_vpwr 0 0 l29_vpwr l29_vpwr l29_in l29_in_n itasc_dcvs_xor2_1
Xl29_cell l29_vpwr 0 l29_in l29_in_n 0 l29_vpwr 0 0 l29_vpwr l29_vpwr l29_x l29_x_n itasc_dcvs_ao21_1
Xl29_next l29_x l29_x_n 0 l29_vpwr l29_vpwr 0 0 0 l29_vpwr l29_vpwr l29_next_x l29_next_x_n itasc_dcvs_ao21_1
Cl29_next_x l29_next_x 0 5f
Cl29_next_x_n l29_next_x_n 0 5f
* l30: itasc_dcvs_ao21_1 after xor2: G falls, C = 0, P = 0
Vl30_vpwr l30_vpwr 0 1.8
Vl30_a l30_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl30_a_n l30_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl30_driver l30_a l30_a_n 0 l30_vpwr 0 0 l30_vpwr l30_vpwr l30_in l30_in_n itasc_dcvs_xor2_1
Xl30_cell 0 l30_vpwr l30_in l30_in_n 0 l30_vpwr 0 0 l30_vpwr l30_vpwr l30_x l30_x_n itasc_dcvs_ao21_1
Xl30_next l30_x l30_x_n 0 l30_vpwr l30_vpwr 0 0 0 l30_vpwr l30_vpwr l30_next_x l30_next_x_n itasc_dcvs_ao21_1
Cl30_next_x l30_next_x 0 5f
Cl30_next_x_n l30_next_x_n 0 5f
* l31: itasc_dcvs_ao21_1 after xor2: G falls, C = 0, P = 1
Vl31_vpwr l31_vpwr 0 1.8
Vl31_a l31_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl31_a_n l31_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl31_driver l31_a l31_a_n 0 l31_vpwr 0 0 l31_vpwr l31_vpwr l31_in l31_in_n itasc_dcvs_xor2_1
Xl31_cell 0 l31_vpwr l31_in l31_in_n l31_vpwr 0 0 0 l31_vpwr l31_vpwr l31_x l31_x_n itasc_dcvs_ao21_1
Xl31_next l31_x l31_x_n 0 l31_vpwr l31_vpwr 0 0 0 l31_vpwr l31_vpwr l31_next_x l31_next_x_n itasc_dcvs_ao21_1
Cl31_next_x l31_next_x 0 5f
Cl31_next_x_n l31_next_x_n 0 5f
* l32: itasc_dcvs_ao21_1 after xor2: G falls, C = 1, P = 0
Vl32_vpwr l32_vpwr 0 1.8
Vl32_a l32_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl32_a_n l32_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl32_driver l32_a l32_a_n 0 l32_vpwr 0 0 l32_vpwr l32_vpwr l32_in l32_in_n itasc_dcvs_xor2_1
Xl32_cell l32_vpwr 0 l32_in l32_in_n 0 l32_vpwr 0 0 l32_vpwr l32_vpwr l32_x l32_x_n itasc_dcvs_ao21_1
Xl32_next l32_x l32_x_n 0 l32_vpwr l32_vpwr 0 0 0 l32_vpwr l32_vpwr l32_next_x l32_next_x_n itasc_dcvs_ao21_1
Cl32_next_x l32_next_x 0 5f
Cl32_next_x_n l32_next_x_n 0 5f
* l33: itasc_dcvs_ao21_1 after xor2: P rises, C = 1, G = 0
Vl33_vpwr l33_vpwr 0 1.8
Vl33_a l33_a 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Vl33_a_n l33_a_n 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Xl33_driver l33_a l33_a_n 0 l33_vpwr 0 0 l33_vpwr l33_vpwr l33_in l33_in_n itasc_dcvs_xor2_1
Xl33_cell l33_vpwr 0 0 l33_vpwr l33_in l33_in_n 0 0 l33_vpwr l33_vpwr l33_x l33_x_n itasc_dcvs_ao21_1
Xl33_next l33_x l33_x_n 0 l33_vpwr l33_vpwr 0 0 0 l33_vpwr l33_vpwr l33_next_x l33_next_x_n itasc_dcvs_ao21_1
Cl33_next_x l33_next_x 0 5f
Cl33_next_x_n l33_next_x_n 0 5f
* l34: itasc_dcvs_ao21_1 after xor2: P falls, C = 1, G = 0
Vl34_vpwr l34_vpwr 0 1.8
Vl34_a l34_a 0 PWL(0 1.8 1e-10 1.8 1.5e-10 0)
Vl34_a_n l34_a_n 0 PWL(0 0 1e-10 0 1.5e-10 1.8)
Xl34_driver l34_a l34_a_n 0 l34_vpwr 0 0 l34_vpwr l34_vpwr l34_in l34_in_n itasc_dcvs_xor2_1
Xl34_cell l34_vpwr 0 0 l34_vpwr l34_in l34_in_n 0 0 l34_vpwr l34_vpwr l34_x l34_x_n itasc_dcvs_ao21_1
Xl34_next l34_x l34_x_n 0 l34_vpwr l34_vpwr 0 0 0 l34_vpwr l34_vpwr l34_next_x l34_next_x_n itasc_dcvs_ao21_1
Cl34_next_x l34_next_x 0 5f
Cl34_next_x_n l34_next_x_n 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2e-12 1.6e-09 0 2e-12
wrdata l1_xor2_a_rise_b0.txt v(l1_in) v(l1_in_n) v(l1_x) v(l1_x_n)
wrdata l2_xor2_a_rise_b1.txt v(l2_in) v(l2_in_n) v(l2_x) v(l2_x_n)
wrdata l3_xor2_a_fall_b0.txt v(l3_in) v(l3_in_n) v(l3_x) v(l3_x_n)
wrdata l4_xor2_a_fall_b1.txt v(l4_in) v(l4_in_n) v(l4_x) v(l4_x_n)
wrdata l5_xor2_b_rise_a0.txt v(l5_in) v(l5_in_n) v(l5_x) v(l5_x_n)
wrdata l6_xor2_b_rise_a1.txt v(l6_in) v(l6_in_n) v(l6_x) v(l6_x_n)
wrdata l7_xor2_b_fall_a0.txt v(l7_in) v(l7_in_n) v(l7_x) v(l7_x_n)
wrdata l8_xor2_b_fall_a1.txt v(l8_in) v(l8_in_n) v(l8_x) v(l8_x_n)
wrdata l25_xor2_c_rise_g0p1.txt v(l25_in) v(l25_in_n) v(l25_x) v(l25_x_n)
wrdata l26_xor2_c_fall_g0p1.txt v(l26_in) v(l26_in_n) v(l26_x) v(l26_x_n)
wrdata l27_xor2_g_rise_c0p0.txt v(l27_in) v(l27_in_n) v(l27_x) v(l27_x_n)
wrdata l28_xor2_g_rise_c0p1.txt v(l28_in) v(l28_in_n) v(l28_x) v(l28_x_n)
wrdata l29_xor2_g_rise_c1p0.txt v(l29_in) v(l29_in_n) v(l29_x) v(l29_x_n)
wrdata l30_xor2_g_fall_c0p0.txt v(l30_in) v(l30_in_n) v(l30_x) v(l30_x_n)
wrdata l31_xor2_g_fall_c0p1.txt v(l31_in) v(l31_in_n) v(l31_x) v(l31_x_n)
wrdata l32_xor2_g_fall_c1p0.txt v(l32_in) v(l32_in_n) v(l32_x) v(l32_x_n)
wrdata l33_xor2_p_rise_c1g0.txt v(l33_in) v(l33_in_n) v(l33_x) v(l33_x_n)
wrdata l34_xor2_p_fall_c1g0.txt v(l34_in) v(l34_in_n) v(l34_x) v(l34_x_n)
.endc
.end
