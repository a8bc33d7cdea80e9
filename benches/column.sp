golockin-column: whole column with its sequencer, two frames after a held reset from the supply ramp

.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=50n depth=0.01
.param period=500n start=50u frame={202*period}
* The sequencer holds the pixels in reset until start, while the photoreceptors settle.
* Released after 20 us at ss_cold, the stages railed in frame 0 and the buckets were still
* off vcm two frames later.
* The second frame, which follows a readout as every frame of a running column does, is
* judged, and its first integrated quadrant is the phase origin. A frame is 50.5
* modulation cycles, so the first frame reads every phase 180 degrees off.
.param judged={start+frame}
.param t0={judged+8*period}
.param tstop={judged+frame+50n}

* KLU: with eight extracted pixels on the shared lines, the default solver had not
* finished in 40 minutes, and KLU takes about 8.
.option klu
* A charge tolerance of 100 fC, ten times the default, moved the figures by under 0.3%
.option chgtol=1e-13

.include sequencer_drive.inc
alines [col_rst_d bsel4_d bsel3_d bsel2_d bsel1_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d rst_d shr4_d shr3_d shr2_d shr1_d trk4_d trk3_d trk2_d trk1_d] [col_rst bsel4 bsel3 bsel2 bsel1 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rst shr4 shr3 shr2 shr1 trk4 trk3 trk2 trk1] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

.include ../build/extracted/pixel_reduced.spice
.include column_estimate.inc

* PHOTODIODES
* Pixels 0 to 3 carry 1% at 0, 45, 90 and 135 degrees, pixels 4 to 7 no modulation.
Bph0 pd0 0 I={iref}*(1+{depth}*cos(2*pi*5e5*(time-{t0})+0*pi/180))
Cpd0 pd0 0 0.5p
Bph1 pd1 0 I={iref}*(1+{depth}*cos(2*pi*5e5*(time-{t0})+45*pi/180))
Cpd1 pd1 0 0.5p
Bph2 pd2 0 I={iref}*(1+{depth}*cos(2*pi*5e5*(time-{t0})+90*pi/180))
Cpd2 pd2 0 0.5p
Bph3 pd3 0 I={iref}*(1+{depth}*cos(2*pi*5e5*(time-{t0})+135*pi/180))
Cpd3 pd3 0 0.5p
Bph4 pd4 0 I={iref}*(1+0*cos(2*pi*5e5*(time-{t0})+0*pi/180))
Cpd4 pd4 0 0.5p
Bph5 pd5 0 I={iref}*(1+0*cos(2*pi*5e5*(time-{t0})+0*pi/180))
Cpd5 pd5 0 0.5p
Bph6 pd6 0 I={iref}*(1+0*cos(2*pi*5e5*(time-{t0})+0*pi/180))
Cpd6 pd6 0 0.5p
Bph7 pd7 0 I={iref}*(1+0*cos(2*pi*5e5*(time-{t0})+0*pi/180))
Cpd7 pd7 0 0.5p

Xcolumn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 out trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst col_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bsel1 bsel2 bsel3 bsel4 iref rst_n vdd vdd_logic 0 column
XCload out 0 cap_cmim w=11.5u l=11.5u ; 200 fF of the column converter

* LINE RIPPLE PROBES
* The 500 kHz part of vbp_pr and vref_pr over 32 modulation cycles of the judged
* integrate, as the products with the modulation's cosine and sine
* Each line is high-passed first (20 us, behind a buffer that draws no current): the
* product of its DC level with the cosine integrated to an error that followed the time steps.
Ehp_pr hp_pr_in 0 xcolumn.vbp_pr 0 1
Chp_pr hp_pr_in hp_pr 1n
Rhp_pr hp_pr 0 20k
Ehp_ref hp_ref_in 0 xcolumn.vref_pr 0 1
Chp_ref hp_ref_in hp_ref 1n
Rhp_ref hp_ref 0 20k
Bripple_pr_cos ripple_pr_cos 0 V=v(hp_pr)*cos(2*pi*5e5*(time-{t0}))
Bripple_pr_sin ripple_pr_sin 0 V=v(hp_pr)*sin(2*pi*5e5*(time-{t0}))
Bripple_ref_cos ripple_ref_cos 0 V=v(hp_ref)*cos(2*pi*5e5*(time-{t0}))
Bripple_ref_sin ripple_ref_sin 0 V=v(hp_ref)*sin(2*pi*5e5*(time-{t0}))

