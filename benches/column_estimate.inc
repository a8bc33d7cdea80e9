* The column as the column bench simulates it: the reduced extraction of the drawn pixel
* (pixel_drawn) and the estimated wire loads from the drivers to the array.
* cells/column.spice is the drawn column's LVS reference.

.subckt column pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 out trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst col_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bsel1 bsel2 bsel3 bsel4 iref rst_n vdd vdd_logic vss

* LINE DRIVERS
Xdrive_trk1 trk1_line trk1 vdd_logic vss sg13g2_buf_1
Xdrive_trk2 trk2_line trk2 vdd_logic vss sg13g2_buf_1
Xdrive_trk3 trk3_line trk3 vdd_logic vss sg13g2_buf_1
Xdrive_trk4 trk4_line trk4 vdd_logic vss sg13g2_buf_1
Xdrive_shr1 shr1_line shr1 vdd_logic vss sg13g2_buf_1
Xdrive_shr2 shr2_line shr2 vdd_logic vss sg13g2_buf_1
Xdrive_shr3 shr3_line shr3 vdd_logic vss sg13g2_buf_1
Xdrive_shr4 shr4_line shr4 vdd_logic vss sg13g2_buf_1
Xdrive_rst rst_line rst vdd_logic vss sg13g2_buf_1
Xdrive_bsel1 bsel1_line bsel1 vdd_logic vss sg13g2_buf_1
Xdrive_bsel2 bsel2_line bsel2 vdd_logic vss sg13g2_buf_1
Xdrive_bsel3 bsel3_line bsel3 vdd_logic vss sg13g2_buf_1
Xdrive_bsel4 bsel4_line bsel4 vdd_logic vss sg13g2_buf_1
Xdrive_col_rst col_rst_line col_rst vdd_logic vss sg13g2_buf_1
Xdrive_sel0 sel_n0 sel0 vdd_logic vss sg13g2_inv_1
Xdrive_sel1 sel_n1 sel1 vdd_logic vss sg13g2_inv_1
Xdrive_sel2 sel_n2 sel2 vdd_logic vss sg13g2_inv_1
Xdrive_sel3 sel_n3 sel3 vdd_logic vss sg13g2_inv_1
Xdrive_sel4 sel_n4 sel4 vdd_logic vss sg13g2_inv_1
Xdrive_sel5 sel_n5 sel5 vdd_logic vss sg13g2_inv_1
Xdrive_sel6 sel_n6 sel6 vdd_logic vss sg13g2_inv_1
Xdrive_sel7 sel_n7 sel7 vdd_logic vss sg13g2_inv_1
Xdrive_sel_p0 sel_p0 sel_n0 vdd_logic vss sg13g2_inv_1
Xdrive_sel_p1 sel_p1 sel_n1 vdd_logic vss sg13g2_inv_1
Xdrive_sel_p2 sel_p2 sel_n2 vdd_logic vss sg13g2_inv_1
Xdrive_sel_p3 sel_p3 sel_n3 vdd_logic vss sg13g2_inv_1
Xdrive_sel_p4 sel_p4 sel_n4 vdd_logic vss sg13g2_inv_1
Xdrive_sel_p5 sel_p5 sel_n5 vdd_logic vss sg13g2_inv_1
Xdrive_sel_p6 sel_p6 sel_n6 vdd_logic vss sg13g2_inv_1
Xdrive_sel_p7 sel_p7 sel_n7 vdd_logic vss sg13g2_inv_1

* LINE LOADS
* Inside the array the lines are the pixels' own Metal4, which the extracted pixel
* carries. What is left is the run from the drivers to the first pixel, about 30 um.
XWtrk1 trk1_line vss cparasitic c=5f
XWtrk2 trk2_line vss cparasitic c=5f
XWtrk3 trk3_line vss cparasitic c=5f
XWtrk4 trk4_line vss cparasitic c=5f
XWshr1 shr1_line vss cparasitic c=5f
XWshr2 shr2_line vss cparasitic c=5f
XWshr3 shr3_line vss cparasitic c=5f
XWshr4 shr4_line vss cparasitic c=5f
XWrst rst_line vss cparasitic c=5f
XWbsel1 bsel1_line vss cparasitic c=5f
XWbsel2 bsel2_line vss cparasitic c=5f
XWbsel3 bsel3_line vss cparasitic c=5f
XWbsel4 bsel4_line vss cparasitic c=5f
XWcol_rst col_rst_line vss cparasitic c=5f
XWvcm vcm vss cparasitic c=5f
XWvref_pr vref_pr vss cparasitic c=5f
XWvbp_pr vbp_pr vss cparasitic c=5f
XWvbn_ota vbn_ota vss cparasitic c=5f

* COLUMN LINE
XWcol col vss cparasitic c=150f ; eight pixel pitches of wire, estimated until the column bench simulates the drawn column

Xbias iref rst_n vbp_pr vref_pr vcm vbn_ota vbp_col vdd vss bias
Xreadout col out col_rst_line vbp_col vdd vss readout

* PIXELS
Xpixel0 pd0 col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p0 sel_n0 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd vss pixel_drawn
Xpixel1 pd1 col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p1 sel_n1 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd vss pixel_drawn
Xpixel2 pd2 col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p2 sel_n2 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd vss pixel_drawn
Xpixel3 pd3 col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p3 sel_n3 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd vss pixel_drawn
Xpixel4 pd4 col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p4 sel_n4 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd vss pixel_drawn
Xpixel5 pd5 col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p5 sel_n5 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd vss pixel_drawn
Xpixel6 pd6 col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p6 sel_n6 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd vss pixel_drawn
Xpixel7 pd7 col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p7 sel_n7 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd vss pixel_drawn

.ends
