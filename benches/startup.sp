photoreceptor start-up from the supply ramp
.param vdd=1.2 vdd_logic=1.2 iref=10n ibias=100n

* SUPPLY AND BIAS
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd iref PWL(0 0 1u {ibias})
Xbias iref vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias

* PHOTODIODE
Iph pd 0 {iref}
Cpd pd 0 0.5p

Xpr pd vpr vpr vbp_pr vref_pr vdd 0 photoreceptor
Xgain vpr vamp vsum vsum vcm 0 vbn_ota vdd 0 gain_stage

.control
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
