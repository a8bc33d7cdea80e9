.subckt follower b1 b2 b3 b4 bsel1 bsel2 bsel3 bsel4 sel_n col vdd vss

* BUCKET SELECTS
XMB1 b1 bsel1 gate vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum: keeps the gate node small
XMB2 b2 bsel2 gate vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1
XMB3 b3 bsel3 gate vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1
XMB4 b4 bsel4 gate vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1

* SOURCE FOLLOWER
XMF source gate vss source sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small gate: its channel charge moves into the first bucket read

* PIXEL SELECT
XMS col sel_n source vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 10k drop is common to the four readings
.ends follower
