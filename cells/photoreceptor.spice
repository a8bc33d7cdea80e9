.subckt photoreceptor pd vpr fb vbp_pr vref_pr vdd vss
* FEEDBACK
XMfb vdd fb pd vss sg13_lv_nmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; W/L=4: weak inversion to 200 nA, short L keeps vpr off the rail at ff_hot

* AMPLIFIER
XMamp vpr pd vss vss sg13_lv_nmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; weak inversion at 330 nA, L=0.4u raises pd

* LOAD
XRL t vpr vss rppd w=0.5u l=1400u ; 730k, amplifier current is drop/RL
* rppd rather than rhigh: the rhigh corners (+-25%, -2300 ppm/K) push the amplifier current past Mi at ff_hot and starve Mt
XMt vss vref_pr t t sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; wide: low VSG and low 1/gms at t
XMi t vbp_pr vdd vdd sg13_lv_pmos w=2.7u l=4u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; about 380 nA, which leaves Mt 55 nA at tt and 22 nA at ss_cold and 10 nA, long for a low noise current
.ends
