.subckt tile pd0 pd1 pd2 pd3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4 col_rst vcm vref_pr vbp_pr vbn_ota vdd vss
Xpixel0 pd0 col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4 sel0 sel_n0 col_rst vcm vref_pr vbp_pr vbn_ota vdd vss pixel
Xpixel1 pd1 col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4 sel1 sel_n1 col_rst vcm vref_pr vbp_pr vbn_ota vdd vss pixel
Xpixel2 pd2 col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4 sel2 sel_n2 col_rst vcm vref_pr vbp_pr vbn_ota vdd vss pixel
Xpixel3 pd3 col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4 sel3 sel_n3 col_rst vcm vref_pr vbp_pr vbn_ota vdd vss pixel
.ends tile
