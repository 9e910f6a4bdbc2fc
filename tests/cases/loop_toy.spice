* Toy loop of known gain with fe_core's ports: nc drives x through a MIM, and a controlled
* source returns gain * v(x) to nc through 5 kOhm. The gain is 1 at code 15 and 0.8 below.
.subckt fe_core in tia nc rst rst_b th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 nc_en ibias vdd vss
XC1 nc x cap_cmim w=10u l=10u
Rx x vss 20k
Cx x vss 50f
Bgain drive vss V = v(x, vss) * (v(th15, vss) < 0.6 ? 1.0 : 0.8)
Rout drive nc 5k
Rin in vss 1meg
Rtia tia vss 1meg
Rbias ibias vss 10k
.ends
