.subckt ota inp inn out vbn_ota vdd vss

* INPUT PAIR
XM1 mir inp tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion, L=1u for gain, 2 um2 against Cin
XM2 out inn tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM1

* MIRROR
XM3 mir mir vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; strong inversion keeps its gm and noise low
XM4 out mir vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matched to XM3

* TAIL
XM5 tail vbn_ota vss vss sg13_lv_nmos w=6.5u l=2u ng=13 as=1.31p ad=1.31p ps=12.24u pd=12.24u ; 13 fingers of the bias diode finger, L=2u for ro

.ends
