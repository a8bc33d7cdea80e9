.subckt readout col out col_rst vbp_col vdd vss

* COLUMN SOURCE
XMC col vbp_col vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; about 0.55 uA, near weak inversion for headroom, short for a small gate on vbp_col

* COLUMN RESET
XMRN reset_n col_rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum inverter
XMRP reset_n col_rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
XMR col reset_n vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up limits the follower current while in reset

* OUTPUT
XR1 col out vss rppd w=1u l=1u ; the wire to the converter, drawn here so that col and out stay two nets
.ends readout
