model: follower and column readout from buckets at known levels

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param iref=@IREF@ ibias=50n step=10m level={4*vdd/9} period=500n start=2u

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Ibias vdd iref {ibias}
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f

* BUCKETS AND READOUT
* The demodulator's switches stay open, so its capacitors hold the levels set below.
Xdemodulator vcm 0 0 0 0 0 0 0 0 b1 b2 b3 b4 0 demodulator
Xfollower b1 b2 b3 b4 bsel1_line bsel2_line bsel3_line bsel4_line sel_p0 sel_n0 col_rst_line vcm col vdd 0 follower
Xreadout col out col_rst_line vbp_col vdd 0 readout
XWline col 0 cparasitic c=150f ; the column line, eight pixel pitches, as the column bench's view estimates it (benches/column_estimate.inc)
XWcol col 0 cparasitic c=20f
XCload out 0 cap_cmim w=11.5u l=11.5u

* WIRE LOADS OF THE EXTRACTED PIXEL
@WIRES@

* LINES
* Pixel 0 is read as the sequencer reads it from start: for bucket k, the column reset
* in the second half of period 2k-2 and the bucket select through period 2k-1, with the
* pixel selected from the first column reset.
Vcol_rst col_rst 0 PULSE(0 {vdd_logic} {start+period/2-0.5n} 1n 1n {period/2-1n} {2*period})
Vsel sel 0 PULSE(0 {vdd_logic} {start+period/2-0.5n} 1n 1n {7.5*period-1n} 20u)
Vbsel1 bsel1 0 PULSE(0 {vdd_logic} {start+period-0.5n} 1n 1n {period-1n} 20u)
Vbsel2 bsel2 0 PULSE(0 {vdd_logic} {start+3*period-0.5n} 1n 1n {period-1n} 20u)
Vbsel3 bsel3 0 PULSE(0 {vdd_logic} {start+5*period-0.5n} 1n 1n {period-1n} 20u)
Vbsel4 bsel4 0 PULSE(0 {vdd_logic} {start+7*period-0.5n} 1n 1n {period-1n} 20u)
Xdrive_bsel1 bsel1_line bsel1 vdd_logic 0 sg13g2_buf_1
Xdrive_bsel2 bsel2_line bsel2 vdd_logic 0 sg13g2_buf_1
Xdrive_bsel3 bsel3_line bsel3 vdd_logic 0 sg13g2_buf_1
Xdrive_bsel4 bsel4_line bsel4 vdd_logic 0 sg13g2_buf_1
Xdrive_col_rst col_rst_line col_rst vdd_logic 0 sg13g2_buf_1
Xdrive_sel0 sel_n0 sel vdd_logic 0 sg13g2_inv_1
Xdrive_sel_p0 sel_p0 sel_n0 vdd_logic 0 sg13g2_inv_1
XWbsel1 bsel1_line 0 cparasitic c=28f
XWbsel2 bsel2_line 0 cparasitic c=28f
XWbsel3 bsel3_line 0 cparasitic c=28f
XWbsel4 bsel4_line 0 cparasitic c=28f
XWcol_rst col_rst_line 0 cparasitic c=28f
.ic v(b1)={level+step} v(b2)={level} v(b3)={level-step} v(b4)={level}
.ic v(xdemodulator.s1)={level} v(xdemodulator.s2)={level} v(xdemodulator.s3)={level} v(xdemodulator.s4)={level}

.control
set num_threads=1
tran 1n 6.1u 0 2n
meas tran bucket_1 find v(b1) at=1.9u
meas tran bucket_2 find v(b2) at=1.9u
meas tran bucket_3 find v(b3) at=1.9u
meas tran read_1 find v(out) at=2.99u
meas tran read_2 find v(out) at=3.99u
meas tran read_3 find v(out) at=4.99u
meas tran read_4 find v(out) at=5.99u
.endc
.end
