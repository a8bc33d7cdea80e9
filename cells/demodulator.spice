.subckt demodulator vamp trk1 trk2 trk3 trk4 shr1 shr2 shr3 shr4 b1 b2 b3 b4 vss

* BUCKET 1
XMT1 vamp trk1 s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; twice the minimum width: at ss_cold a minimum device at +3 sigma of Vt barely conducts
XMS1 s1 shr1 b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as XMT1: at minimum width one ss_cold sample's share was still 16% short after the half period
XCS1 s1 vss cap_cmim w=8.16u l=8.16u ; Cs 100f: twice the nominal, halves switch charge mismatch
XCI1 b1 vss cap_cmim w=31.62u l=31.62u ; Ci 1.5p: alpha 1/16

* BUCKET 2
XMT2 vamp trk2 s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bucket 1
XMS2 s2 shr2 b2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bucket 1
XCS2 s2 vss cap_cmim w=8.16u l=8.16u ; as bucket 1
XCI2 b2 vss cap_cmim w=31.62u l=31.62u ; as bucket 1

* BUCKET 3
XMT3 vamp trk3 s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bucket 1
XMS3 s3 shr3 b3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bucket 1
XCS3 s3 vss cap_cmim w=8.16u l=8.16u ; as bucket 1
XCI3 b3 vss cap_cmim w=31.62u l=31.62u ; as bucket 1

* BUCKET 4
XMT4 vamp trk4 s4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bucket 1
XMS4 s4 shr4 b4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bucket 1
XCS4 s4 vss cap_cmim w=8.16u l=8.16u ; as bucket 1
XCI4 b4 vss cap_cmim w=31.62u l=31.62u ; as bucket 1

.ends demodulator
