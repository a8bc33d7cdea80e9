.subckt follower b1 b2 b3 b4 bsel1 bsel2 bsel3 bsel4 sel sel_n col_rst vcm col vdd vss

* BUCKET SELECTS
XMB1 b1 bsel1 bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum: keeps the bus small
XMB2 b2 bsel2 bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1
XMB3 b3 bsel3 bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1
XMB4 b4 bsel4 bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1

* GATE ACCESS
* The bucket selects are shared by the column, so the bus reaches the follower gate only
* while this pixel is selected. Every column reset sets the bus of every pixel to vcm, and
* the selected pixel's gate through XMA, so each of the four buckets meets the gate in
* the same state. The bus of a pixel that waits for its read is joined to its buckets by
* the other pixels' reads; reset with the gate alone, it drifted through the integrate
* and took 0.15 mV from bucket 1 of every pixel but the first at the first read.
XMA bus sel gate vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nMOS: 68k passing the bucket level at ss_cold, where a pMOS measures 121M
XMC bus col_rst vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum: its injection is the same for every read

* SOURCE FOLLOWER
XMF source gate vss source sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VSG 0.41 V at ss_cold leaves the bucket level room up to 0.55 V, body on source

* PIXEL SELECT
XMS col sel_n source vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 10k drop is common to the four readings

.ends follower
