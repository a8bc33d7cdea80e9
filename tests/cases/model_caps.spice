* extracted cells for the model bench's wire-load reader
.subckt other vpr vss
C0 vpr vss 1f
.ends
.subckt pixel pd vpr vsum vamp vss
C0 vpr vss 10f
C1 vpr vsum 2f
C2 vsum vpr 1e-15
C3 vamp vss 4.5e-15
C4 vamp vpr 500a
C5 pd vss 0.25f
C6 net_1 net_2 7f
C7 vsum vsum 3f
X0 vsum vpr cap_cmim w=3.1u l=3.1u
R0 net_3 0 1e15
.ends
