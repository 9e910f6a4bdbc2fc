* Substrate ring and n-well isolation ring, no devices
.subckt guard_ring vss vdd
.ends
