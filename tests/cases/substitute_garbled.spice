.subckt fe_core in tia nc rst rst_b vdd vss
X0 in rst tia vss sg13_lv_nmos w=1u l=0.13u ng=2
X1 tia rst_b in vdd sg13_lv_pmos w=2u l=0.13u ng=2
