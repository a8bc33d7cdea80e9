gain_loop: gain stage loop gain and closed-loop gain, biased from the bias block

.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=50n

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
* rst sits at the open-switch level of idle_level.inc: the DC point that a reset leaves,
* with nothing loaded at the loop's frequencies. A 10 TOhm shunt on every node and a
* starting guess help gmin stepping.
.include idle_level.inc
.option rshunt=1e13
.nodeset v(vout_loop)={4*vdd/9} v(vsum_loop)={4*vdd/9} v(vinn_loop)={4*vdd/9}
.nodeset v(vout_closed)={4*vdd/9} v(vsum_closed)={4*vdd/9}

* LOOP BROKEN AT THE OTA INPUT
* The OTA input capacitance sits on vinn, so vsum misses it and the margin reads slightly low.
Iph_loop pd_loop 0 {iref}
Cpd_loop pd_loop 0 0.5p
Xpr_loop pd_loop vin_loop vin_loop vbp_pr vref_pr vdd 0 photoreceptor
Lbreak vsum_loop vinn_loop 1G
Cinject inject vinn_loop 1
* The two copies share the bias lines, so each one's drive reaches the other. At 1 V the
* injection put 1.8 on the closed copy's gain of 4.8 at 500 kHz, so both drives are kept
* at about a millivolt, where the crosstalk is some 0.02%.
Vinject inject 0 dc 0 ac 1m
Xloop vin_loop vout_loop vsum_loop vinn_loop vcm idle vbn_ota vdd 0 gain_stage
XMtrack_loop vout_loop on cs_loop 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCs_loop cs_loop 0 cap_cmim w=8.16u l=8.16u
XWloop vout_loop 0 cparasitic c=5f

* CLOSED LOOP
Iph_closed pd_closed 0 dc {iref} ac 1n
Cpd_closed pd_closed 0 0.5p
Xpr_closed pd_closed vin_closed vin_closed vbp_pr vref_pr vdd 0 photoreceptor
Xclosed vin_closed vout_closed vsum_closed vsum_closed vcm idle vbn_ota vdd 0 gain_stage
XMtrack_closed vout_closed on cs_closed 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCs_closed cs_closed 0 cap_cmim w=8.16u l=8.16u
XWclosed vout_closed 0 cparasitic c=5f

* COLUMN LOAD
* Six more photoreceptors and gain stages complete the bias load of the column. Their
* reset switches are closed, which gives the same DC point and gate loads.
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
let vamp_dc = v(vout_closed)
let vcm_dc = v(vcm)
echo vamp_dc = $&vamp_dc
echo vcm_dc = $&vcm_dc

ac dec 40 100 1G
let loop = -v(vsum_loop)/v(vinn_loop)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_mag = mag(loop)
meas ac loop_gain_dc find loop_mag at=10k
meas ac unity_hz when loop_db=0 fall=last
meas ac phase_at_unity find loop_deg at=unity_hz
let pm_deg = 180 + phase_at_unity
echo pm_deg = $&pm_deg

let gain = mag(v(vout_closed)/v(vin_closed))
meas ac gain_10k find gain at=10k
meas ac gain_500k find gain at=500k
let phase = 180/pi*cph(v(vout_closed)/v(vin_closed))
meas ac phase_500k find phase at=500k
.endc
.end
