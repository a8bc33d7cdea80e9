photoreceptor loop gain, broken at the Mfb gate
.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=100n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd iref {ibias}
Xbias iref vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias

* PHOTODIODE
Iph pd 0 {iref}
Cpd pd 0 0.5p

* LOOP BREAK
Lbreak vpr fb 1e6
Cdrive fb drive 1
Vdrive drive 0 dc 0 ac 1

Xpr pd vpr fb vbp_pr vref_pr vdd 0 photoreceptor
Xgain vpr vamp vsum vsum vcm 0 vbn_ota vdd 0 gain_stage

.control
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
