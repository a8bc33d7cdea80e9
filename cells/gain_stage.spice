.subckt gain_stage vin vout vsum vinn vcm rst vbn_ota vdd vss

* INPUT CAPACITOR, 8 UNITS
* vsum is on the top plates of C1 and C2: on the Metal5 bottom plates its 20 fF of wiring
* raised the noise gain and added about 7 fA/rtHz at ss_cold in the extracted pixel.
XC1a vsum vin cap_cmim w=3.1u l=3.1u ; 15 fF unit, the least that holds the noise gain near 1.17
XC1b vsum vin cap_cmim w=3.1u l=3.1u ; same unit
XC1c vsum vin cap_cmim w=3.1u l=3.1u ; same unit
XC1d vsum vin cap_cmim w=3.1u l=3.1u ; same unit
XC1e vsum vin cap_cmim w=3.1u l=3.1u ; same unit
XC1f vsum vin cap_cmim w=3.1u l=3.1u ; same unit
XC1g vsum vin cap_cmim w=3.1u l=3.1u ; same unit
XC1h vsum vin cap_cmim w=3.1u l=3.1u ; same unit

* FEEDBACK CAPACITOR, 1 UNIT
XC2 vsum vout cap_cmim w=3.1u l=3.1u ; same unit, so the ratio is exactly 8

* PSEUDO-RESISTOR
XM6 vout mid mid mid sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; L=2u: several GOhm at ff_hot, so the reset step decays slower than a frame, well on mid
XM7 vsum mid mid mid sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to XM6

* RESET SWITCH
XM8 vout rst vsum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; twice the dummy, so the dummy takes back the half that lands on vsum
* The dummy's channel forms as the switch opens and takes back the charge that the switch
* leaves on vsum, to avoid a reset step that the pseudo-resistor would bleed off during
* integrate.
XM9 vsum rst_n vsum vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; dummy, half the switch
XM10 rst_n rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; local inverter
XM11 rst_n rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; local inverter

* COMMON-MODE SAMPLE
* The OTA's + input holds vcm as sampled at the end of each reset. The shared line's noise
* and drift then never reach vamp during integrate, and the step that the sample leaves is
* common to the four buckets.
XM12 vcm rst vplus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, both ends at vcm when open, so no channel leakage
XC3 vplus vss cap_cmim w=8.16u l=8.16u ; 100 fF hold, as Cs: 400 fF took only 1.5 fA/rtHz off the noise

* AMPLIFIER
Xota vplus vinn vout vbn_ota vdd vss ota

.ends
