golockin-column: supply rejection at 500 kHz, pixel frozen with bucket 1 tracking

.param vdd=1.2 vdd_logic=1.2 iref=50n ibias=50n depth=0.01 integrate=0

* SUPPLIES AND REFERENCE
* Each analysis puts a 1 V AC source on one supply only. The reference current is the
* bench's ideal source, so it carries no ripple.
Vdd vdd 0 dc {vdd} ac 0
Vdd_logic vdd_logic 0 dc {vdd_logic} ac 0
Ibias vdd iref {ibias}

* LINE LEVELS
* Frozen as in the noise bench, with trk1 and shr3 closed and the other lines at the
* open-switch level. The closed lines are driven high by a kit buffer on vdd_logic, so
* they carry its ripple as they would in the column. The open lines, which the column
* holds at vss through the buffers' nMOS, stay free of ripple at the replica level.
Xdrive_on on vdd_logic vdd_logic 0 sg13g2_buf_1
XWon on 0 cparasitic c=25f
Voff off 0 0
.include idle_level.inc

* OPERATING POINT
.option rshunt=1e13
.nodeset v(vcm)={4*vdd/9} v(xpixel0.vamp)={4*vdd/9} v(xpixel0.vsum)={4*vdd/9}

* RESET LINE OF PIXEL 0
* At the open-switch level the gain stage's local inverter, which runs from vdd, can sit
* near its trip point (rst_n at 0.9 V and 5.7 V/V of vdd ripple at ff_hot), while in
* integrate rst is low and rst_n follows vdd one to one into the dummy switch on vsum.
* The second pass (integrate=1) therefore drives rst low and holds the post-reset DC
* point with two 1 GH inductors, open at 500 kHz. In the first pass 1e18 Ohm cuts them off.
Erst0 rst0 0 idle 0 {1-integrate}
Lhold vcm hold_tap 1G
Rhold hold_tap xpixel0.xgain.vplus {1+(1-integrate)*1e18}
Lreset xpixel0.vamp reset_tap 1G
Rreset reset_tap xpixel0.vsum {1+(1-integrate)*1e18}

* PHOTODIODES
Iph0 pd0 0 dc {iref} ac {depth*iref}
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
* Pixel 0 is measured, the seven others sit in reset on the shared bias lines.
Xbias iref vdd vbp_pr vref_pr vcm vbn_ota vbp_col vdd 0 bias
XWvcm vcm 0 cparasitic c=25f
XWvref_pr vref_pr 0 cparasitic c=25f
XWvbp_pr vbp_pr 0 cparasitic c=25f
XWvbn_ota vbn_ota 0 cparasitic c=25f
Xpixel0 pd0 col on idle idle idle idle idle on idle rst0 idle idle idle idle idle on idle vcm vref_pr vbp_pr vbn_ota vdd 0 pixel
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

* NOISE BENCH STATE
op
let vcm_v = v(vcm)
let vamp_v = v(xpixel0.vamp)
let vsum_v = v(xpixel0.vsum)
let rst_n_v = v(xpixel0.xgain.rst_n)
echo vcm_v = $&vcm_v
echo vamp_v = $&vamp_v
echo vsum_v = $&vsum_v
echo rst_n_v = $&rst_n_v

* Figures only from the post-reset DC point, as in the noise bench
let offset = max(abs(vamp_v - vcm_v), abs(vsum_v - vcm_v))
if offset < 0.03
  ac lin 1 500k 500k
  let vamp_uv_per_pct = 1e6*mag(v(xpixel0.vamp))
  echo vamp_uv_per_pct = $&vamp_uv_per_pct
  set signal = "$&vamp_uv_per_pct"

  alter Iph0 acmag=0
  alter Vdd acmag=1
  ac lin 1 500k 500k
  let vdd_vamp_mv_per_v = 1e3*mag(v(xpixel0.vamp))
  let vdd_rst_n_v_per_v = mag(v(xpixel0.xgain.rst_n))
  let vdd_mv_per_pct = 1e-3*$signal/mag(v(xpixel0.vamp))
  echo vdd_vamp_mv_per_v = $&vdd_vamp_mv_per_v
  echo vdd_rst_n_v_per_v = $&vdd_rst_n_v_per_v
  echo vdd_mv_per_pct = $&vdd_mv_per_pct

  alter Vdd acmag=0
  alter Vdd_logic acmag=1
  ac lin 1 500k 500k
  let logic_on_v_per_v = mag(v(on))
  let logic_vamp_mv_per_v = 1e3*mag(v(xpixel0.vamp))
  let vdd_logic_mv_per_pct = 1e-3*$signal/mag(v(xpixel0.vamp))
  echo logic_on_v_per_v = $&logic_on_v_per_v
  echo logic_vamp_mv_per_v = $&logic_vamp_mv_per_v
  echo vdd_logic_mv_per_pct = $&vdd_logic_mv_per_pct
else
  echo operating point not at the post-reset level, no supply figures
end

* INTEGRATE STATE
* reset restores every AC magnitude of the netlist
alterparam integrate=1
reset
op
let integrate_vamp_v = v(xpixel0.vamp)
let integrate_rst_n_v = v(xpixel0.xgain.rst_n)
echo integrate_vamp_v = $&integrate_vamp_v
echo integrate_rst_n_v = $&integrate_rst_n_v

let offset = abs(integrate_vamp_v - v(vcm))
if offset < 0.03
  ac lin 1 500k 500k
  let integrate_vamp_uv_per_pct = 1e6*mag(v(xpixel0.vamp))
  echo integrate_vamp_uv_per_pct = $&integrate_vamp_uv_per_pct
  set signal = "$&integrate_vamp_uv_per_pct"

  alter Iph0 acmag=0
  alter Vdd acmag=1
  ac lin 1 500k 500k
  let integrate_vdd_rst_n_v_per_v = mag(v(xpixel0.xgain.rst_n))
  let integrate_vdd_mv_per_pct = 1e-3*$signal/mag(v(xpixel0.vamp))
  echo integrate_vdd_rst_n_v_per_v = $&integrate_vdd_rst_n_v_per_v
  echo integrate_vdd_mv_per_pct = $&integrate_vdd_mv_per_pct
else
  echo integrate state not at the post-reset level, no integrate figures
end
.endc

.end