.save v(out) v(vdd) v(vdd_logic) i(Vdd) i(Vlogic) v(ripple_pr_cos) v(ripple_pr_sin) v(ripple_ref_cos) v(ripple_ref_sin)
.tran 5n {tstop} 0 20n

* READINGS
* Read r of pixel r/4 and bucket r%4+1 ends 140+2r periods into the frame: v of the
* judged frame, f of the first.
.meas tran v0_1 find v(out) at={judged+140*period-10n}
.meas tran v0_2 find v(out) at={judged+142*period-10n}
.meas tran v0_3 find v(out) at={judged+144*period-10n}
.meas tran v0_4 find v(out) at={judged+146*period-10n}
.meas tran v1_1 find v(out) at={judged+148*period-10n}
.meas tran v1_2 find v(out) at={judged+150*period-10n}
.meas tran v1_3 find v(out) at={judged+152*period-10n}
.meas tran v1_4 find v(out) at={judged+154*period-10n}
.meas tran v2_1 find v(out) at={judged+156*period-10n}
.meas tran v2_2 find v(out) at={judged+158*period-10n}
.meas tran v2_3 find v(out) at={judged+160*period-10n}
.meas tran v2_4 find v(out) at={judged+162*period-10n}
.meas tran v3_1 find v(out) at={judged+164*period-10n}
.meas tran v3_2 find v(out) at={judged+166*period-10n}
.meas tran v3_3 find v(out) at={judged+168*period-10n}
.meas tran v3_4 find v(out) at={judged+170*period-10n}
.meas tran v4_1 find v(out) at={judged+172*period-10n}
.meas tran v4_2 find v(out) at={judged+174*period-10n}
.meas tran v4_3 find v(out) at={judged+176*period-10n}
.meas tran v4_4 find v(out) at={judged+178*period-10n}
.meas tran v5_1 find v(out) at={judged+180*period-10n}
.meas tran v5_2 find v(out) at={judged+182*period-10n}
.meas tran v5_3 find v(out) at={judged+184*period-10n}
.meas tran v5_4 find v(out) at={judged+186*period-10n}
.meas tran v6_1 find v(out) at={judged+188*period-10n}
.meas tran v6_2 find v(out) at={judged+190*period-10n}
.meas tran v6_3 find v(out) at={judged+192*period-10n}
.meas tran v6_4 find v(out) at={judged+194*period-10n}
.meas tran v7_1 find v(out) at={judged+196*period-10n}
.meas tran v7_2 find v(out) at={judged+198*period-10n}
.meas tran v7_3 find v(out) at={judged+200*period-10n}
.meas tran v7_4 find v(out) at={judged+202*period-10n}
.meas tran f0_1 find v(out) at={start+140*period-10n}
.meas tran f0_2 find v(out) at={start+142*period-10n}
.meas tran f0_3 find v(out) at={start+144*period-10n}
.meas tran f0_4 find v(out) at={start+146*period-10n}
.meas tran f1_1 find v(out) at={start+148*period-10n}
.meas tran f1_2 find v(out) at={start+150*period-10n}
.meas tran f1_3 find v(out) at={start+152*period-10n}
.meas tran f1_4 find v(out) at={start+154*period-10n}
.meas tran f2_1 find v(out) at={start+156*period-10n}
.meas tran f2_2 find v(out) at={start+158*period-10n}
.meas tran f2_3 find v(out) at={start+160*period-10n}
.meas tran f2_4 find v(out) at={start+162*period-10n}
.meas tran f3_1 find v(out) at={start+164*period-10n}
.meas tran f3_2 find v(out) at={start+166*period-10n}
.meas tran f3_3 find v(out) at={start+168*period-10n}
.meas tran f3_4 find v(out) at={start+170*period-10n}
.meas tran f4_1 find v(out) at={start+172*period-10n}
.meas tran f4_2 find v(out) at={start+174*period-10n}
.meas tran f4_3 find v(out) at={start+176*period-10n}
.meas tran f4_4 find v(out) at={start+178*period-10n}
.meas tran f5_1 find v(out) at={start+180*period-10n}
.meas tran f5_2 find v(out) at={start+182*period-10n}
.meas tran f5_3 find v(out) at={start+184*period-10n}
.meas tran f5_4 find v(out) at={start+186*period-10n}
.meas tran f6_1 find v(out) at={start+188*period-10n}
.meas tran f6_2 find v(out) at={start+190*period-10n}
.meas tran f6_3 find v(out) at={start+192*period-10n}
.meas tran f6_4 find v(out) at={start+194*period-10n}
.meas tran f7_1 find v(out) at={start+196*period-10n}
.meas tran f7_2 find v(out) at={start+198*period-10n}
.meas tran f7_3 find v(out) at={start+200*period-10n}
.meas tran f7_4 find v(out) at={start+202*period-10n}

