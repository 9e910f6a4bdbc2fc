* fe_core as an extraction gives it: one flat subcircuit of kit devices and capacitors
.subckt fe_core in tia nc rst rst_b th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 nc_en ibias vdd vss
X0 in rst tia vss sg13_lv_nmos w=1u l=0.13u ng=2
X1 tia rst_b in vdd sg13_lv_pmos w=2u l=0.13u ng=2
X2 in rst_b in vss sg13_lv_nmos w=0.5u l=0.13u ng=1
X3 tia rst tia vdd sg13_lv_pmos w=1u l=0.13u ng=1
X4 mid rst vss vss sg13_lv_nmos w=1u l=0.13u ng=2
X5 s1 th1 s2 vdd sg13_lv_pmos w=1u l=0.13u ng=2
X6 so rst_b st vdd sg13_lv_pmos w=1u l=0.13u ng=2
X7 pbt nc_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
X8 nc mid cap_cmim w=2.4u l=2.4u
X9 in mid cap_cmim w=2.4u l=2.4u
X10 mid vss cap_cmim w=2.4u l=2.4u
Cw0 nc mid 0.4f
Cw1 nc vss 2f
Cw2 rst vss 1f
.ends fe_core
