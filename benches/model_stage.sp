model: photoreceptor conversion and gain stage closed-loop gain at 500 kHz, from the bias block

.include @HEADER@
.include @NETLIST@
.param iref=@IREF@ ibias=50n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd iref {ibias}
Von on 0 {vdd_logic}
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f

* OPERATING POINT
* The gain stages are in integrate with rst at the open-switch level, as in gain_loop.
.include @IDLE_LEVEL@
.option rshunt=1e13
.nodeset v(vamp)={4*vdd/9} v(vsum)={4*vdd/9} v(vamp_loop)={4*vdd/9} v(vsum_loop)={4*vdd/9} v(vinn_loop)={4*vdd/9}

* FRONT END
* The AC photocurrent equals the DC one, so v(vpr) reads volts per e-fold. Bucket 1
* tracks, which is the load that vamp carries when it is sampled.
Iph pd 0 dc {iref} ac {iref}
Cpd pd 0 0.5p
Xphotoreceptor pd vpr vpr vbp_pr vref_pr vdd 0 photoreceptor
Xgain vpr vamp vsum vsum vcm idle vbn_ota vdd 0 gain_stage
Xdemodulator vamp on idle idle idle idle idle idle idle b1 b2 b3 b4 0 demodulator

* WIRE LOADS OF THE EXTRACTED PIXEL
@WIRES@

* LOOP BROKEN AT THE OTA INPUT
* Its drive is off in the first AC run, since 1 V at one OTA input reaches the other
* stage through the shared bias lines and moves its gain by about 1%.
Iph_loop pd_loop 0 {iref}
Cpd_loop pd_loop 0 0.5p
Xphotoreceptor_loop pd_loop vpr_loop vpr_loop vbp_pr vref_pr vdd 0 photoreceptor
Lbreak vsum_loop vinn_loop 1G
Cinject inject vinn_loop 1
Vinject inject 0 dc 0 ac 0
Xgain_loop vpr_loop vamp_loop vsum_loop vinn_loop vcm idle vbn_ota vdd 0 gain_stage
Xdemodulator_loop vamp_loop on idle idle idle idle idle idle idle b1_loop b2_loop b3_loop b4_loop 0 demodulator
@LOOP_WIRES@

* COLUMN LOAD
* Six more photoreceptors and gain stages complete the bias load of the column, their
* reset switches closed.
Iph1 pd1 0 {iref}
Cpd1 pd1 0 0.5p
Xpr1 pd1 vpr1 vpr1 vbp_pr vref_pr vdd 0 photoreceptor
Xgain1 vpr1 vamp1 vsum1 vsum1 vcm vdd vbn_ota vdd 0 gain_stage
Iph2 pd2 0 {iref}
Cpd2 pd2 0 0.5p
Xpr2 pd2 vpr2 vpr2 vbp_pr vref_pr vdd 0 photoreceptor
Xgain2 vpr2 vamp2 vsum2 vsum2 vcm vdd vbn_ota vdd 0 gain_stage
Iph3 pd3 0 {iref}
Cpd3 pd3 0 0.5p
Xpr3 pd3 vpr3 vpr3 vbp_pr vref_pr vdd 0 photoreceptor
Xgain3 vpr3 vamp3 vsum3 vsum3 vcm vdd vbn_ota vdd 0 gain_stage
Iph4 pd4 0 {iref}
Cpd4 pd4 0 0.5p
Xpr4 pd4 vpr4 vpr4 vbp_pr vref_pr vdd 0 photoreceptor
Xgain4 vpr4 vamp4 vsum4 vsum4 vcm vdd vbn_ota vdd 0 gain_stage
Iph5 pd5 0 {iref}
Cpd5 pd5 0 0.5p
Xpr5 pd5 vpr5 vpr5 vbp_pr vref_pr vdd 0 photoreceptor
Xgain5 vpr5 vamp5 vsum5 vsum5 vcm vdd vbn_ota vdd 0 gain_stage
Iph6 pd6 0 {iref}
Cpd6 pd6 0 0.5p
Xpr6 pd6 vpr6 vpr6 vbp_pr vref_pr vdd 0 photoreceptor
Xgain6 vpr6 vamp6 vsum6 vsum6 vcm vdd vbn_ota vdd 0 gain_stage

.control
set num_threads=1
op
let vamp_dc = v(vamp)
let vsum_dc = v(vsum)
let vcm_dc = v(vcm)
let vpr_dc = v(vpr)
echo vamp_dc = $&vamp_dc
echo vsum_dc = $&vsum_dc
echo vcm_dc = $&vcm_dc
echo vpr_dc = $&vpr_dc

ac dec 20 1k 10Meg
let pr_mag = mag(v(vpr))
let pr_deg = 180/pi*cph(v(vpr))
meas ac pr_1k find pr_mag at=1k
meas ac pr_500k find pr_mag at=500k
meas ac pr_500k_deg find pr_deg at=500k

let stage = v(vamp)/v(vpr)
let stage_mag = mag(stage)
let stage_deg = 180/pi*cph(stage)
meas ac stage_500k find stage_mag at=500k
meas ac stage_500k_deg find stage_deg at=500k

alter @iph[acmag]=0
alter @vinject[acmag]=1
ac lin 3 400k 600k
let loop_mag = mag(v(vsum_loop)/v(vinn_loop))
meas ac loop_500k find loop_mag at=500k
.endc
.end
