golockin-column: read settling of the column line, drawn readout with the bias block and one selected follower

.param vdd=1.2 vdd_logic=1.2 ibias=50n
.param level={4*vdd/9} swing=1.2m period=500n start=2u

* SUPPLIES AND REFERENCE
* The bias block runs released (rst_n at vdd) from its operating point, so its filtered
* lines start settled.
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}
Ibias vdd iref {ibias}
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
XWvcm vcm 0 cparasitic c=5f
XWvbp_pr vbp_pr 0 cparasitic c=5f
XWvref_pr vref_pr 0 cparasitic c=5f
XWvbn_ota vbn_ota 0 cparasitic c=5f

* BUCKETS
* A 1% pixel at 0 degrees: Q = b3 - b1 gives the 2.4 mV response, I = b4 - b2 nothing.
XCI1 b1 0 cap_cmim w=31.62u l=31.62u
XCI2 b2 0 cap_cmim w=31.62u l=31.62u
XCI3 b3 0 cap_cmim w=31.62u l=31.62u
XCI4 b4 0 cap_cmim w=31.62u l=31.62u
.ic v(b1)={level+swing} v(b2)={level} v(b3)={level-swing} v(b4)={level}

* COLUMN
Xfollower b1 b2 b3 b4 bsel1_line bsel2_line bsel3_line bsel4_line sel_p sel_n col_rst_line vcm col vdd 0 follower
Xreadout col out col_rst_line vbp_col vdd 0 readout
XWcol col 0 cparasitic c=150f ; the column line, as the column bench's view estimates it (benches/column_estimate.inc)
XWselects col 0 cparasitic c=20f ; drain junctions of the seven pixel selects not simulated
XCload out 0 cap_cmim w=11.5u l=11.5u ; 200 fF of the column converter

* LINES
* The pixel is read as the sequencer reads it from start: for bucket k, the column reset
* in the second half of period 2k-2 and the bucket select through period 2k-1, with the
* pixel selected from the first column reset. The first read starts from the idle line
* at vdd, the others from the previous reading. Each line carries the 5 fF run from its
* driver, as in the column; the other pixels' loads on the lines are left out, since they
* only slow edges that end more than 400 ns before a sample.
Vcol_rst col_rst 0 PULSE(0 {vdd_logic} {start+period/2-0.5n} 1n 1n {period/2-1n} {2*period})
Vsel sel 0 PULSE(0 {vdd_logic} {start+period/2-0.5n} 1n 1n {7.5*period-1n} 20u)
Vbsel1 bsel1 0 PULSE(0 {vdd_logic} {start+period-0.5n} 1n 1n {period-1n} 20u)
Vbsel2 bsel2 0 PULSE(0 {vdd_logic} {start+3*period-0.5n} 1n 1n {period-1n} 20u)
Vbsel3 bsel3 0 PULSE(0 {vdd_logic} {start+5*period-0.5n} 1n 1n {period-1n} 20u)
Vbsel4 bsel4 0 PULSE(0 {vdd_logic} {start+7*period-0.5n} 1n 1n {period-1n} 20u)
Xdrive_col_rst col_rst_line col_rst vdd_logic 0 sg13g2_buf_1
Xdrive_bsel1 bsel1_line bsel1 vdd_logic 0 sg13g2_buf_1
Xdrive_bsel2 bsel2_line bsel2 vdd_logic 0 sg13g2_buf_1
Xdrive_bsel3 bsel3_line bsel3 vdd_logic 0 sg13g2_buf_1
Xdrive_bsel4 bsel4_line bsel4 vdd_logic 0 sg13g2_buf_1
Xdrive_sel sel_n sel vdd_logic 0 sg13g2_inv_1
Xdrive_sel_p sel_p sel_n vdd_logic 0 sg13g2_inv_1
XWcol_rst col_rst_line 0 cparasitic c=5f
XWbsel1 bsel1_line 0 cparasitic c=5f
XWbsel2 bsel2_line 0 cparasitic c=5f
XWbsel3 bsel3_line 0 cparasitic c=5f
XWbsel4 bsel4_line 0 cparasitic c=5f

.save v(out) v(col)
.tran 1n {start+8*period+20n} 0 2n

* READINGS
* out at the end of each read and 50 ns before it, as the column bench reads them
.meas tran read_1 find v(out) at={start+2*period-10n}
.meas tran read_2 find v(out) at={start+4*period-10n}
.meas tran read_3 find v(out) at={start+6*period-10n}
.meas tran read_4 find v(out) at={start+8*period-10n}
.meas tran early_1 find v(out) at={start+2*period-60n}
.meas tran early_2 find v(out) at={start+4*period-60n}
.meas tran early_3 find v(out) at={start+6*period-60n}
.meas tran early_4 find v(out) at={start+8*period-60n}
.meas tran read_settling_uv param='1e6*max(max(abs(read_1-early_1), abs(read_2-early_2)), max(abs(read_3-early_3), abs(read_4-early_4)))'

* Batch mode runs this section before the .tran above
.control
set num_threads=1
.endc

.end
