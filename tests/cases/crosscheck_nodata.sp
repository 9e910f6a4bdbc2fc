* Charge-step deck that runs but writes no data file
.include values.sp

Vdd vdd 0 {vdd}
Rin_light vdd in_light 10k
Cin_light in_light 0 10f

.tran {t_step} {t_stop} 0 {t_step}

.control
run
.endc
.end
