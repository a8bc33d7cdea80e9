model: alpha and tracking of one bucket, driven by the gain stage through the kit's line drivers

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param iref=@IREF@ ibias=50n step=10m level={4*vdd/9}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Ibias vdd iref {ibias}
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f

* OPERATING POINT
.include @IDLE_LEVEL@
.option rshunt=1e13
.nodeset v(vamp)={4*vdd/9} v(vsum)={4*vdd/9}

* FRONT END
Iph pd 0 {iref}
Cpd pd 0 0.5p
Xphotoreceptor pd vpr vpr vbp_pr vref_pr vdd 0 photoreceptor
Xgain vpr vamp vsum vsum vcm idle vbn_ota vdd 0 gain_stage
Xdemodulator vamp trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line b1 b2 b3 b4 0 demodulator

* WIRE LOADS OF THE EXTRACTED PIXEL
@WIRES@

* LINES
* Cs of buckets 1 and 2 start 10 mV above and below 4/9 vdd, near vamp, and each tracks
* once, a microsecond apart. Cs of buckets 3 and 4 start 10 mV above and below their Ci,
* and each shares once. The differences cancel the switches' own charge.
Vtrk1 trk1 0 PULSE(0 {vdd_logic} 2.249u 1n 1n 249n 10u)
Vtrk2 trk2 0 PULSE(0 {vdd_logic} 3.249u 1n 1n 249n 10u)
Vtrk3 trk3 0 0
Vtrk4 trk4 0 0
Vshr1 shr1 0 0
Vshr2 shr2 0 0
Vshr3 shr3 0 PULSE(0 {vdd_logic} 4.249u 1n 1n 249n 10u)
Vshr4 shr4 0 PULSE(0 {vdd_logic} 5.249u 1n 1n 249n 10u)
Xdrive_trk1 trk1_line trk1 vdd_logic 0 sg13g2_buf_1
Xdrive_trk2 trk2_line trk2 vdd_logic 0 sg13g2_buf_1
Xdrive_trk3 trk3_line trk3 vdd_logic 0 sg13g2_buf_1
Xdrive_trk4 trk4_line trk4 vdd_logic 0 sg13g2_buf_1
Xdrive_shr1 shr1_line shr1 vdd_logic 0 sg13g2_buf_1
Xdrive_shr2 shr2_line shr2 vdd_logic 0 sg13g2_buf_1
Xdrive_shr3 shr3_line shr3 vdd_logic 0 sg13g2_buf_1
Xdrive_shr4 shr4_line shr4 vdd_logic 0 sg13g2_buf_1
XWtrk1 trk1_line 0 cparasitic c=28f
XWtrk2 trk2_line 0 cparasitic c=28f
XWtrk3 trk3_line 0 cparasitic c=28f
XWtrk4 trk4_line 0 cparasitic c=28f
XWshr1 shr1_line 0 cparasitic c=28f
XWshr2 shr2_line 0 cparasitic c=28f
XWshr3 shr3_line 0 cparasitic c=28f
XWshr4 shr4_line 0 cparasitic c=28f
.ic v(xdemodulator.s1)={level+step} v(xdemodulator.s2)={level-step} v(b1)={level} v(b2)={level}
.ic v(xdemodulator.s3)={level+step} v(xdemodulator.s4)={level-step} v(b3)={level} v(b4)={level}

.control
set num_threads=1
tran 1n 6u 0 2n
meas tran vamp_1 find v(vamp) at=2.24u
meas tran s1_start find v(xdemodulator.s1) at=2.24u
meas tran s1_end find v(xdemodulator.s1) at=2.6u
meas tran vamp_2 find v(vamp) at=3.24u
meas tran s2_start find v(xdemodulator.s2) at=3.24u
meas tran s2_end find v(xdemodulator.s2) at=3.6u
meas tran s3_start find v(xdemodulator.s3) at=4.24u
meas tran b3_start find v(b3) at=4.24u
meas tran b3_end find v(b3) at=4.6u
meas tran s4_start find v(xdemodulator.s4) at=5.24u
meas tran b4_start find v(b4) at=5.24u
meas tran b4_end find v(b4) at=5.6u
.endc
.end
