* PIXEL FROM ITS BLOCKS
* The pixel's four blocks wired as in cells/pixel.spice, with the wire loads that the
* extracted pixel shows on vpr, vsum and vamp. The pixel bench, whose rows judge the
* transistors over 16 mismatch samples at each corner, uses it in place of the
* extraction. Every other bench that holds a pixel simulates the extraction.
.subckt pixel_blocks pd col trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst bsel1 bsel2 bsel3 bsel4 sel sel_n col_rst vcm vref_pr vbp_pr vbn_ota vdd vss
Xphotoreceptor pd vpr vpr vbp_pr vref_pr vdd vss photoreceptor
Xgain vpr vamp vsum vsum vcm rst vbn_ota vdd vss gain_stage
Xdemodulator vamp trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 b1 b2 b3 b4 vss demodulator
Xfollower b1 b2 b3 b4 bsel1 bsel2 bsel3 bsel4 sel sel_n col_rst vcm col vdd vss follower
XWvsum_vpr vsum vpr cparasitic c=8f
XWvsum_vamp vsum vamp cparasitic c=2f
XWvsum vsum vss cparasitic c=5f
XWvpr vpr vss cparasitic c=26f
XWvamp_vpr vamp vpr cparasitic c=4f
XWvamp vamp vss cparasitic c=13f
.ends
