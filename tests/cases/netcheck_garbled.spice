.subckt guard_ring vss vdd
<<<<<<< ours
.ends