* READ SETTLING
* out 50 ns before each reading of the judged frame; the post script prints the largest change.
.meas tran w0_1 find v(out) at={judged+140*period-60n}
.meas tran w0_2 find v(out) at={judged+142*period-60n}
.meas tran w0_3 find v(out) at={judged+144*period-60n}
.meas tran w0_4 find v(out) at={judged+146*period-60n}
.meas tran w1_1 find v(out) at={judged+148*period-60n}
.meas tran w1_2 find v(out) at={judged+150*period-60n}
.meas tran w1_3 find v(out) at={judged+152*period-60n}
.meas tran w1_4 find v(out) at={judged+154*period-60n}
.meas tran w2_1 find v(out) at={judged+156*period-60n}
.meas tran w2_2 find v(out) at={judged+158*period-60n}
.meas tran w2_3 find v(out) at={judged+160*period-60n}
.meas tran w2_4 find v(out) at={judged+162*period-60n}
.meas tran w3_1 find v(out) at={judged+164*period-60n}
.meas tran w3_2 find v(out) at={judged+166*period-60n}
.meas tran w3_3 find v(out) at={judged+168*period-60n}
.meas tran w3_4 find v(out) at={judged+170*period-60n}
.meas tran w4_1 find v(out) at={judged+172*period-60n}
.meas tran w4_2 find v(out) at={judged+174*period-60n}
.meas tran w4_3 find v(out) at={judged+176*period-60n}
.meas tran w4_4 find v(out) at={judged+178*period-60n}
.meas tran w5_1 find v(out) at={judged+180*period-60n}
.meas tran w5_2 find v(out) at={judged+182*period-60n}
.meas tran w5_3 find v(out) at={judged+184*period-60n}
.meas tran w5_4 find v(out) at={judged+186*period-60n}
.meas tran w6_1 find v(out) at={judged+188*period-60n}
.meas tran w6_2 find v(out) at={judged+190*period-60n}
.meas tran w6_3 find v(out) at={judged+192*period-60n}
.meas tran w6_4 find v(out) at={judged+194*period-60n}
.meas tran w7_1 find v(out) at={judged+196*period-60n}
.meas tran w7_2 find v(out) at={judged+198*period-60n}
.meas tran w7_3 find v(out) at={judged+200*period-60n}
.meas tran w7_4 find v(out) at={judged+202*period-60n}

* FRAME SUPPLY
.meas tran i_vdd avg i(Vdd) from={judged} to={judged+frame}
.meas tran i_logic avg i(Vlogic) from={judged} to={judged+frame}
.meas tran supply_v avg v(vdd) from={judged} to={judged+frame}
.meas tran logic_v avg v(vdd_logic) from={judged} to={judged+frame}
.meas tran first_i_vdd avg i(Vdd) from={start} to={judged}
.meas tran first_i_logic avg i(Vlogic) from={start} to={judged}

* LINE RIPPLE
.meas tran pr_cos integ v(ripple_pr_cos) from={t0} to={t0+128*period}
.meas tran pr_sin integ v(ripple_pr_sin) from={t0} to={t0+128*period}
.meas tran ref_cos integ v(ripple_ref_cos) from={t0} to={t0+128*period}
.meas tran ref_sin integ v(ripple_ref_sin) from={t0} to={t0+128*period}
.meas tran vbp_pr_ripple_uv param='1e6*2/64e-6*sqrt(pr_cos*pr_cos+pr_sin*pr_sin)'
.meas tran vref_pr_ripple_uv param='1e6*2/64e-6*sqrt(ref_cos*ref_cos+ref_sin*ref_sin)'

.end
