# Hand sizing report

Written by sizing/firn_sizing.py from the tables in sizing/tables, at commit 2c4a026.
The tables come from ngspice sweeps of the kit's devices. Every figure here is computed from them with the equations and nodal models of the sizing code, not from a circuit simulation. Crossing corners are printed, not held to the rules.

## Sizes

| Part | Choice |
|---|---|
| inverter | Wn 4 um, Wp 8 um, L 0.25 um |
| divider | C1 20 fF, C2 100 fF at typical MIM |
| reset switch | NMOS 1 um, PMOS 2 um, L 0.13 um, dummies half of each |
| VGA pair | W 8 um, L 0.25 um, 30 uA per side, cascoded |
| VGA load | 11.67 kOhm rppd (0.35 V at typical) |
| VGA degeneration | unit 25.54 kOhm rppd with a 4 um switch, 0.03 units always on, codes switch 1, 2, 4 and 8 units |
| post-amplifier | attenuation 3 before the bases, bases at vpa - 0.1 V, tail 40 uA, R_E 6.00 kOhm, R_C 7.30 kOhm |

## Front end per corner

| Corner | vsw (V) | current (uA) | gm (mS) | abs(A0) | C_f (fF) | C_in (fF) | C_o (fF) | C_total (fF) | C_eq (fF) | C_sh (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.553 | 93.6 | 1.460 | 26.0 | 5.85 | 63.5 | 22.2 | 239 | 2.72 | 17.3 |
| slow | 0.504 | 40.5 | 0.787 | 24.8 | 5.61 | 61.3 | 22.1 | 225 | 2.99 | 19.0 |
| fast | 0.604 | 199.5 | 2.539 | 26.5 | 6.17 | 65.5 | 22.5 | 251 | 2.45 | 15.6 |
| slow_cold | 0.514 | 20.3 | 0.649 | 30.8 | 5.73 | 60.8 | 22.8 | 262 | 2.99 | 19.0 |
| fast_hot | 0.492 | 103.5 | 1.416 | 21.9 | 6.05 | 64.1 | 22.2 | 218 | 2.45 | 15.6 |

### A1 per code

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.40 | 0.69 | 0.92 | 1.11 | 1.26 | 1.39 | 1.50 | 1.59 | 1.67 | 1.74 | 1.81 | 1.86 | 1.91 | 1.96 | 2.00 |
| slow | 0.40 | 0.69 | 0.91 | 1.10 | 1.25 | 1.37 | 1.48 | 1.57 | 1.65 | 1.72 | 1.78 | 1.83 | 1.88 | 1.92 | 1.96 |
| fast | 0.40 | 0.70 | 0.94 | 1.13 | 1.29 | 1.42 | 1.54 | 1.64 | 1.72 | 1.80 | 1.86 | 1.92 | 1.98 | 2.03 | 2.07 |
| slow_cold | 0.41 | 0.73 | 0.99 | 1.20 | 1.39 | 1.54 | 1.68 | 1.80 | 1.90 | 1.99 | 2.08 | 2.15 | 2.22 | 2.28 | 2.34 |
| fast_hot | 0.39 | 0.65 | 0.86 | 1.01 | 1.14 | 1.24 | 1.33 | 1.40 | 1.47 | 1.52 | 1.57 | 1.61 | 1.65 | 1.68 | 1.71 |

### abs(C_M) per code (fF)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 11.0 | 31.8 | 48.1 | 61.2 | 72.0 | 81.0 | 88.7 | 95.3 | 101.1 | 106.1 | 110.5 | 114.5 | 118.1 | 121.3 | 124.2 |
| slow | 10.5 | 32.0 | 48.8 | 62.3 | 73.4 | 82.7 | 90.6 | 97.3 | 103.2 | 108.3 | 112.9 | 116.9 | 120.6 | 123.8 | 126.8 |
| fast | 10.6 | 30.0 | 45.4 | 57.9 | 68.2 | 76.9 | 84.3 | 90.7 | 96.2 | 101.1 | 105.5 | 109.3 | 112.8 | 115.9 | 118.8 |
| slow_cold | 18.8 | 48.0 | 71.9 | 91.8 | 108.6 | 123.0 | 135.5 | 146.4 | 156.0 | 164.6 | 172.3 | 179.1 | 185.4 | 191.0 | 196.2 |
| fast_hot | 5.1 | 19.5 | 30.3 | 38.8 | 45.5 | 51.1 | 55.7 | 59.7 | 63.0 | 66.0 | 68.5 | 70.8 | 72.8 | 74.6 | 76.2 |

### Loop gain T per code

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.118 | 0.205 | 0.274 | 0.329 | 0.374 | 0.412 | 0.444 | 0.472 | 0.496 | 0.517 | 0.535 | 0.552 | 0.567 | 0.580 | 0.592 |
| slow | 0.131 | 0.226 | 0.301 | 0.361 | 0.411 | 0.452 | 0.487 | 0.517 | 0.543 | 0.566 | 0.586 | 0.604 | 0.620 | 0.634 | 0.647 |
| fast | 0.104 | 0.182 | 0.243 | 0.293 | 0.334 | 0.369 | 0.398 | 0.424 | 0.446 | 0.465 | 0.483 | 0.498 | 0.512 | 0.524 | 0.536 |
| slow_cold | 0.144 | 0.256 | 0.347 | 0.423 | 0.487 | 0.542 | 0.589 | 0.631 | 0.668 | 0.700 | 0.730 | 0.756 | 0.780 | 0.801 | 0.821 |
| fast_hot | 0.095 | 0.161 | 0.210 | 0.249 | 0.280 | 0.306 | 0.327 | 0.345 | 0.361 | 0.374 | 0.386 | 0.396 | 0.405 | 0.414 | 0.421 |

### C_int,eff per code (fF)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 8.10 | 7.30 | 6.67 | 6.17 | 5.75 | 5.40 | 5.11 | 4.85 | 4.63 | 4.44 | 4.27 | 4.11 | 3.98 | 3.85 | 3.74 |
| slow | 7.88 | 7.02 | 6.34 | 5.79 | 5.35 | 4.97 | 4.66 | 4.38 | 4.15 | 3.94 | 3.76 | 3.59 | 3.45 | 3.32 | 3.20 |
| fast | 8.48 | 7.74 | 7.16 | 6.69 | 6.30 | 5.98 | 5.70 | 5.46 | 5.25 | 5.06 | 4.90 | 4.75 | 4.62 | 4.50 | 4.39 |
| slow_cold | 7.28 | 6.34 | 5.56 | 4.91 | 4.37 | 3.90 | 3.49 | 3.14 | 2.83 | 2.55 | 2.30 | 2.08 | 1.87 | 1.69 | 1.52 |
| fast_hot | 9.03 | 8.37 | 7.87 | 7.49 | 7.18 | 6.92 | 6.71 | 6.53 | 6.38 | 6.24 | 6.12 | 6.02 | 5.93 | 5.85 | 5.77 |

### Settling time constant per code (ns)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.43 | 0.50 | 0.57 | 0.63 | 0.69 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 0.99 | 1.03 | 1.07 | 1.11 | 1.15 |
| slow | 0.58 | 0.70 | 0.82 | 0.92 | 1.02 | 1.12 | 1.22 | 1.31 | 1.40 | 1.48 | 1.57 | 1.65 | 1.73 | 1.81 | 1.88 |
| fast | 0.34 | 0.38 | 0.43 | 0.46 | 0.50 | 0.53 | 0.56 | 0.59 | 0.62 | 0.65 | 0.67 | 0.70 | 0.72 | 0.74 | 0.76 |
| slow_cold | 0.67 | 0.84 | 1.02 | 1.19 | 1.38 | 1.58 | 1.80 | 2.03 | 2.29 | 2.56 | 2.87 | 3.20 | 3.58 | 3.99 | 4.46 |
| fast_hot | 0.36 | 0.41 | 0.45 | 0.48 | 0.51 | 0.53 | 0.56 | 0.58 | 0.59 | 0.61 | 0.63 | 0.64 | 0.65 | 0.66 | 0.67 |

## Loop rules

The inverter width, VGA pair width, load drop and top-code gain were chosen from 210 candidates, of which 28 meet every rule that guards a binding row (the first four). Among those, the one with the least settling time constant at code 15 was taken. The best figure any of them reaches on the other rules is:

- largest step between adjacent codes: 12.91 fF
- nc swing of a nominal one over its room: 0.28
- settling time constant, every code: 1.88 ns

The step rule is judged here on codes 1 to 2 and 14 to 15 only; the tables below judge every step.

### Locked corners

| Rule | Worst corner | Value | Limit | Result |
|---|---|---|---|---|
| C_M magnitude at code 15 | fast | 118.78 fF | >= 105.00 fF | holds |
| T at code 15 | slow | 0.65  | <= 0.75  | holds |
| C_M magnitude at code 1 | typical | 11.01 fF | <= 16.00 fF | holds |
| largest step between adjacent codes | slow | 21.52 fF | <= 10.00 fF | MISSED |
| C_int,eff at the best code | fast | 4.39 fF | <= 4.50 fF | holds |
| nc swing of a nominal one over its room | slow | 0.29  | <= 0.50  | holds |
| settling time constant, every code | slow | 1.88 ns | <= 0.55 ns | MISSED |

### Crossing corners (printed only)

| Rule | Worst corner | Value | Limit | Result |
|---|---|---|---|---|
| C_M magnitude at code 15 | fast_hot | 76.24 fF | >= 105.00 fF | MISSED |
| T at code 15 | slow_cold | 0.82  | <= 0.75  | MISSED |
| C_M magnitude at code 1 | slow_cold | 18.79 fF | <= 16.00 fF | MISSED |
| largest step between adjacent codes | slow_cold | 29.21 fF | <= 10.00 fF | MISSED |
| C_int,eff at the best code | fast_hot | 5.77 fF | <= 4.50 fF | MISSED |
| nc swing of a nominal one over its room | slow_cold | 0.61  | <= 0.50  | MISSED |
| settling time constant, every code | slow_cold | 4.46 ns | <= 0.55 ns | MISSED |

## TIA settling and the first sample

The slowest pole of the nodal model (in, tia, nc and mid, reset open) sets how much of a charge placed just after rst falls is still to arrive at the first sample.

| Corner | tau at code 15 (ns) | left at 2 ns | rejection at 2 ns (dB) | delay for 30 dB (ns) |
|---|---|---|---|---|
| typical | 1.15 | 17.6 % | 15.1 | 4.0 |
| slow | 1.88 | 34.6 % | 9.2 | 6.5 |
| fast | 0.76 | 7.2 % | 22.9 | 2.6 |
| slow_cold | 4.46 | 63.8 % | 3.9 | 15.4 |
| fast_hot | 0.67 | 5.2 % | 25.8 | 2.3 |

## Reset

Reset closed for 4 ns after a 5,000-electron bit at code 15; the limit on in is 40 uV.

| Corner | R_on (kOhm) | start on in (mV) | start on tia (mV) | slowest tau (ns) | residual on in (uV) |
|---|---|---|---|---|---|
| typical | 2.58 | -8.23 | 214.0 | 0.091 | 0.00 |
| slow | 6.73 | -10.09 | 250.5 | 0.213 | 0.00 |
| fast | 1.31 | -6.88 | 182.3 | 0.048 | 0.00 |
| slow_cold | 22.71 | -16.19 | 465.7 | 0.487 | 16.06 |
| fast_hot | 2.09 | -6.35 | 138.8 | 0.076 | 0.00 |

Channel charge at the fast corner, released half to each side when reset opens: NMOS 610 electrons and PMOS 676 holes per side. The dummies take up these halves to first order. Without them the net half-charge of 67 electrons would step tia by 2 mV at code 15, against the 30 mV pedestal budget.

## Noise

Equation (4) with the CDS weighting over a 13 ns window and the TIA's own bandwidth, at code 15. Only the inverter is counted; the other entries of the budget are carried as budgeted.

| Corner | Gamma | C noise (fF) | thermal (e) | flicker (e) | with the rest of the budget (e) |
|---|---|---|---|---|---|
| typical | 1.11 | -54.8 | 25 | 10 | 46 |
| slow | 1.10 | -59.9 | 32 | 11 | 50 |
| fast | 1.12 | -47.1 | 18 | 8 | 42 |
| slow_cold | 1.07 | -129.7 | 39 | 13 | 55 |
| fast_hot | 1.13 | -6.1 | 4 | 1 | 38 |

Budget: TIA thermal 70, TIA flicker 30, VGA 20, reset 10, post-amplifier and later 30, 85 in quadrature.

## Swing at code 15

| Corner | tia DC (V) | tia swing (mV) | tia room (mV) | nc DC (V) | nc swing (mV) | nc room (mV) | base DC (V) | base swing (mV) | base linear (mV) | output DC (V) | output swing (mV) | follower (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.553 | 51 | 547 | 0.850 | 103 | 492 | 1.400 | 34 | 141 | 1.354 | 34 | 0.600 |
| slow | 0.504 | 60 | 476 | 0.692 | 118 | 408 | 1.250 | 39 | 155 | 1.188 | 39 | 0.477 |
| fast | 0.604 | 44 | 616 | 1.006 | 91 | 579 | 1.550 | 30 | 130 | 1.519 | 31 | 0.716 |
| slow_cold | 0.514 | 126 | 466 | 0.699 | 295 | 481 | 1.250 | 98 | 163 | 1.191 | 104 | 0.405 |
| fast_hot | 0.492 | 33 | 488 | 0.761 | 57 | 370 | 1.250 | 19 | 125 | 1.217 | 18 | 0.494 |

## Post-amplifier

| Corner | V_BE (V) | emitters (V) | tail node, lowest (V) | gain from bases | nc to output | off-side V_CE (V) | on-side V_CE, least (V) | Result |
|---|---|---|---|---|---|---|---|---|
| typical | 0.745 | 0.655 | 0.472 | 1.00 | 0.33 | 1.10 | 0.57 | holds |
| slow | 0.688 | 0.562 | 0.361 | 0.98 | 0.33 | 1.08 | 0.49 | holds |
| fast | 0.814 | 0.736 | 0.571 | 1.03 | 0.34 | 1.14 | 0.66 | holds |
| slow_cold | 0.825 | 0.425 | 0.148 | 1.06 | 0.35 | 1.20 | 0.46 | tail headroom, linear range |
| fast_hot | 0.670 | 0.580 | 0.429 | 0.94 | 0.31 | 1.01 | 0.56 | holds |

The tail mirror needs 0.15 V at the lowest tail node, reached with twice the pedestal plus 1,500 electrons on the bases. The off-side V_CE is the overload case, with the other side carrying the whole tail, against the 1.4 V row. The on side must keep 0.3 V out of saturation.

## Current

| Block | Budget (mA) | typical | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| TIA | 0.35 | 0.094 | 0.041 | 0.199 | 0.020 | 0.104 |
| VGA and DC loop | 0.40 | 0.070 | 0.070 | 0.070 | 0.070 | 0.070 |
| post-amplifier | 0.35 | 0.040 | 0.040 | 0.040 | 0.040 | 0.040 |
| CDS sampler | 0.05 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| comparator with followers | 0.45 | 0.100 | 0.100 | 0.100 | 0.100 | 0.100 |
| bias distribution and ibias | 0.15 | 0.070 | 0.070 | 0.070 | 0.070 | 0.070 |
| total | 1.75 | 0.374 | 0.321 | 0.479 | 0.300 | 0.384 |

The inverter current follows the corner. Every other block is fed from the 10 uA ibias through mirrors and is given at its design current.

## Model limits

- Per-um device figures come from devices of two 1 um fingers in the tables. Drawn devices with other finger widths differ by a few percent in gm.
- The VGA is a transconductance into a resistive load with one pole. Its DC loop is not modelled, and the room at nc keeps 0.1 V for the input device and 0.1 V for its cascode.
- The reset model takes the inverter small-signal, although tia starts hundreds of millivolts from its operating point. The recovery bench, not this model, measures the recovery row.
- The noise counts the inverter only. At code 15 the negative capacitance over-compensates the input capacitance, so the capacitance of equation (4) is negative and the estimate is small there. The VGA, reset and later stages are carried at their budgets.
- The comparator follower level is the preamplifier collector at balance less one V_BE, with no load on the follower.

