model tile: one pixel's buckets and follower with mismatch, for its share of the tile's spread

.include @HEADER@
.include @NETLIST@
.param iref=@IREF@ ibias=50n step=10m level={4*vdd/9} polarity=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Ibias vdd iref {ibias}
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f

* OPERATING POINT
* Both operating points are taken in reset: for the AC run with every switch closed, so
* that no bucket floats, and for the transient runs with the starting levels below.
* With the reset switch open at the idle level and the buckets floating, the AC run's
* operating point fell back to a transient one at tt and put vcm at 0.36 V.
.option rshunt=1e13
.nodeset v(vamp)={4*vdd/9} v(vsum)={4*vdd/9}

* FRONT END AND BUCKETS
* The tile's front-end wire loads, as in its AC decks
Iph pd 0 {iref}
Cpd pd 0 0.5p
Xphotoreceptor pd vpr vpr vbp_pr vref_pr vdd 0 photoreceptor
Xgain vpr vamp vsum vsum vcm rst vbn_ota vdd 0 gain_stage
Xdemodulator vamp trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 b1 b2 b3 b4 0 demodulator
XWvpr vpr 0 cparasitic c=26f
XWvamp vamp 0 cparasitic c=13f
XWvsum vsum 0 cparasitic c=5f
XWvsum_vpr vsum vpr cparasitic c=8f

* FOLLOWER AND READOUT
* Bucket 1 selected onto the follower gate and driven from a source, the column reset off
Vbucket bucket 0 dc {level} ac 1
Xfollower bucket vcm vcm vcm on 0 0 0 on 0 0 vcm col vdd 0 follower
Xreadout col out 0 vbp_col vdd 0 readout
XWline col 0 cparasitic c=150f ; the column line, eight pixel pitches, as the column bench's view estimates it (benches/column_estimate.inc)
XWcol col 0 cparasitic c=20f
XCload out 0 cap_cmim w=11.5u l=11.5u

* LINES
* The reset opens at 0.1 us. Its pedestal on vamp is the same at both polarities, so it
* cancels like the switches' charge. Each bucket tracks once from 0.5 us, a microsecond
* after the one before, since vamp still rings from the last track 0.6 us after it. Each
* then shares 0.4 us after its own track starts, while the next bucket waits. Sources
* with 1 ns edges stand in for the kit's buffers, which took four times as long and moved
* no figure by 0.1% in a trial at ss_cold.
Vrst rst 0 PWL(0 {vdd} 0.1u {vdd} 0.101u 0)
Vtrk1 trk1 0 DC {vdd} PULSE(0 {vdd} 0.499u 1n 1n 249n 10u)
Vtrk2 trk2 0 DC {vdd} PULSE(0 {vdd} 1.499u 1n 1n 249n 10u)
Vtrk3 trk3 0 DC {vdd} PULSE(0 {vdd} 2.499u 1n 1n 249n 10u)
Vtrk4 trk4 0 DC {vdd} PULSE(0 {vdd} 3.499u 1n 1n 249n 10u)
Vshr1 shr1 0 DC {vdd} PULSE(0 {vdd} 0.899u 1n 1n 249n 10u)
Vshr2 shr2 0 DC {vdd} PULSE(0 {vdd} 1.899u 1n 1n 249n 10u)
Vshr3 shr3 0 DC {vdd} PULSE(0 {vdd} 2.899u 1n 1n 249n 10u)
Vshr4 shr4 0 DC {vdd} PULSE(0 {vdd} 3.899u 1n 1n 249n 10u)

* STARTING LEVELS
* Cs starts a step above 4/9 vdd, near vamp, and Ci a step below, or the other way round
* at polarity -1. The run at each polarity keeps the pixel's mismatch, and the
* differences between the two cancel each switch's own charge.
.ic v(xdemodulator.s1)={level+polarity*step} v(xdemodulator.s2)={level+polarity*step}
.ic v(xdemodulator.s3)={level+polarity*step} v(xdemodulator.s4)={level+polarity*step}
.ic v(b1)={level-polarity*step} v(b2)={level-polarity*step} v(b3)={level-polarity*step} v(b4)={level-polarity*step}

