golockin-column: pixel noise at 500 kHz referred to the photodiode, bucket 1 tracking

.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=50n

* CELLS
* The pixel configuration lists the pixel alone, which signoff replaces by its
* extraction, so the bias block and the readout come from their schematics here. The
* column configuration lists them and supplies its own copies in their place.
.include ../cells/bias.spice
.include ../cells/readout.spice
.param iidle=5p

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd iref {ibias}

* LINE LEVELS
* The clocked pixel is frozen in the second half of quadrant 1: trk1 and shr3 closed,
* every other switch open, rst open, each open gate at the level of idle_level.inc. The
* pixel select's access switch too, so that the follower gate keeps a DC path to the bus.
Von on 0 {vdd_logic}
Voff off 0 0
.include idle_level.inc

* OPERATING POINT
* Eight gain stages with their inverting inputs on GOhm paths defeat plain gmin stepping
* at ss_cold. A 10 TOhm shunt on every node and a starting guess at 4/9 vdd for each
* vamp and vsum reach the DC point directly, and neither carries current at 500 kHz.
.option rshunt=1e13
.nodeset v(vcm)={4*vdd/9} v(xpixel0.vamp)={4*vdd/9} v(xpixel0.vsum)={4*vdd/9}

* PHOTODIODES
* A plain current source is noiseless, so the photocurrent's own shot noise is left out.
Iph0 pd0 0 dc {iref} ac 1
Cpd0 pd0 0 0.5p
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

* COLUMN
* Eight pixels load the bias lines as in the column. Pixel 0 is measured. The seven
* others are held in reset, which gives them the same DC point and gate loads, and keeps
* the operating point of eight frozen pixels from defeating gmin stepping.
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f
Xpixel0 pd0 col on idle idle idle idle idle on idle idle idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xpixel1 pd1 col on on on on on on on on on idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xpixel2 pd2 col on on on on on on on on on idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xpixel3 pd3 col on on on on on on on on on idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xpixel4 pd4 col on on on on on on on on on idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xpixel5 pd5 col on on on on on on on on on idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xpixel6 pd6 col on on on on on on on on on idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xpixel7 pd7 col on on on on on on on on on idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
Xreadout col out off vbp_col vdd 0 readout
XWline col 0 cparasitic c=150f ; the column line, eight pixel pitches, as the column bench's view estimates it (benches/column_estimate.inc)
XCload out 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vamp_v = v(xpixel0.vamp)
let vsum_v = v(xpixel0.vsum)
let idle_v = v(idle)
echo vcm_v = $&vcm_v
echo vamp_v = $&vamp_v
echo vsum_v = $&vsum_v
echo idle_v = $&idle_v

* A failed operating point falls back to a short transient that leaves vamp railed, so
* the figure is printed only from the post-reset DC point.
let offset = max(abs(vamp_v - vcm_v), abs(vsum_v - vcm_v))
if offset < 0.03
  noise v(xpixel0.vamp) Iph0 lin 1 500k 500k
  setplot noise1
  let in_fa_rthz = inoise_spectrum*1e15
  let out_nv_rthz = onoise_spectrum*1e9
  print in_fa_rthz out_nv_rthz
else
  echo operating point not at the post-reset level, no noise figure
end
.endc

.end
