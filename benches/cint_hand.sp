FIRN cint hand check: A0, A1 and the input capacitance of fe_core by .ac at 25 MHz, 1 H across the open switches
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param cpd=33f
.param code=15

* fe_core with inductors across its open switches, and its divider with the mid switch
.include cells.spice

* 1 TOhm from every node to ground, as in the small-signal benches: without it the operating
* point at code 0 fails gmin stepping and lands with in and tia at the rails.
.option rshunt=1e12

* SUPPLY, BIAS AND PHASES
* rst stays low as during integration; the inductors hold the reset bias.
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vrst rst 0 0
Vrst_b rst_b 0 {vdd}

* GAIN CODE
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

* CORE
Xcore in tia nc rst rst_b th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12
+ th13 th14 th15 nc_en ibias vdd 0 fe_core
Cpd in 0 {cpd}
Catt nc 0 10f
Vdrive drive 0 DC 0 AC 1
Cdrive drive in 1n

* DIVIDER ALONE
* nc driven with mid and in grounded gives C1; mid driven gives 2 C1 + C2.
Vc1 c1_nc 0 DC 0 AC 1
Xc1 c1_nc 0 0 0 rst rst_b vdd divider_as_drawn
Vmid c2_mid 0 DC 0 AC 1
Xc2 0 c2_mid 0 0 rst rst_b vdd divider_as_drawn

.control
* in is driven through 1 nF, so Re(1/v(in) - 1) times 1 nF is its capacitance.
let omega = 2 * pi * 25e6
foreach code 0 15
  alterparam code = $code
  reset
  ac lin 1 25meg 25meg
  let c_in_ff = 1e-9 * (real(v(in)) / mag(v(in))^2 - 1) * 1e15
  let a0 = v(tia) / v(in)
  let a1 = v(nc) / v(tia)
  let a0_mag = mag(a0)
  let a0_deg = ph(a0) * 180 / pi
  let a1_mag = mag(a1)
  let a1_deg = ph(a1) * 180 / pi
  echo "hand: code $code c_in_ff $&c_in_ff a0 $&a0_mag $&a0_deg a1 $&a1_mag $&a1_deg"
end
let c1_ff = mag(i(vc1)) / omega * 1e15
let c_mid_ff = mag(i(vmid)) / omega * 1e15
echo "hand: divider c1_ff $&c1_ff c_mid_ff $&c_mid_ff"
.endc

.end
