photoreceptor start-up from the supply ramp
.param vdd=1.2 vdd_logic=1.2 iref=10n ibias=50n start=50u

* SUPPLY AND BIAS
* rst_n is held low until start, as in the clocked benches.
Vdd vdd 0 PWL(0 0 1u {vdd})
Vrst rst_n 0 PWL(0 0 {start} 0 {start+2n} {vdd_logic})
Ibias vdd iref PWL(0 0 1u {ibias})
Xbias iref rst_n vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias

* PHOTODIODES
Iph pd 0 {iref}
Cpd pd 0 0.5p
Iph1 pd1 0 {iref}
Cpd1 pd1 0 0.5p
Iph2 pd2 0 {iref}
Cpd2 pd2 0 0.5p
Iph3 pd3 0 {iref}
Cpd3 pd3 0 0.5p
Iph4 pd4 0 {iref}
Cpd4 pd4 0 0.5p
Iph5 pd5 0 {iref}
Cpd5 pd5 0 0.5p
Iph6 pd6 0 {iref}
Cpd6 pd6 0 0.5p
Iph7 pd7 0 {iref}
Cpd7 pd7 0 0.5p

* COLUMN LOAD
* Eight photoreceptors and eight gain stages hang on the bias lines, as in the column.
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f
Xpr pd vpr vpr vbp_pr vref_pr vdd 0 photoreceptor
Xgain vpr vamp vsum vsum vcm vdd vbn_ota vdd 0 gain_stage
Xpr1 pd1 vpr1 vpr1 vbp_pr vref_pr vdd 0 photoreceptor
Xgain1 vpr1 vamp1 vsum1 vsum1 vcm vdd vbn_ota vdd 0 gain_stage
Xpr2 pd2 vpr2 vpr2 vbp_pr vref_pr vdd 0 photoreceptor
Xgain2 vpr2 vamp2 vsum2 vsum2 vcm vdd vbn_ota vdd 0 gain_stage
Xpr3 pd3 vpr3 vpr3 vbp_pr vref_pr vdd 0 photoreceptor
Xgain3 vpr3 vamp3 vsum3 vsum3 vcm vdd vbn_ota vdd 0 gain_stage
Xpr4 pd4 vpr4 vpr4 vbp_pr vref_pr vdd 0 photoreceptor
Xgain4 vpr4 vamp4 vsum4 vsum4 vcm vdd vbn_ota vdd 0 gain_stage
Xpr5 pd5 vpr5 vpr5 vbp_pr vref_pr vdd 0 photoreceptor
Xgain5 vpr5 vamp5 vsum5 vsum5 vcm vdd vbn_ota vdd 0 gain_stage
Xpr6 pd6 vpr6 vpr6 vbp_pr vref_pr vdd 0 photoreceptor
Xgain6 vpr6 vamp6 vsum6 vsum6 vcm vdd vbn_ota vdd 0 gain_stage
Xpr7 pd7 vpr7 vpr7 vbp_pr vref_pr vdd 0 photoreceptor
Xgain7 vpr7 vamp7 vsum7 vsum7 vcm vdd vbn_ota vdd 0 gain_stage

.control
set num_threads=1
save vpr vref_pr vcm vbp_pr pd
tran 20n 100u 0 20n
let final = vpr[length(vpr)-1]
let error = abs(vpr - final)
meas tran t_last when error=1m cross=last
let settle_us = (t_last - 1u)/1u
let vpr_final = final
print vpr_final settle_us
.endc
.end
