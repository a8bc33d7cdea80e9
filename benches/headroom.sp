golockin-column: saturation margins of the pixel, bias and readout in the reset and read state

.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=50n

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd iref {ibias}
Von on 0 {vdd_logic}
Voff off 0 0

* PHOTODIODE
Iph pd 0 {iref}
Cpd pd 0 0.5p

* PIXEL BLOCKS
* The blocks are instantiated one by one, wired as in the pixel, so that their devices
* keep the names that the operating-point probes need once the pixel is drawn. Every
* track and share switch is closed and rst holds the OTA in unity gain, which is the DC
* point after a reset; bucket 1 is on the follower gate as in a read.
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
Xpr pd vpr vpr vbp_pr vref_pr vdd 0 photoreceptor
Xgain vpr vamp vsum vsum vcm on vbn_ota vdd 0 gain_stage
Xdemodulator vamp on on on on on on on on b1 b2 b3 b4 0 demodulator
Xfollower b1 b2 b3 b4 on off off off on off off vcm col vdd 0 follower
Xreadout col out off vbp_col vdd 0 readout
XWline col 0 cparasitic c=150f ; the column line, eight pixel pitches, as the column bench's view estimates it (benches/column_estimate.inc)

.control
set num_threads=1
op
let ota_pair = min(@n.xgain.xota.xm1.nsg13_lv_nmos[vsat], @n.xgain.xota.xm2.nsg13_lv_nmos[vsat])
let ota_mirror = min(@n.xgain.xota.xm3.nsg13_lv_pmos[vsat], @n.xgain.xota.xm4.nsg13_lv_pmos[vsat])
let ota_tail = @n.xgain.xota.xm5.nsg13_lv_nmos[vsat]
let pr_feedback = @n.xpr.xmfb.nsg13_lv_nmos[vsat]
let pr_amplifier = @n.xpr.xmamp.nsg13_lv_nmos[vsat]
let pr_source = @n.xpr.xmi.nsg13_lv_pmos[vsat]
let pr_follower = @n.xpr.xmt.nsg13_lv_pmos[vsat]
let follower = @n.xfollower.xmf.nsg13_lv_pmos[vsat]
let column_source = @n.xreadout.xmc.nsg13_lv_pmos[vsat]
print vcm vref_pr vbp_pr vbn_ota vpr vamp vsum b1 col
print ota_pair ota_mirror ota_tail pr_feedback pr_amplifier pr_source pr_follower follower column_source
* The kit's start-up file defines min() with two arguments only
let pr_least = min(min(pr_feedback, pr_amplifier), min(pr_source, pr_follower))
let ota_least = min(min(ota_pair, ota_mirror), ota_tail)
let margin_mv = 1000*min(min(pr_least, ota_least), min(follower, column_source))
echo margin_mv = $&margin_mv
.endc

.end
