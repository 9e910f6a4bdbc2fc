.subckt guard_ring vss vdd sub
.ends
