# Hand sizing report

Written by sizing/firn_sizing.py from the tables in sizing/tables, at commit 309cce6.
Figures come from the tables and the equations of the sizing code, not from a circuit simulation, except where a table says otherwise. Crossing corners are printed, not held to the rules.

## Sizes

| Part | Choice |
|---|---|
| inverter | Wn 3 um, Wp 6 um, L 0.25 um |
| divider | C1 20 fF, C2 100 fF at typical MIM |
| reset switch | NMOS 1 um, PMOS 2 um, L 0.13 um, dummies half of each |
| VGA pair | W 8 um, L 0.25 um, 30 uA per side, cascoded |
| VGA load | 10.00 kOhm rppd (0.3 V at typical) |
| VGA degeneration | unit 21.37 kOhm rppd with a 4 um switch, 0.04 units always on, codes switch 1, 2, 4 and 8 units |
| post-amplifier | attenuation 3 before the bases, bases at vpa - 0.1 V, tail 40 uA, R_E 5.75 kOhm, R_C 7.05 kOhm |

## Front end per corner

| Corner | vsw (V) | current (uA) | gm (mS) | abs(A0) | C_f (fF) | C_in (fF) | C_o (fF) | C_total (fF) | C_eq (fF) | C_sh (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.553 | 70.2 | 1.095 | 26.0 | 5.06 | 59.7 | 26.2 | 214 | 2.72 | 17.3 |
| slow | 0.504 | 30.4 | 0.590 | 24.8 | 4.89 | 58.1 | 26.4 | 203 | 2.99 | 19.0 |
| fast | 0.604 | 149.6 | 1.904 | 26.5 | 5.31 | 61.1 | 26.4 | 222 | 2.45 | 15.6 |
| slow_cold | 0.514 | 15.2 | 0.487 | 30.8 | 4.98 | 57.7 | 27.0 | 235 | 2.99 | 19.0 |
| fast_hot | 0.492 | 77.6 | 1.062 | 21.9 | 5.22 | 60.1 | 26.2 | 195 | 2.45 | 15.6 |

### A1 per code

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.40 | 0.68 | 0.89 | 1.06 | 1.19 | 1.30 | 1.39 | 1.47 | 1.54 | 1.59 | 1.65 | 1.69 | 1.73 | 1.77 | 1.80 |
| slow | 0.40 | 0.67 | 0.88 | 1.04 | 1.17 | 1.28 | 1.37 | 1.44 | 1.51 | 1.57 | 1.62 | 1.66 | 1.70 | 1.73 | 1.77 |
| fast | 0.40 | 0.69 | 0.91 | 1.08 | 1.22 | 1.33 | 1.43 | 1.51 | 1.58 | 1.65 | 1.70 | 1.75 | 1.79 | 1.83 | 1.87 |
| slow_cold | 0.41 | 0.72 | 0.96 | 1.16 | 1.32 | 1.46 | 1.57 | 1.67 | 1.76 | 1.84 | 1.91 | 1.97 | 2.03 | 2.08 | 2.12 |
| fast_hot | 0.38 | 0.63 | 0.82 | 0.95 | 1.06 | 1.15 | 1.22 | 1.28 | 1.33 | 1.38 | 1.42 | 1.45 | 1.48 | 1.51 | 1.53 |

### abs(C_M) per code (fF)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 11.0 | 30.7 | 45.6 | 57.4 | 66.8 | 74.6 | 81.1 | 86.6 | 91.4 | 95.5 | 99.1 | 102.3 | 105.2 | 107.7 | 110.0 |
| slow | 10.4 | 30.8 | 46.2 | 58.3 | 68.0 | 75.9 | 82.6 | 88.2 | 93.1 | 97.3 | 101.0 | 104.2 | 107.1 | 109.7 | 112.1 |
| fast | 10.7 | 29.1 | 43.3 | 54.5 | 63.5 | 71.0 | 77.3 | 82.7 | 87.3 | 91.3 | 94.8 | 98.0 | 100.8 | 103.3 | 105.6 |
| slow_cold | 18.9 | 47.0 | 69.3 | 87.4 | 102.4 | 115.0 | 125.8 | 135.1 | 143.3 | 150.4 | 156.8 | 162.5 | 167.6 | 172.2 | 176.3 |
| fast_hot | 5.0 | 18.5 | 28.2 | 35.6 | 41.4 | 46.1 | 50.0 | 53.2 | 56.0 | 58.3 | 60.4 | 62.2 | 63.8 | 65.2 | 66.5 |

### Loop gain T per code

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.132 | 0.225 | 0.294 | 0.349 | 0.394 | 0.430 | 0.460 | 0.486 | 0.508 | 0.528 | 0.545 | 0.560 | 0.573 | 0.585 | 0.596 |
| slow | 0.145 | 0.245 | 0.321 | 0.380 | 0.428 | 0.467 | 0.500 | 0.528 | 0.551 | 0.572 | 0.590 | 0.606 | 0.621 | 0.633 | 0.645 |
| fast | 0.118 | 0.201 | 0.265 | 0.315 | 0.355 | 0.389 | 0.417 | 0.441 | 0.462 | 0.480 | 0.496 | 0.510 | 0.523 | 0.534 | 0.544 |
| slow_cold | 0.161 | 0.281 | 0.376 | 0.453 | 0.517 | 0.570 | 0.616 | 0.656 | 0.691 | 0.721 | 0.748 | 0.772 | 0.794 | 0.814 | 0.831 |
| fast_hot | 0.106 | 0.175 | 0.225 | 0.263 | 0.293 | 0.317 | 0.336 | 0.353 | 0.367 | 0.379 | 0.390 | 0.399 | 0.407 | 0.414 | 0.421 |

### C_int,eff per code (fF)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 7.13 | 6.37 | 5.80 | 5.35 | 4.99 | 4.69 | 4.44 | 4.22 | 4.04 | 3.88 | 3.74 | 3.62 | 3.51 | 3.41 | 3.32 |
| slow | 7.00 | 6.18 | 5.56 | 5.08 | 4.69 | 4.36 | 4.10 | 3.87 | 3.67 | 3.50 | 3.36 | 3.22 | 3.11 | 3.00 | 2.91 |
| fast | 7.41 | 6.71 | 6.18 | 5.75 | 5.41 | 5.13 | 4.89 | 4.69 | 4.52 | 4.36 | 4.23 | 4.11 | 4.01 | 3.91 | 3.83 |
| slow_cold | 6.40 | 5.49 | 4.76 | 4.17 | 3.69 | 3.28 | 2.93 | 2.62 | 2.36 | 2.13 | 1.92 | 1.74 | 1.57 | 1.42 | 1.29 |
| fast_hot | 7.97 | 7.36 | 6.91 | 6.57 | 6.31 | 6.09 | 5.91 | 5.77 | 5.64 | 5.53 | 5.44 | 5.36 | 5.28 | 5.22 | 5.16 |

### Settling time constant per code (ns)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.45 | 0.55 | 0.63 | 0.71 | 0.78 | 0.84 | 0.90 | 0.96 | 1.01 | 1.06 | 1.10 | 1.15 | 1.19 | 1.23 | 1.27 |
| slow | 0.73 | 0.88 | 1.02 | 1.16 | 1.28 | 1.39 | 1.51 | 1.61 | 1.71 | 1.81 | 1.90 | 1.99 | 2.07 | 2.16 | 2.23 |
| fast | 0.32 | 0.38 | 0.43 | 0.47 | 0.51 | 0.55 | 0.58 | 0.62 | 0.65 | 0.67 | 0.70 | 0.72 | 0.75 | 0.77 | 0.79 |
| slow_cold | 0.94 | 1.16 | 1.39 | 1.63 | 1.89 | 2.17 | 2.46 | 2.78 | 3.12 | 3.49 | 3.89 | 4.33 | 4.82 | 5.35 | 5.94 |
| fast_hot | 0.38 | 0.45 | 0.49 | 0.53 | 0.57 | 0.59 | 0.62 | 0.64 | 0.66 | 0.68 | 0.69 | 0.71 | 0.72 | 0.73 | 0.74 |

## Loop rules

The inverter width, VGA pair width, load drop and top-code gain were chosen from 210 candidates, of which 24 meet every rule that guards a binding row (the first four). Among those, the one with the least settling time constant at code 15 was taken. The best figure any of them reaches on the other rules is:

- largest step between adjacent codes: 12.91 fF
- nc swing of a nominal one over its room: 0.25
- settling time constant, every code: 2.23 ns

The step rule is judged here on codes 1 to 2 and 14 to 15 only; the tables below judge every step.

### Locked corners

| Rule | Worst corner | Value | Limit | Result |
|---|---|---|---|---|
| C_M magnitude at code 15 | fast | 105.56 fF | >= 105.00 fF | holds |
| T at code 15 | slow | 0.64  | <= 0.75  | holds |
| C_M magnitude at code 1 | typical | 11.01 fF | <= 16.00 fF | holds |
| largest step between adjacent codes | slow | 20.38 fF | <= 10.00 fF | MISSED |
| C_int,eff at the best code | fast | 3.83 fF | <= 5.00 fF | holds |
| nc swing of a nominal one over its room | slow | 0.25  | <= 0.50  | holds |
| settling time constant, every code | slow | 2.23 ns | <= 0.55 ns | MISSED |

### Crossing corners (printed only)

| Rule | Worst corner | Value | Limit | Result |
|---|---|---|---|---|
| C_M magnitude at code 15 | fast_hot | 66.47 fF | >= 105.00 fF | MISSED |
| T at code 15 | slow_cold | 0.83  | <= 0.75  | MISSED |
| C_M magnitude at code 1 | slow_cold | 18.95 fF | <= 16.00 fF | MISSED |
| largest step between adjacent codes | slow_cold | 28.06 fF | <= 10.00 fF | MISSED |
| C_int,eff at the best code | fast_hot | 5.16 fF | <= 5.00 fF | MISSED |
| nc swing of a nominal one over its room | slow_cold | 0.59  | <= 0.50  | MISSED |
| settling time constant, every code | slow_cold | 5.94 ns | <= 0.55 ns | MISSED |

## TIA settling and the first sample

The slowest pole of the nodal model (in, tia, nc and mid, reset open) sets how much of a charge placed just after rst falls is still to arrive at the first sample.

| Corner | tau at code 15 (ns) | left at 2 ns | rejection at 2 ns (dB) | delay for 30 dB (ns) |
|---|---|---|---|---|
| typical | 1.27 | 20.7 % | 13.7 | 4.4 |
| slow | 2.23 | 40.9 % | 7.8 | 7.7 |
| fast | 0.79 | 7.9 % | 22.1 | 2.7 |
| slow_cold | 5.94 | 71.4 % | 2.9 | 20.5 |
| fast_hot | 0.74 | 6.7 % | 23.5 | 2.6 |

## Reset

Reset closed for 4 ns after a 5,000-electron bit at code 15; the limit on in is 40 uV.

| Corner | R_on (kOhm) | start on in (mV) | start on tia (mV) | slowest tau (ns) | residual on in (uV) |
|---|---|---|---|---|---|
| typical | 2.58 | -9.28 | 241.1 | 0.105 | 0.00 |
| slow | 6.73 | -11.10 | 275.5 | 0.254 | 0.01 |
| fast | 1.31 | -7.90 | 209.4 | 0.055 | 0.00 |
| slow_cold | 22.71 | -17.60 | 465.7 | 0.634 | 5.43 |
| fast_hot | 2.09 | -7.10 | 155.2 | 0.087 | 0.00 |

Channel charge at the fast corner, released half to each side when reset opens: NMOS 610 electrons and PMOS 676 holes per side. The dummies take up these halves to first order. Without them the net half-charge of 67 electrons would step tia by 3 mV at code 15, against the 30 mV pedestal budget.

## Noise

Equation (4) with the CDS weighting over a 13 ns window and the TIA's own bandwidth, at code 15. Only the inverter is counted; the other entries of the budget are carried as budgeted.

| Corner | Gamma | C noise (fF) | thermal (e) | flicker (e) | with the rest of the budget (e) |
|---|---|---|---|---|---|
| typical | 1.11 | -45.3 | 23 | 9 | 45 |
| slow | 1.10 | -49.1 | 28 | 10 | 48 |
| fast | 1.12 | -39.2 | 17 | 8 | 42 |
| slow_cold | 1.07 | -113.7 | 33 | 12 | 51 |
| fast_hot | 1.13 | -1.2 | 1 | 0 | 37 |

Budget: TIA thermal 70, TIA flicker 30, VGA 20, reset 10, post-amplifier and later 30, 85 in quadrature.

## Swing at code 15

| Corner | tia DC (V) | tia swing (mV) | tia room (mV) | nc DC (V) | nc swing (mV) | nc room (mV) | base DC (V) | base swing (mV) | base linear (mV) | output DC (V) | output swing (mV) | follower (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.553 | 58 | 547 | 0.900 | 104 | 542 | 1.400 | 35 | 135 | 1.359 | 35 | 0.600 |
| slow | 0.504 | 66 | 476 | 0.748 | 117 | 464 | 1.250 | 39 | 148 | 1.194 | 38 | 0.477 |
| fast | 0.604 | 50 | 616 | 1.051 | 94 | 623 | 1.550 | 31 | 123 | 1.524 | 32 | 0.716 |
| slow_cold | 0.514 | 149 | 466 | 0.753 | 317 | 535 | 1.250 | 106 | 155 | 1.196 | 112 | 0.405 |
| fast_hot | 0.492 | 37 | 488 | 0.807 | 57 | 416 | 1.250 | 19 | 119 | 1.221 | 18 | 0.494 |

## Post-amplifier

| Corner | V_BE (V) | emitters (V) | tail node, lowest (V) | gain from bases | nc to output | off-side V_CE (V) | on-side V_CE, least (V) | Result |
|---|---|---|---|---|---|---|---|---|
| typical | 0.745 | 0.655 | 0.478 | 1.00 | 0.33 | 1.09 | 0.58 | holds |
| slow | 0.688 | 0.562 | 0.369 | 0.98 | 0.33 | 1.07 | 0.50 | holds |
| fast | 0.814 | 0.736 | 0.576 | 1.03 | 0.34 | 1.13 | 0.67 | holds |
| slow_cold | 0.825 | 0.425 | 0.147 | 1.06 | 0.35 | 1.19 | 0.45 | tail headroom, linear range |
| fast_hot | 0.670 | 0.580 | 0.436 | 0.94 | 0.31 | 1.00 | 0.57 | holds |

The tail mirror needs 0.15 V at the lowest tail node, reached with twice the pedestal plus 1,500 electrons on the bases. The off-side V_CE is the overload case, with the other side carrying the whole tail, against the 1.4 V row. The on side must keep 0.3 V out of saturation.

## Current

| Block | Budget (mA) | typical | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| TIA | 0.35 | 0.070 | 0.030 | 0.150 | 0.015 | 0.078 |
| VGA and DC loop | 0.40 | 0.070 | 0.070 | 0.070 | 0.070 | 0.070 |
| post-amplifier | 0.35 | 0.040 | 0.040 | 0.040 | 0.040 | 0.040 |
| CDS sampler | 0.05 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| comparator with followers | 0.45 | 0.100 | 0.100 | 0.100 | 0.100 | 0.100 |
| bias distribution and ibias | 0.15 | 0.070 | 0.070 | 0.070 | 0.070 | 0.070 |
| total | 1.75 | 0.350 | 0.310 | 0.430 | 0.295 | 0.358 |

The inverter current follows the corner. Every other block is fed from the 10 uA ibias through mirrors and is given at its design current.

## Model limits

- Per-um device figures come from 1 um wide single-finger devices in the tables, so narrow-width and finger effects of the drawn devices are not in them.
- The VGA is a transconductance into a resistive load with one pole. Its DC loop is not modelled, and the room at nc keeps 0.1 V for the input device and 0.1 V for its cascode.
- The reset model is small-signal, so a large tia excursion settles faster here than in the recovery bench, which measures the recovery row.
- The noise counts the inverter only. At code 15 the negative capacitance over-compensates the input capacitance, so the capacitance of equation (4) is negative and the estimate is small there. The VGA, reset and later stages are carried at their budgets.
- The comparator follower level is the preamplifier collector at balance less one V_BE, with no load on the follower.

