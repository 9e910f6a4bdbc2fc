FIRN recovery: an overload bit then a dark bit against two dark bits, tia after reset, and the reset pedestal

.param electrons=5000
.param clamp_delay=2n
.param t_edge=100p
.param t_reset={0.2*tbit}
.param code=15

* OPERATING POINT
* 1 TOhm from every node to ground, as in the small-signal benches. A gain-code unit whose
* switch is off, and both nodes of a split unit, reach vss only through junction leakage,
* and at typical and fast the operating point otherwise fails gmin and source stepping.
.option rshunt=1e12

* TIME STEP
.param t_step=10p
.param t_max=100p
* The default reltol of 1e-3 allows about 0.5 mV on tia, as much as the pedestal itself,
* which then moved between 0.52 and 0.68 mV with the step limit. At 1e-4 it moves by
* less than 0.01 mV between 100 and 50 ps.
.option reltol=1e-4

* RESET AND LIGHT
* rst is high for t_reset from the start of each bit, then falls over one edge. Reset opens
* where rst starts to fall, the instant the cint and settle benches count from. The light
* fills the first bit outside rst, edges included, like an 80 % return-to-zero pulse.
.param t_open={t_reset}
.param t_open_second={tbit + t_reset}
.param t_light={t_reset + t_edge}
.param t_lit={tbit - t_reset - 2 * t_edge}
.param i_light={electrons * 1.602176634e-19 / t_lit}

* SAMPLES
* The pedestal is read in the first bit, which starts from the operating point, so no earlier
* bit is still being integrated. It runs from one edge before rst starts to fall to the first
* sample, by which the injected charge has settled at tia.
.param t_closed={t_open - t_edge}
.param t_settled={t_open + clamp_delay}
.param t_overload={tbit}
.param t_recovery={t_open_second + clamp_delay}

.csparam electrons={electrons}
.csparam t_closed={t_closed}
.csparam t_settled={t_settled}
.csparam t_overload={t_overload}
.csparam t_recovery={t_recovery}
.csparam t_closed_ns={t_closed * 1e9}
.csparam t_settled_ns={t_settled * 1e9}
.csparam t_overload_ns={t_overload * 1e9}
.csparam t_recovery_ns={t_recovery * 1e9}
.csparam t_stop={2 * tbit}
.csparam t_step={t_step}
.csparam t_max={t_max}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias_lit vdd ibias_lit 10u
Ibias_dark vdd ibias_dark 10u

* PHASES
Vrst rst 0 PWL(0 {vdd} {t_open} {vdd} {t_open + t_edge} 0 {tbit} 0 {tbit + t_edge} {vdd}
+ {t_open_second} {vdd} {t_open_second + t_edge} 0)
Vrst_b rst_b 0 PWL(0 0 {t_open} 0 {t_open + t_edge} {vdd} {tbit} {vdd} {tbit + t_edge} 0
+ {t_open_second} 0 {t_open_second + t_edge} {vdd})

* GAIN CODE
* Code k drives th1 to thk low; code 0 also turns the VGA tails off.
Ven nc_en 0 {code > 0 ? vdd : 0}
Vth1 th1 0 {code >= 1 ? 0 : vdd}
Vth2 th2 0 {code >= 2 ? 0 : vdd}
Vth3 th3 0 {code >= 3 ? 0 : vdd}
Vth4 th4 0 {code >= 4 ? 0 : vdd}
Vth5 th5 0 {code >= 5 ? 0 : vdd}
Vth6 th6 0 {code >= 6 ? 0 : vdd}
Vth7 th7 0 {code >= 7 ? 0 : vdd}
Vth8 th8 0 {code >= 8 ? 0 : vdd}
Vth9 th9 0 {code >= 9 ? 0 : vdd}
Vth10 th10 0 {code >= 10 ? 0 : vdd}
Vth11 th11 0 {code >= 11 ? 0 : vdd}
Vth12 th12 0 {code >= 12 ? 0 : vdd}
Vth13 th13 0 {code >= 13 ? 0 : vdd}
Vth14 th14 0 {code >= 14 ? 0 : vdd}
Vth15 th15 0 {code >= 15 ? 0 : vdd}

* LIT AND DARK CORES
Xlit in_lit tia_lit nc_lit rst rst_b th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 nc_en ibias_lit vdd 0 fe_core
Xdark in_dark tia_dark nc_dark rst rst_b th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 nc_en ibias_dark vdd 0 fe_core

* photodiode and the attenuator's input
Cpd_lit in_lit 0 {cpd}
Cpd_dark in_dark 0 {cpd}
Catt_lit nc_lit 0 10f
Catt_dark nc_dark 0 10f

* photocurrent out of in, charge = i_light * t_lit
Ilight in_lit 0 PULSE(0 {i_light} {t_light} {t_edge} {t_edge} {t_lit - t_edge})

.control
* The samples are echoed, never printed as name = value, so only the post script's figures
* are judged.
echo "recovery: electrons $&electrons"
echo "recovery: times_ns $&t_closed_ns $&t_settled_ns"
echo "recovery: overload_ns $&t_overload_ns"
echo "recovery: recovery_ns $&t_recovery_ns"
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  save v(tia_lit) v(tia_dark)
  tran $&t_step $&t_stop 0 $&t_max
  let lit = v(tia_lit)
  let dark = v(tia_dark)
  linearize lit dark
  let closed = floor(t_closed / t_step + 0.5)
  let settled = floor(t_settled / t_step + 0.5)
  let overload = floor(t_overload / t_step + 0.5)
  let recovery = floor(t_recovery / t_step + 0.5)
  let dark_closed = dark[closed]
  let dark_settled = dark[settled]
  let lit_overload = lit[overload]
  let dark_overload = dark[overload]
  let lit_recovery = lit[recovery]
  let dark_recovery = dark[recovery]
  echo "recovery: code $code pedestal_v $&dark_closed $&dark_settled overload_v $&lit_overload $&dark_overload recovery_v $&lit_recovery $&dark_recovery"
  destroy all
end
.endc

.end
