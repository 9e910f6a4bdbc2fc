FIRN settle: charge placed just after rst falls, the largest part not yet at nc from the first sample to the second, lit against dark

.param electrons=200
.param clamp_delay=4n
.param t_edge=100p
.param t_width=100p
.param code=15

* OPERATING POINT
* 1 TOhm from every node to ground, as in the small-signal benches. A gain-code unit whose
* switch is off, and both nodes of a split unit, reach vss only through junction leakage,
* and at typical and fast the operating point otherwise fails gmin and source stepping.
.option rshunt=1e12

* TIME STEP
* The step stays at the 10 ps pulse edge: at 20 ps ngspice passed over the pulse's corners
* and lost 6 % of the charge. The linearized samples sit on this grid.
.param t_step=10p
.param t_max=100p
.param t_grid=50p  ; window grid, 40 points a period at 500 MHz

* SAMPLES AND CHARGE
* The charge starts one edge after rst has fallen.
.param t_fall={0.2*tbit}
.param t_first={t_fall + clamp_delay}
.param t_second={tbit - 1n}
.param t_charge={t_fall + 2 * t_edge}
.param i_charge={electrons * 1.602176634e-19 / t_width}

.csparam electrons={electrons}
.csparam clamp_delay={clamp_delay}
.csparam t_first={t_first}
.csparam t_second={t_second}
.csparam t_first_ns={t_first * 1e9}
.csparam t_charged_ns={(t_charge + t_width) * 1e9}
.csparam t_second_ns={t_second * 1e9}
.csparam t_stop={tbit}
.csparam t_step={t_step}
.csparam t_max={t_max}
.csparam t_grid={t_grid}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias_lit vdd ibias_lit 10u
Ibias_dark vdd ibias_dark 10u

* PHASES
Vrst rst 0 PWL(0 {vdd} {t_fall} {vdd} {t_fall + t_edge} 0)
Vrst_b rst_b 0 PWL(0 0 {t_fall} 0 {t_fall + t_edge} {vdd})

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

* photocurrent out of in, charge = i_charge * t_width
Ilight in_lit 0 PULSE(0 {i_charge} {t_charge} 10p 10p {t_width - 10p})

.control
* The samples are echoed, never printed as name = value, so only the post script's figures
* are judged. echo keeps six digits, so the lit-minus-dark step is formed here, point by
* point on the shared time steps, and echoed beside the dark level.
echo "settle: electrons $&electrons"
echo "settle: charge_ns $&t_charged_ns"
echo "settle: times_ns $&t_first_ns $&t_second_ns"

* WINDOW GRID
* Every stride-th linearized point from the first sample on. When the window is not a whole
* number of grid steps, the last point falls short of the second sample by less than one.
let first = floor(t_first / t_step + 0.5)
let second = floor(t_second / t_step + 0.5)
let stride = floor(t_grid / t_step + 0.5)
let count = floor((second - first) / stride) + 1
let start_ns = first * t_step * 1e9
let grid_ns = stride * t_step * 1e9
echo "settle: window_ns $&start_ns $&grid_ns $&count"

foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  save v(nc_lit) v(nc_dark)
  tran $&t_step $&t_stop 0 $&t_max
  let dark = v(nc_dark)
  let step = v(nc_lit) - v(nc_dark)
  linearize dark step
  let first = floor(t_first / t_step + 0.5)
  let second = floor(t_second / t_step + 0.5)
  let stride = floor(t_grid / t_step + 0.5)
  let count = floor((second - first) / stride) + 1
  let dark_first = dark[first]
  let dark_second = dark[second]
  let step_first = step[first]
  let step_second = step[second]
  echo "settle: code $code dark_v $&dark_first $&dark_second step_v $&step_first $&step_second"
  * The vector stays outside the quotes: inside them ngspice echoes the quotes as well.
  let window = vector(count)
  let point = 0
  while point < count
    let window[point] = step[first + stride * point]
    let point = point + 1
  end
  echo "settle: window $code" $&window
  destroy all
end
.endc

.end
