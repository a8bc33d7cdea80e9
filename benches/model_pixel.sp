model: the extracted pixel with readout and bias, an unmodulated frame and a 1% frame in steady state

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param iref=@IREF@ ibias=50n depth=0.01
.param period=500n start=50u frame={202*period}
* The sequencer holds the pixel in reset until start, while the photoreceptor settles.
* Frame 0 gives frame 1 a readout before it, as every frame of a running column has.
* Frame 1 is unmodulated, frame 2 carries the modulation from its first integrated quadrant.
.param t0={start+2*frame+8*period}

* SUPPLIES AND REFERENCE
Vdd vdd 0 PWL(0 0 1u {vdd})
Vlogic vdd_logic 0 PWL(0 0 1u {vdd_logic})
Ibias vdd iref PWL(0 0 1u {ibias})

* CLOCK AND RESET
* The clock runs from 1 us, so that the sequencer holds the pixel in reset until start,
* which must lie a whole number of periods after it. A digital clock from a d_source
* stopped the Icarus shim on a time reversal in the column bench at ss_cold.
Vclk clk 0 PULSE(0 {vdd_logic} 1u 2n 2n {period/2-2n} {period})
Vrst rst_n 0 PWL(0 0 {start-period/2} 0 {start-period/2+2n} {vdd_logic})
abits [rst_n clk] [rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.5

* SEQUENCER
* d_cosim takes a vector's bits most significant first. ngspice lowercases the model
* line, so the bench links the sequencer's image into the run folder under a lowercase name.
aseq [rst_n_d clk_d] [col_rst_d bsel4_d bsel3_d bsel2_d bsel1_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d rst_d shr4_d shr3_d shr2_d shr1_d trk4_d trk3_d trk2_d trk1_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["./sequencer_cosim.vvp"]
alines [col_rst_d bsel4_d bsel3_d bsel2_d bsel1_d rst_d shr4_d shr3_d shr2_d shr1_d trk4_d trk3_d trk2_d trk1_d] [col_rst bsel4 bsel3 bsel2 bsel1 rst shr4 shr3 shr2 shr1 trk4 trk3 trk2 trk1] logic_inverted
.model logic_inverted dac_bridge out_low={vdd_logic} out_high=0 t_rise=1n t_fall=1n
asel [sel0_d] [sel0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n

* LINE DRIVERS AND LOADS
* Each line carries its wire and the switch gates of the seven pixels not simulated here.
* The column's sg13g2_buf_1 drivers are simulated as their output stage, the two devices
* of sg13g2_inv_1, from the inverting bridge above. The first stage's small internal node
* cost 30 to 38% of the run, and the amplitude moved by under 0.02% at the three corners.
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
XWtrk1 trk1_line 0 cparasitic c=28f
XWtrk2 trk2_line 0 cparasitic c=28f
XWtrk3 trk3_line 0 cparasitic c=28f
XWtrk4 trk4_line 0 cparasitic c=28f
XWshr1 shr1_line 0 cparasitic c=28f
XWshr2 shr2_line 0 cparasitic c=28f
XWshr3 shr3_line 0 cparasitic c=28f
XWshr4 shr4_line 0 cparasitic c=28f
XWrst rst_line 0 cparasitic c=28f
XWbsel1 bsel1_line 0 cparasitic c=28f
XWbsel2 bsel2_line 0 cparasitic c=28f
XWbsel3 bsel3_line 0 cparasitic c=28f
XWbsel4 bsel4_line 0 cparasitic c=28f
XWcol_rst col_rst_line 0 cparasitic c=28f
* The seven pixels that are not simulated still load the column line
XWcol col 0 cparasitic c=20f

* PHOTODIODE
Bph pd 0 I={iref}*(1+{depth}*u(time-{t0})*cos(2*pi*5e5*(time-{t0})))
Cpd pd 0 0.5p

Xbias iref rst_n vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
Xpixel pd col trk1_line trk2_line trk3_line trk4_line shr1_line shr2_line shr3_line shr4_line rst_line bsel1_line bsel2_line bsel3_line bsel4_line sel_p0 sel_n0 col_rst_line vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xreadout col out col_rst_line vbp_col vdd 0 readout
XWline col 0 cparasitic c=150f ; the column line, eight pixel pitches, as the column bench's view estimates it (benches/column_estimate.inc)

* BIAS LOAD OF THE COLUMN
* The seven pixels not simulated load the bias lines as in the column, so that the lines
* settle after power-up as they do there: their photoreceptors on vbp_pr and vref_pr,
* their OTA tails on vbn_ota (drains to vdd), and their common-mode samples on vcm and
* rst. The rest of their gain stages loads no bias line.
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f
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

* READINGS
* Bucket k of pixel 0 is read from period 138+2(k-1) and ends two periods later, 10 ns
* before which the bench takes its reading (start+140*period-10n for bucket 1): z in
* frame 0, u in frame 1, m in frame 2.
.control
set num_threads=1
* Most time points fall within a few nanoseconds of the line edges. KLU, 40 Newton
* iterations before a point is cut back and reltol 1e-3 in place of the configuration's
* 1e-4, with a digital clock that has since been dropped, took the run at tt from 385 s
* to 134 s and moved the gain by 0.04% at tt and ss_cold and 0.11% at ff_hot.
option klu
option itl4=40
option reltol=1e-3
* A charge tolerance of 1 pC, a hundred times the default, took 34 to 46% more off and
* moved the amplitude by under 0.03%.
option chgtol=1e-12
save v(out)
tran 5n @TSTOP@ 0 20n
meas tran z_1 find v(out) at=@Z_1@
meas tran z_2 find v(out) at=@Z_2@
meas tran z_3 find v(out) at=@Z_3@
meas tran z_4 find v(out) at=@Z_4@
meas tran u_1 find v(out) at=@U_1@
meas tran u_2 find v(out) at=@U_2@
meas tran u_3 find v(out) at=@U_3@
meas tran u_4 find v(out) at=@U_4@
meas tran m_1 find v(out) at=@M_1@
meas tran m_2 find v(out) at=@M_2@
meas tran m_3 find v(out) at=@M_3@
meas tran m_4 find v(out) at=@M_4@
rusage time tranpoints accept rejected
.endc
.end
