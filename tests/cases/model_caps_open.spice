* extracted cell cut off before its end
.subckt pixel pd vpr vsum vamp vss
C0 vpr vss 10f
C1 vpr vsum 2f
