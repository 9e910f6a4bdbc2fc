* the capacitor on nc shares its instance with a transistor on nc
.subckt divider_and_load nc mid vss
XC1 nc mid cap_cmim w=2.4u l=2.4u
XC2 mid vss cap_cmim w=2.4u l=2.4u
XM1 nc vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends divider_and_load

.subckt fe_core in tia nc rst rst_b vdd vss
X0 in rst tia vss sg13_lv_nmos w=1u l=0.13u ng=2
XDL nc mid vss divider_and_load
.ends fe_core
