.subckt bias iref rst_n vbp_pr vref_pr vcm vbn_ota vbp_col vdd vss

* REFERENCE INPUT
* The diode on iref, which every mirror of this block copies, never leaves the block. The
* tails of the array take an RC-filtered copy of it (vbn_ota), so a kick coupled into the
* array's line reaches the other lines divided by the filter resistor against the
* diode's 1/gm, about 20 times.
XMref iref iref vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one OTA tail finger at 50 nA, so each tail mirrors 13 times

* OTA TAIL LINE
* While rst_n is low the filter is bypassed, so the line and the eight tails charge with
* the diode instead of drawing the reference away from it for several time constants
* after rst_n rises, which held every mirrored line off its final value.
XR_ota iref vbn_ota vss rhigh w=0.5u l=2400u ; about 6.5 MOhm, carries no DC
XC_ota vbn_ota vss cap_cmim w=30u l=30u ; 1.35 pF
XMby_ota iref cm_settle vbn_ota vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, passes 0.3 V

* PHOTORECEPTOR SOURCE LINE
XMn_pr pr_diode iref vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 70 nA at its higher VDS
XMp_pr pr_diode pr_diode vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pixel source w=2.7u l=4u mirrors it about 7.5 times
* The lines are RC filtered rather than loaded with large capacitors alone. The diode
* node charges at once, and the line then settles with the filter's time constant, with
* the eight pixels' gates in parallel with the capacitor.
XR_pr pr_diode vbp_pr vss rhigh w=0.5u l=550u ; about 1.5 MOhm
XC_pr vdd vbp_pr cap_cmim w=30u l=30u ; 1.35 pF to vdd
* Bypass while rst_n is low, so the line follows the diode instead of the filter
XMby_pr_n pr_diode cm_settle vbp_pr vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; transmission gate: the line starts at vdd and ends mid-rail
XMby_pr_p pr_diode rst_n vbp_pr vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; transmission gate

* COLUMN SOURCE LINE
XMn_col vbp_col iref vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 50 nA
XMp_col vbp_col vbp_col vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode of the column source

* PHOTORECEPTOR LOAD REFERENCE
XMp_ref ref_diode vbp_col vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 50 nA from the column diode
XMd_top ref_diode ref_diode ref_mid vss sg13_lv_nmos w=1.4u l=8u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u ; two stacked diodes follow two nMOS thresholds, as vpr does, at the current density that leaves the pixel source 50 mV at ss_cold
XMd_bot ref_mid ref_mid vss vss sg13_lv_nmos w=1.4u l=8u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u ; matched to XMd_top
XR_ref ref_diode vref_pr vss rhigh w=0.5u l=550u ; about 1.5 MOhm
XC_ref vref_pr vss cap_cmim w=30u l=30u ; 1.35 pF
XMby_ref_n ref_diode cm_settle vref_pr vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; bypass while rst_n is low

* COMMON-MODE LINE
* vcm = 4/9 vdd from nine equal rhigh segments. The window between the OTA tail and the
* follower's ceiling scales with vdd at every corner, and a ratio of like resistors does
* not move with process or temperature.
XRcm1 vdd cm_1 vss rhigh w=0.5u l=1600u ; about 4.5 MOhm unit, 30 nA down the divider
XRcm2 cm_1 cm_2 vss rhigh w=0.5u l=1600u
XRcm3 cm_2 cm_3 vss rhigh w=0.5u l=1600u
XRcm4 cm_3 cm_4 vss rhigh w=0.5u l=1600u
XRcm5 cm_4 vcm vss rhigh w=0.5u l=1600u ; five units above the tap
XRcm6 vcm cm_6 vss rhigh w=0.5u l=1600u
XRcm7 cm_6 cm_7 vss rhigh w=0.5u l=1600u
XRcm8 cm_7 cm_8 vss rhigh w=0.5u l=1600u
XRcm9 cm_8 vss vss rhigh w=0.5u l=1600u ; four below
XC_cm vcm vss cap_cmim w=30u l=30u ; 1.35 pF, about 14 us with the divider's 10 MOhm

* FAST SETTLE OF THE COMMON-MODE LINE
* Each reset samples vcm onto every pixel's 100 fF hold, and a hold that sampled a line
* still rising after power-up pulls the line down at the next reset by a third of its
* error, so vcm needs several frames to converge. While rst_n is low, when the sequencer
* holds the pixels in reset, a second divider of nine shorter units of the same width
* holds the same ratio from about 120 kOhm, and draws nothing once rst_n rises.
XMcm_inv_n cm_settle rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; local inverter
XMcm_inv_p cm_settle rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; local inverter
XMcm_top cm_top rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a few kOhm against the 495 kOhm divider
XMcm_bot cm_bot cm_settle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about the top switch's resistance
XRfast1 cm_top fast_1 vss rhigh w=0.5u l=40u ; 55 kOhm unit, 2.4 uA while rst_n is low
XRfast2 fast_1 fast_2 vss rhigh w=0.5u l=40u
XRfast3 fast_2 fast_3 vss rhigh w=0.5u l=40u
XRfast4 fast_3 fast_4 vss rhigh w=0.5u l=40u
XRfast5 fast_4 vcm vss rhigh w=0.5u l=40u ; five units above the tap
XRfast6 vcm fast_6 vss rhigh w=0.5u l=40u
XRfast7 fast_6 fast_7 vss rhigh w=0.5u l=40u
XRfast8 fast_7 fast_8 vss rhigh w=0.5u l=40u
XRfast9 fast_8 cm_bot vss rhigh w=0.5u l=40u ; four below

.ends
