* a series switch whose middle node lives only inside its subcircuit
.subckt series_switch a b rst vss
XM1 a rst n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2 n1 rst b vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends series_switch

.subckt fe_core in tia nc rst rst_b vdd vss
XSER in tia rst vss series_switch
.ends fe_core
