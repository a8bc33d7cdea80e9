.subckt tile pd0 pd1 pd2 pd3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 col_left trk1_left trk2_left trk3_left trk4_left shr1_left shr2_left shr3_left shr4_left rst_left bsel1_left bsel2_left bsel3_left bsel4_left col_rst_left vcm_left vref_pr_left vbp_pr_left vbn_ota_left col_right trk1_right trk2_right trk3_right trk4_right shr1_right shr2_right shr3_right shr4_right rst_right bsel1_right bsel2_right bsel3_right bsel4_right col_rst_right vcm_right vref_pr_right vbp_pr_right vbn_ota_right vdd vss
Xpixel0 pd0 col_left trk1_left trk2_left trk3_left trk4_left shr1_left shr2_left shr3_left shr4_left rst_left bsel1_left bsel2_left bsel3_left bsel4_left sel0 sel_n0 col_rst_left vcm_left vref_pr_left vbp_pr_left vbn_ota_left vdd vss pixel
Xpixel1 pd1 col_right trk1_right trk2_right trk3_right trk4_right shr1_right shr2_right shr3_right shr4_right rst_right bsel1_right bsel2_right bsel3_right bsel4_right sel1 sel_n1 col_rst_right vcm_right vref_pr_right vbp_pr_right vbn_ota_right vdd vss pixel
Xpixel2 pd2 col_left trk1_left trk2_left trk3_left trk4_left shr1_left shr2_left shr3_left shr4_left rst_left bsel1_left bsel2_left bsel3_left bsel4_left sel2 sel_n2 col_rst_left vcm_left vref_pr_left vbp_pr_left vbn_ota_left vdd vss pixel
Xpixel3 pd3 col_right trk1_right trk2_right trk3_right trk4_right shr1_right shr2_right shr3_right shr4_right rst_right bsel1_right bsel2_right bsel3_right bsel4_right sel3 sel_n3 col_rst_right vcm_right vref_pr_right vbp_pr_right vbn_ota_right vdd vss pixel
.ends tile