* READINGS
* Track k: vamp and Cs 10 ns before it starts, Cs 350 ns after. Share k: Cs and Ci 10 ns
* before it starts, Ci 350 ns after. A 20 ns maximum step moved no bucket's tracking or
* sharing by 0.2% against 2 ns, in a third of the time (the same trial).
.control
set num_threads=1
ac lin 1 10k 10k
let follower = mag(v(out))
echo follower_gain = $&follower

save vamp vcm xdemodulator.s1 xdemodulator.s2 xdemodulator.s3 xdemodulator.s4 b1 b2 b3 b4
tran 1n 4.26u 0 20n
meas tran vcm_p find v(vcm) at=0.49u
meas tran vamp_1_p find v(vamp) at=0.49u
meas tran vamp_2_p find v(vamp) at=1.49u
meas tran vamp_3_p find v(vamp) at=2.49u
meas tran vamp_4_p find v(vamp) at=3.49u
meas tran track_start_1_p find v(xdemodulator.s1) at=0.49u
meas tran track_start_2_p find v(xdemodulator.s2) at=1.49u
meas tran track_start_3_p find v(xdemodulator.s3) at=2.49u
meas tran track_start_4_p find v(xdemodulator.s4) at=3.49u
meas tran track_end_1_p find v(xdemodulator.s1) at=0.85u
meas tran track_end_2_p find v(xdemodulator.s2) at=1.85u
meas tran track_end_3_p find v(xdemodulator.s3) at=2.85u
meas tran track_end_4_p find v(xdemodulator.s4) at=3.85u
meas tran share_start_1_p find v(xdemodulator.s1) at=0.89u
meas tran share_start_2_p find v(xdemodulator.s2) at=1.89u
meas tran share_start_3_p find v(xdemodulator.s3) at=2.89u
meas tran share_start_4_p find v(xdemodulator.s4) at=3.89u
meas tran bucket_start_1_p find v(b1) at=0.89u
meas tran bucket_start_2_p find v(b2) at=1.89u
meas tran bucket_start_3_p find v(b3) at=2.89u
meas tran bucket_start_4_p find v(b4) at=3.89u
meas tran bucket_end_1_p find v(b1) at=1.25u
meas tran bucket_end_2_p find v(b2) at=2.25u
meas tran bucket_end_3_p find v(b3) at=3.25u
meas tran bucket_end_4_p find v(b4) at=4.25u

alterparam polarity=-1
reset
tran 1n 4.26u 0 20n
meas tran vcm_n find v(vcm) at=0.49u
meas tran vamp_1_n find v(vamp) at=0.49u
meas tran vamp_2_n find v(vamp) at=1.49u
meas tran vamp_3_n find v(vamp) at=2.49u
meas tran vamp_4_n find v(vamp) at=3.49u
meas tran track_start_1_n find v(xdemodulator.s1) at=0.49u
meas tran track_start_2_n find v(xdemodulator.s2) at=1.49u
meas tran track_start_3_n find v(xdemodulator.s3) at=2.49u
meas tran track_start_4_n find v(xdemodulator.s4) at=3.49u
meas tran track_end_1_n find v(xdemodulator.s1) at=0.85u
meas tran track_end_2_n find v(xdemodulator.s2) at=1.85u
meas tran track_end_3_n find v(xdemodulator.s3) at=2.85u
meas tran track_end_4_n find v(xdemodulator.s4) at=3.85u
meas tran share_start_1_n find v(xdemodulator.s1) at=0.89u
meas tran share_start_2_n find v(xdemodulator.s2) at=1.89u
meas tran share_start_3_n find v(xdemodulator.s3) at=2.89u
meas tran share_start_4_n find v(xdemodulator.s4) at=3.89u
meas tran bucket_start_1_n find v(b1) at=0.89u
meas tran bucket_start_2_n find v(b2) at=1.89u
meas tran bucket_start_3_n find v(b3) at=2.89u
meas tran bucket_start_4_n find v(b4) at=3.89u
meas tran bucket_end_1_n find v(b1) at=1.25u
meas tran bucket_end_2_n find v(b2) at=2.25u
meas tran bucket_end_3_n find v(b3) at=3.25u
meas tran bucket_end_4_n find v(b4) at=4.25u
.endc
.end
