golockin-column: whole column with its sequencer, two frames from the supply ramp

.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=100n depth=0.01
.param period=500n start=2u frame={202*period}
* Frame 2 is judged. Its first integrated quadrant is the phase origin.
.param t0={start+frame+8*period}
.param tstop={start+2*frame+50n}

.include sequencer_drive.inc

.include ../cells/column.spice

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

Xcolumn pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 out trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 rst col_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bsel1 bsel2 bsel3 bsel4 iref vdd vdd_logic 0 column
XCload out 0 cap_cmim w=11.5u l=11.5u ; 200 fF of the column converter

.save v(out) v(vdd) v(vdd_logic) i(Vdd) i(Vlogic)
.tran 5n {tstop} 0 20n

* READINGS OF FRAME 2
* Read r of pixel r/4 and bucket r%4+1 ends 140+2r periods into the frame.
.meas tran v0_1 find v(out) at={start+frame+140*period-10n}
.meas tran v0_2 find v(out) at={start+frame+142*period-10n}
.meas tran v0_3 find v(out) at={start+frame+144*period-10n}
.meas tran v0_4 find v(out) at={start+frame+146*period-10n}
.meas tran v1_1 find v(out) at={start+frame+148*period-10n}
.meas tran v1_2 find v(out) at={start+frame+150*period-10n}
.meas tran v1_3 find v(out) at={start+frame+152*period-10n}
.meas tran v1_4 find v(out) at={start+frame+154*period-10n}
.meas tran v2_1 find v(out) at={start+frame+156*period-10n}
.meas tran v2_2 find v(out) at={start+frame+158*period-10n}
.meas tran v2_3 find v(out) at={start+frame+160*period-10n}
.meas tran v2_4 find v(out) at={start+frame+162*period-10n}
.meas tran v3_1 find v(out) at={start+frame+164*period-10n}
.meas tran v3_2 find v(out) at={start+frame+166*period-10n}
.meas tran v3_3 find v(out) at={start+frame+168*period-10n}
.meas tran v3_4 find v(out) at={start+frame+170*period-10n}
.meas tran v4_1 find v(out) at={start+frame+172*period-10n}
.meas tran v4_2 find v(out) at={start+frame+174*period-10n}
.meas tran v4_3 find v(out) at={start+frame+176*period-10n}
.meas tran v4_4 find v(out) at={start+frame+178*period-10n}
.meas tran v5_1 find v(out) at={start+frame+180*period-10n}
.meas tran v5_2 find v(out) at={start+frame+182*period-10n}
.meas tran v5_3 find v(out) at={start+frame+184*period-10n}
.meas tran v5_4 find v(out) at={start+frame+186*period-10n}
.meas tran v6_1 find v(out) at={start+frame+188*period-10n}
.meas tran v6_2 find v(out) at={start+frame+190*period-10n}
.meas tran v6_3 find v(out) at={start+frame+192*period-10n}
.meas tran v6_4 find v(out) at={start+frame+194*period-10n}
.meas tran v7_1 find v(out) at={start+frame+196*period-10n}
.meas tran v7_2 find v(out) at={start+frame+198*period-10n}
.meas tran v7_3 find v(out) at={start+frame+200*period-10n}
.meas tran v7_4 find v(out) at={start+frame+202*period-10n}

* FRAME 2 SUPPLY
.meas tran i_vdd avg i(Vdd) from={start+frame} to={start+2*frame}
.meas tran i_logic avg i(Vlogic) from={start+frame} to={start+2*frame}
.meas tran supply_v avg v(vdd) from={start+frame} to={start+2*frame}
.meas tran logic_v avg v(vdd_logic) from={start+frame} to={start+2*frame}

.end
