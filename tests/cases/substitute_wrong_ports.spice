.subckt pass a b rst vss
XM1 a rst b vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pass

.subckt fe_core in tia nc rst rst_b vdd vss
XP in tia rst pass
.ends fe_core
