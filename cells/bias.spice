.subckt bias iref vbp_pr vref_pr vcm vbn_ota vbp_col vdd vss

* REFERENCE INPUT
* vbn_root, the diode that every mirror of this block copies, never leaves the block. The
* tails of the array take an RC-filtered copy of it (vbn_ota), so a kick that the column
* line couples into the array's line reaches the other lines divided by the filter
* resistor against the diode's 1/gm, about 20 times.
XMref iref iref vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.17p ad=0.095p ps=2.36u pd=0.88u ; two fingers of the OTA tail finger, so each tail mirrors 6.5 times

* OTA TAIL LINE
XR_ota iref vbn_ota vss rhigh w=0.5u l=2400u ; about 6.5 MOhm, carries no DC
XC_ota vbn_ota vss cap_cmim w=30u l=30u ; 1.35 pF

* PHOTORECEPTOR SOURCE LINE
XMn_pr pr_diode iref vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one finger, about 50 nA
XMp_pr pr_diode pr_diode vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pixel source w=2.7u l=4u mirrors it about 7.5 times
* The lines are RC filtered rather than loaded with large capacitors alone. The diode
* node charges at once, and the line then settles with the filter's time constant, with
* the eight pixels' gates in parallel with the capacitor.
XR_pr pr_diode vbp_pr vss rhigh w=0.5u l=550u ; about 1.5 MOhm
XC_pr vdd vbp_pr cap_cmim w=30u l=30u ; 1.35 pF to vdd

* COLUMN SOURCE LINE
XMn_col vbp_col iref vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 25 nA
XMp_col vbp_col vbp_col vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the column source is 16 times its W/L

* PHOTORECEPTOR LOAD REFERENCE
XMp_ref ref_diode vbp_col vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 25 nA from the column diode
XMd_top ref_diode ref_diode ref_mid vss sg13_lv_nmos w=1.4u l=8u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u ; two stacked diodes follow two nMOS thresholds, as vpr does, at the current density that leaves the pixel source 50 mV at ss_cold
XMd_bot ref_mid ref_mid vss vss sg13_lv_nmos w=1.4u l=8u ng=1 as=0.48p ad=0.48p ps=3.48u pd=3.48u ; matched to XMd_top
XR_ref ref_diode vref_pr vss rhigh w=0.5u l=550u ; about 1.5 MOhm
XC_ref vref_pr vss cap_cmim w=30u l=30u ; 1.35 pF

* COMMON-MODE LINE
* vcm = 4/9 vdd from nine equal rhigh segments. The window between the OTA tail and the
* follower's ceiling scales with vdd at every corner, and a ratio of like resistors does
* not move with process or temperature.
XRcm1 vdd cm_1 vss rhigh w=0.5u l=800u ; 2.4 MOhm unit
XRcm2 cm_1 cm_2 vss rhigh w=0.5u l=800u
XRcm3 cm_2 cm_3 vss rhigh w=0.5u l=800u
XRcm4 cm_3 cm_4 vss rhigh w=0.5u l=800u
XRcm5 cm_4 vcm vss rhigh w=0.5u l=800u ; five units above the tap
XRcm6 vcm cm_6 vss rhigh w=0.5u l=800u
XRcm7 cm_6 cm_7 vss rhigh w=0.5u l=800u
XRcm8 cm_7 cm_8 vss rhigh w=0.5u l=800u
XRcm9 cm_8 vss vss rhigh w=0.5u l=800u ; four below
XC_cm vcm vss cap_cmim w=30u l=30u ; 1.35 pF, about 7 us with the divider's 5.3 MOhm

.ends
