.subckt guard_ring vss vdd
XD vdd vss vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
