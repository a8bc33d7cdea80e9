golockin-column: one drawn pixel with readout and bias, an unmodulated frame and a 1% frame in steady state

.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=50n depth=0.01
.param period=500n start=50u frame={202*period}
* The sequencer holds the pixel in reset until start, while the photoreceptor settles;
* released earlier, the photoreceptor still moves enough to rail the stage in frame 0,
* and the buckets and the pseudo-resistor carry that into the next frames. Frame 0 gives frame 1 a readout before it, as every frame of a running
* column has. Frame 1 is unmodulated, frame 2 carries the modulation from its first
* integrated quadrant.
.param t0={start+2*frame+8*period}
.param tstop={start+2*frame+148*period+50n}

* A charge tolerance of 1 pC, a hundred times the default, took 45% off the run time
* and moved I and Q by under 0.2%.
.option chgtol=1e-12

.include sequencer_drive.inc
* The column's sg13g2_buf_1 drivers are simulated as their output stage, the two devices
* of sg13g2_inv_1, fed by an inverting bridge: the first stage's small internal node
* cost half of this bench's CPU time, and the readings moved by under 0.3% of the signal.
alines [col_rst_d bsel4_d bsel3_d bsel2_d bsel1_d rst_d shr4_d shr3_d shr2_d shr1_d trk4_d trk3_d trk2_d trk1_d] [col_rst bsel4 bsel3 bsel2 bsel1 rst shr4 shr3 shr2 shr1 trk4 trk3 trk2 trk1] logic_inverted
.model logic_inverted dac_bridge out_low={vdd_logic} out_high=0 t_rise=1n t_fall=1n
asel [sel0_d] [sel0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n
.include ../build/extracted/pixel_reduced.spice
.include ../build/extracted/pixel_neighbours.spice

* LINE DRIVERS AND LOADS
* Each line carries the run from its driver, as in the column, and the seven pixels not
* simulated here (pixel_neighbours below).
Xdrive_trk1 trk1_line trk1 vdd_logic 0 sg13g2_inv_1
Xdrive_trk2 trk2_line trk2 vdd_logic 0 sg13g2_inv_1
Xdrive_trk3 trk3_line trk3 vdd_logic 0 sg13g2_inv_1
Xdrive_trk4 trk4_line trk4 vdd_logic 0 sg13g2_inv_1
Xdrive_shr1 shr1_line shr1 vdd_logic 0 sg13g2_inv_1
Xdrive_shr2 shr2_line shr2 vdd_logic 0 sg13g2_inv_1
Xdrive_shr3 shr3_line shr3 vdd_logic 0 sg13g2_inv_1
Xdrive_shr4 shr4_line shr4 vdd_logic 0 sg13g2_inv_1
Xdrive_rst rst_line rst vdd_logic 0 sg13g2_inv_1
Xdrive_bsel1 bsel1_line bsel1 vdd_logic 0 sg13g2_inv_1
Xdrive_bsel2 bsel2_line bsel2 vdd_logic 0 sg13g2_inv_1
Xdrive_bsel3 bsel3_line bsel3 vdd_logic 0 sg13g2_inv_1
Xdrive_bsel4 bsel4_line bsel4 vdd_logic 0 sg13g2_inv_1
Xdrive_col_rst col_rst_line col_rst vdd_logic 0 sg13g2_inv_1
Xdrive_sel0 sel_n0 sel0 vdd_logic 0 sg13g2_inv_1
Xdrive_sel_p0 sel_p0 sel_n0 vdd_logic 0 sg13g2_inv_1
XWtrk1 trk1_line 0 cparasitic c=5f
XWtrk2 trk2_line 0 cparasitic c=5f
XWtrk3 trk3_line 0 cparasitic c=5f
XWtrk4 trk4_line 0 cparasitic c=5f
XWshr1 shr1_line 0 cparasitic c=5f
XWshr2 shr2_line 0 cparasitic c=5f
XWshr3 shr3_line 0 cparasitic c=5f
XWshr4 shr4_line 0 cparasitic c=5f
XWrst rst_line 0 cparasitic c=5f
XWbsel1 bsel1_line 0 cparasitic c=5f
XWbsel2 bsel2_line 0 cparasitic c=5f
XWbsel3 bsel3_line 0 cparasitic c=5f
XWbsel4 bsel4_line 0 cparasitic c=5f
XWcol_rst col_rst_line 0 cparasitic c=5f
* The drain junctions of the seven pixel selects not simulated here
XWcol col 0 cparasitic c=20f

* PHOTODIODE
Bph pd 0 I={iref}*(1+{depth}*u(time-{t0})*cos(2*pi*5e5*(time-{t0})))
Cpd pd 0 0.5p

Xbias iref rst_n vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
Xpixel pd col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p0 sel_n0 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd 0 pixel_drawn
Xreadout col out col_rst_line vbp_col vdd 0 readout
XWline col 0 cparasitic c=150f ; the column line, eight pixel pitches, as the column bench's view estimates it (benches/column_estimate.inc)

* THE SEVEN OTHER PIXELS
* Their wiring on the column's lines, with every coupling from a column line or col to a
* shared line seven times, since one pixel alone puts only an eighth of the column's
* charge on the shared lines. Their photoreceptors load vbp_pr and vref_pr, their OTA
* tails vbn_ota (drains to vdd), and their common-mode samples vcm and rst, so that the
* lines settle as they do in the column. The rest of their gain stages loads no line, and
* their switch gates, under 0.5 fF a line each, are left out.
Xneighbours bsel1_line bsel2_line bsel3_line bsel4_line col_rst_line rst_line shr1_line shr2_line shr3_line shr4_line trk1_line trk2_line trk3_line trk4_line col vbn_ota vbp_pr vcm vref_pr 0 pixel_neighbours
XWvcm vcm 0 cparasitic c=5f
XWvref_pr vref_pr 0 cparasitic c=5f
XWvbp_pr vbp_pr 0 cparasitic c=5f
XWvbn_ota vbn_ota 0 cparasitic c=5f
Iph1 pd1 0 {iref}
Cpd1 pd1 0 0.5p
Xpr1 pd1 vpr1 vpr1 vbp_pr vref_pr vdd 0 photoreceptor
XMtail1 vdd vbn_ota 0 0 sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u
XMsample1 vcm rst_line vplus1 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold1 vplus1 0 cap_cmim w=8.16u l=8.16u
Iph2 pd2 0 {iref}
Cpd2 pd2 0 0.5p
Xpr2 pd2 vpr2 vpr2 vbp_pr vref_pr vdd 0 photoreceptor
XMtail2 vdd vbn_ota 0 0 sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u
XMsample2 vcm rst_line vplus2 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold2 vplus2 0 cap_cmim w=8.16u l=8.16u
Iph3 pd3 0 {iref}
Cpd3 pd3 0 0.5p
Xpr3 pd3 vpr3 vpr3 vbp_pr vref_pr vdd 0 photoreceptor
XMtail3 vdd vbn_ota 0 0 sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u
XMsample3 vcm rst_line vplus3 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold3 vplus3 0 cap_cmim w=8.16u l=8.16u
Iph4 pd4 0 {iref}
Cpd4 pd4 0 0.5p
Xpr4 pd4 vpr4 vpr4 vbp_pr vref_pr vdd 0 photoreceptor
XMtail4 vdd vbn_ota 0 0 sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u
XMsample4 vcm rst_line vplus4 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold4 vplus4 0 cap_cmim w=8.16u l=8.16u
Iph5 pd5 0 {iref}
Cpd5 pd5 0 0.5p
Xpr5 pd5 vpr5 vpr5 vbp_pr vref_pr vdd 0 photoreceptor
XMtail5 vdd vbn_ota 0 0 sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u
XMsample5 vcm rst_line vplus5 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold5 vplus5 0 cap_cmim w=8.16u l=8.16u
Iph6 pd6 0 {iref}
Cpd6 pd6 0 0.5p
Xpr6 pd6 vpr6 vpr6 vbp_pr vref_pr vdd 0 photoreceptor
XMtail6 vdd vbn_ota 0 0 sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u
XMsample6 vcm rst_line vplus6 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold6 vplus6 0 cap_cmim w=8.16u l=8.16u
Iph7 pd7 0 {iref}
Cpd7 pd7 0 0.5p
Xpr7 pd7 vpr7 vpr7 vbp_pr vref_pr vdd 0 photoreceptor
XMtail7 vdd vbn_ota 0 0 sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u
XMsample7 vcm rst_line vplus7 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XChold7 vplus7 0 cap_cmim w=8.16u l=8.16u
XCload out 0 cap_cmim w=11.5u l=11.5u ; 200 fF of the column converter

* LINE RIPPLE PROBES
* The 500 kHz part of vbp_pr and vref_pr over 32 modulation cycles of the unmodulated
* frame's integrate, as the products with a cosine and a sine
.param t1={start+frame+8*period}
* Each line is high-passed first (20 us, behind a buffer that draws no current): the
* product of its DC level with the cosine integrated to an error that followed the time steps.
Ehp_pr hp_pr_in 0 vbp_pr 0 1
Chp_pr hp_pr_in hp_pr 1n
Rhp_pr hp_pr 0 20k
Ehp_ref hp_ref_in 0 vref_pr 0 1
Chp_ref hp_ref_in hp_ref 1n
Rhp_ref hp_ref 0 20k
Bripple_pr_cos ripple_pr_cos 0 V=v(hp_pr)*cos(2*pi*5e5*(time-{t1}))
Bripple_pr_sin ripple_pr_sin 0 V=v(hp_pr)*sin(2*pi*5e5*(time-{t1}))
Bripple_ref_cos ripple_ref_cos 0 V=v(hp_ref)*cos(2*pi*5e5*(time-{t1}))
Bripple_ref_sin ripple_ref_sin 0 V=v(hp_ref)*sin(2*pi*5e5*(time-{t1}))

.save v(out) v(ripple_pr_cos) v(ripple_pr_sin) v(ripple_ref_cos) v(ripple_ref_sin)
* A maximum step of 50 ns against 20 ns moved the gain by 0.07% and the residual by
* 0.08 points (ss_cold, sample 1).
.tran 5n {tstop} 0 50n

* READINGS
* Bucket k of pixel 0 is read from period 138+2(k-1) and ends two periods later: z in
* frame 0, u in frame 1, m in frame 2.
.meas tran z_1 find v(out) at={start+140*period-10n}
.meas tran z_2 find v(out) at={start+142*period-10n}
.meas tran z_3 find v(out) at={start+144*period-10n}
.meas tran z_4 find v(out) at={start+146*period-10n}
.meas tran u_1 find v(out) at={start+frame+140*period-10n}
.meas tran u_2 find v(out) at={start+frame+142*period-10n}
.meas tran u_3 find v(out) at={start+frame+144*period-10n}
.meas tran u_4 find v(out) at={start+frame+146*period-10n}
.meas tran m_1 find v(out) at={start+2*frame+140*period-10n}
.meas tran m_2 find v(out) at={start+2*frame+142*period-10n}
.meas tran m_3 find v(out) at={start+2*frame+144*period-10n}
.meas tran m_4 find v(out) at={start+2*frame+146*period-10n}

* LINE RIPPLE
.meas tran pr_cos integ v(ripple_pr_cos) from={t1} to={t1+128*period}
.meas tran pr_sin integ v(ripple_pr_sin) from={t1} to={t1+128*period}
.meas tran ref_cos integ v(ripple_ref_cos) from={t1} to={t1+128*period}
.meas tran ref_sin integ v(ripple_ref_sin) from={t1} to={t1+128*period}
.meas tran vbp_pr_ripple_uv param='1e6*2/64e-6*sqrt(pr_cos*pr_cos+pr_sin*pr_sin)'
.meas tran vref_pr_ripple_uv param='1e6*2/64e-6*sqrt(ref_cos*ref_cos+ref_sin*ref_sin)'

.end
