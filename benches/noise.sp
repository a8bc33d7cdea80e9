golockin-column: pixel noise at 500 kHz referred to the photodiode, bucket 1 tracking

.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=100n

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd iref {ibias}

* STATIC LINES
* ngspice has no periodic noise analysis, so the clocked pixel is frozen and .noise gives
* an estimate. Every track and share switch is closed, as bucket 1 tracks and with the
* other buckets joined to vamp, because with only trk1 closed the floating buckets leave
* the operating point without a solution. The extra load lowers the output bandwidth for
* the signal and the front-end noise alike, so the input-referred figure holds.
Von on 0 {vdd_logic}
Voff off 0 0

* PHOTODIODE
* A plain current source is noiseless, so the photocurrent's own shot noise is left out.
Iph pd 0 dc {iref} ac 1
Cpd pd 0 0.5p

Xbias iref vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
Xpixel pd col on on on on on on on on off on off off off on off off vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xreadout col out off vbp_col vdd 0 readout
XCload out 0 cap_cmim w=11.5u l=11.5u

.control
noise v(xpixel.vamp) Iph lin 1 500k 500k
setplot noise1
let in_fa_rthz = inoise_spectrum*1e15
let out_nv_rthz = onoise_spectrum*1e9
print in_fa_rthz out_nv_rthz
.endc

.end
