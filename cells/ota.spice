.subckt ota inp inn out vbn_ota vdd vss

* INPUT PAIR
XM1 mir inp tail vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 3 um2 for more gm/I at 340 nA with little added Cin, L=1u for gain
XM2 out inn tail vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matched to XM1

* MIRROR
* The mirror's noise current is thermal, so most of its headroom goes into source
* resistors, whose noise current is 4kT/R, rather than into the overdrive of the devices.
XM3 mir mir deg_mir vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; near weak inversion, low VSG leaves room for the resistor
XM4 out mir deg_out vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to XM3
XR3 vdd deg_mir vss rhigh w=0.5u l=220u ; about 600k, XM1 keeps 57 mV of VDS - VDSsat at ss_cold
XR4 vdd deg_out vss rhigh w=0.5u l=220u ; matched to XR3

* TAIL
XM5 tail vbn_ota vss vss sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u ; 13 fingers of the bias diode finger, L=2u for ro

.ends
