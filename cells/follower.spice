.subckt follower b1 b2 b3 b4 bsel1 bsel2 bsel3 bsel4 sel_n col_rst vref col vdd vss

* BUCKET SELECTS
XMB1 b1 bsel1 bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum: keeps the bus small
XMB2 b2 bsel2 bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1
XMB3 b3 bsel3 bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1
XMB4 b4 bsel4 bus vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bucket 1

* GATE ACCESS
* The bucket selects are shared by the column, so the bus reaches the follower gate only
* while this pixel is selected. The gate is set to vref during every column reset, so each
* of the four buckets meets the gate in the same state and the gate charge stays common.
XMP bus sel_n gate vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, a few MOhm at 0.45 V is enough for a few fF
XMC gate col_rst vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum: its injection is the same for every read

* SOURCE FOLLOWER
XMF source gate vss source sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small gate, body on source

* PIXEL SELECT
XMS col sel_n source vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 10k drop is common to the four readings

.ends follower
