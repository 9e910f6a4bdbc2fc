.subckt fe_core in tia nc rst rst_b vdd vss
XQ in tia rst rst_b vdd vss mystery_switch
.ends fe_core
