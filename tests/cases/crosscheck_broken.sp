* Charge-step deck with a capacitor line that has lost its value
.include values.sp

Vdd vdd 0 {vdd}
Rin_light vdd in_light 10k
Cin_light in_light 0
Rtia_light vdd tia_light 10k
Ctia_light tia_light 0 10f
Rin_dark vdd in_dark 10k
Cin_dark in_dark 0 10f
Rtia_dark vdd tia_dark 10k
Ctia_dark tia_dark 0 10f

.tran {t_step} {t_stop} 0 {t_step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata data.txt v(in_light) v(tia_light) v(in_dark) v(tia_dark)
.endc
.end
