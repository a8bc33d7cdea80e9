* extracted cell with a damaged capacitor value
.subckt pixel pd vpr vsum vamp vss
C0 vpr vss 10f
C1 vpr vsum 2.x5f
.ends
