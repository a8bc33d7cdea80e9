photoreceptor loop gain, broken at the Mfb gate
.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=50n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd iref {ibias}
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias

* PHOTODIODE
Iph pd 0 {iref}
Cpd pd 0 0.5p

* OPERATING POINT
* The measured gain stage is in integrate, its rst at the open-switch level of
* idle_level.inc, so that its inverting input and its held + input keep the DC point
* that a reset leaves. A 10 TOhm shunt on every node and a starting guess at 4/9 vdd
* help gmin stepping.
.include idle_level.inc
.option rshunt=1e13
.nodeset v(vamp)={4*vdd/9} v(vsum)={4*vdd/9}

* LOOP BREAK
Lbreak vpr fb 1e6
Cdrive fb drive 1
Vdrive drive 0 dc 0 ac 1

Xpr pd vpr fb vbp_pr vref_pr vdd 0 photoreceptor
Xgain vpr vamp vsum vsum vcm idle vbn_ota vdd 0 gain_stage

* COLUMN LOAD
* Seven more photoreceptors and gain stages hang on the bias lines, as in the column.
* Their reset switches are closed, which gives the same DC point and gate loads with an
* operating point that converges at ss_cold.
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f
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
Iph7 pd7 0 {iref}
Cpd7 pd7 0 0.5p
Xpr7 pd7 vpr7 vpr7 vbp_pr vref_pr vdd 0 photoreceptor
Xgain7 vpr7 vamp7 vsum7 vsum7 vcm vdd vbn_ota vdd 0 gain_stage

.control
set num_threads=1
save vpr fb
ac dec 40 1k 1g
let loop = -v(vpr)/v(fb)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac k_dc find loop_db at=1k
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg = 180 + ph_unity
let f_unity_mhz = f_unity/1e6
print k_dc f_unity_mhz pm_deg
.endc
.end
