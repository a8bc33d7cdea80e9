.subckt pixel pd col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4 sel sel_n col_rst vcm vref_pr vbp_pr vbn_ota vdd vss

Xphotoreceptor pd vpr vpr vbp_pr vref_pr vdd vss photoreceptor
Xgain vpr vamp vsum vsum vcm rst vbn_ota vdd vss gain_stage
Xdemodulator vamp trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 b1 b2 b3 b4 vss demodulator
Xfollower b1 b2 b3 b4 bsel1 bsel2 bsel3 bsel4 sel sel_n col_rst vcm col vdd vss follower

.ends
