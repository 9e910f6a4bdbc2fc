# Hand sizing report

Written by sizing/firn_sizing.py from the tables in sizing/tables and the sizes of schematic/fe_core.spice, at commit d9061a3.
The tables come from ngspice sweeps of the kit's devices. Every model figure here is computed from them with the equations and nodal models of the sizing code, not from a circuit simulation. The figures of the schematic benches come from sizing/bench_figures.csv, written by sizing/bench_figures.tcl. Crossing corners are printed, not held to the rules.

## Sizes

Every size is read from schematic/fe_core.spice. The model adds the layout estimates named under Model limits, and drops them where it stands for the schematic.

| Part | Size |
|---|---|
| inverter | Wn 4 um, Wp 8 um, L 0.25 um |
| divider | cap_divider, c1_units 2, c2_units 2, unit 2.4 um: C1 20.0 fF and C2 27.9 fF at typical, of which 18.0 and 18.0 fF are drawn MIM; C2 holds 6.2 fF of extracted mid parasitic and 3.6 fF of the mid switch |
| reset switch | NMOS 0.5 um, PMOS 1 um, L 0.13 um, dummies half of each |
| mid switch | reset_switch, NMOS 1 um, PMOS 2 um, L 0.13 um, to vss |
| coupling Cc | mim_cap, 1 unit of 5.1 um: 39.8 fF drawn at typical |
| g1 restore | reset_switch, NMOS 0.5 um, PMOS 1 um, L 0.13 um, to vb |
| gain code | 15 mim_cap units from g1, each with an NMOS switch to vss; units 1, 13, 14, 15 are two MIMs in series with the switch between them (table below) |
| vb replica | rppd_pair w 1 um, l 2.9 um, both sides in series from vdd (6.52 kOhm, 0.261 V at typical), over a PMOS diode of W 8 um, L 0.13 um, well on vdd, sunk by an NMOS leg of W 16 um, L 1 um at 40 uA; 1-unit mim_cap on vb |
| VGA pair | PMOS W 12 um, L 0.13 um, 60 uA per side from PMOS tails of W 12 um, L 0.25 um on their own diode pbt of W 2 um |
| VGA cascodes | PMOS W 12 um, L 0.13 um, gates on vss |
| VGA load | rppd_pair, w 0.5 um, l 2.4 um, 5.43 kOhm (0.326 V at typical) |
| VGA degeneration | rppd_pair, w 2 um, l 0.5 um, both sides in parallel between the sources: 199 Ohm at typical |
| DC loop | PMOS pair W 2 um, L 0.5 um, NMOS mirror W 1 um, L 4 um, tail W 0.3 um, L 3 um on pb (about 94 nA), cut outside rst; g2 held on a 20-unit mim_cap to vss |
| nc follower | PMOS W 12 um, L 0.13 um, well on its source, 90 uA from a PMOS mirror output of W 24 um, L 0.25 um on pb |
| bias | ibias 10 uA into an NMOS diode of W 4 um, L 1 um; pb carries 30 uA and pbt 10 uA |
| post-amplifier | attenuation 3 before the bases, bases at vpa - 0.1 V, tail 40 uA, R_E 5.00 kOhm, R_C 6.30 kOhm |

### Gain-code attenuator

Unit k hangs on g1 while th_k is high, so code k takes units 1 to k off and the gain rises with the code. A unit below the kit's smallest MIM is two equal MIMs in series, with the switch between them. The capacitance is the drawn MIM at typical (the series pair for a split unit), and the switch's on resistance is read from the tables at the top of their V_GS sweep, which at slow is 1.05 V against 1.08 V of vdd. The last two columns are abs(C_M) at the code, at 25 MHz and typical, from the model at schematic level and from the cm bench.

| Unit | MIM side (um) | second MIM (um) | switch W (um) | C (fF) | R_on at slow (kOhm) | R_on C at slow (ps) | model abs(C_M) (fF) | cm bench abs(C_M) (fF) |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.35 | 2.35 | 0.3 | 4.3 | 3.58 | 17 | 13.6 | 10.5 |
| 2 | 8.23 |  | 4.84 | 102.9 | 0.22 | 25 | 22.5 | 18.4 |
| 3 | 6.32 |  | 2.87 | 60.9 | 0.37 | 25 | 31.4 | 26.2 |
| 4 | 5.13 |  | 1.89 | 40.3 | 0.57 | 25 | 40.3 | 34.0 |
| 5 | 4.32 |  | 1.35 | 28.7 | 0.80 | 25 | 49.2 | 41.8 |
| 6 | 3.72 |  | 1.01 | 21.4 | 1.06 | 25 | 58.2 | 49.6 |
| 7 | 3.27 |  | 0.78 | 16.6 | 1.38 | 25 | 67.1 | 57.5 |
| 8 | 2.92 |  | 0.62 | 13.3 | 1.73 | 25 | 76.1 | 65.3 |
| 9 | 2.63 |  | 0.51 | 10.8 | 2.11 | 25 | 85.1 | 73.1 |
| 10 | 2.4 |  | 0.42 | 9.0 | 2.56 | 25 | 94.1 | 81.0 |
| 11 | 2.2 |  | 0.36 | 7.6 | 2.99 | 25 | 103.2 | 88.8 |
| 12 | 2.03 |  | 0.31 | 6.5 | 3.47 | 25 | 112.2 | 96.6 |
| 13 | 2.69 | 2.69 | 0.3 | 5.6 | 3.58 | 22 | 121.7 | 104.9 |
| 14 | 2.51 | 2.51 | 0.3 | 4.9 | 3.58 | 19 | 131.2 | 113.2 |
| 15 | 2.35 | 2.35 | 0.3 | 4.3 | 3.58 | 17 | 140.9 | 121.6 |

## Front end per corner

| Corner | vsw (V) | current (uA) | gm (mS) | abs(A0) | C_f (fF) | C_in (fF) | C_o (fF) | C_total (fF) | C_eq (fF) | C_sh (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.553 | 93.6 | 1.460 | 26.0 | 5.85 | 64.7 | 6.9 | 237 | 5.91 | 14.1 |
| slow | 0.504 | 40.5 | 0.787 | 24.8 | 5.61 | 62.4 | 7.2 | 223 | 6.49 | 15.3 |
| fast | 0.604 | 199.5 | 2.539 | 26.5 | 6.17 | 66.7 | 6.6 | 249 | 5.33 | 12.9 |
| slow_cold | 0.514 | 20.3 | 0.649 | 30.8 | 5.73 | 61.9 | 7.1 | 260 | 6.49 | 15.3 |
| fast_hot | 0.492 | 103.5 | 1.416 | 21.9 | 6.05 | 65.2 | 6.8 | 217 | 5.32 | 12.9 |

## VGA and nc driver per corner

Operating point with g1 at vb and the pair balanced, and the nodal capacitances at code 15. vb comes from its replica, the rppd drop below vdd and then a PMOS diode at the pair's current density, so the pair's sources sit near the replica's top whatever the corner. The PMOS pair, cascodes and the replica diode have their wells on vdd, so their V_SG carries the body effect. C_g1 is what g1 carries to ground at low frequency, the attenuator's units included.

| Corner | replica top (V) | vb (V) | sources (V) | V_SG (V) | gm (mS) | g_mb/g_m | cascode sources (V) | nl1 (V) | R_L (kOhm) | nc (V) | follower gm (mS) | follower gain | Cc/(Cc + C_g1) | C_g1 (fF) | C_s1 (fF) | C_s2 (fF) | C_nl1 (fF) | C_nc (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.939 | 0.382 | 0.935 | 0.553 | 0.790 | 0.14 | 0.596 | 0.326 | 5.43 | 0.874 | 1.023 | 0.931 | 0.582 | 29.3 | 20.4 | 12.8 | 18.5 | 64.5 |
| slow | 0.791 | 0.194 | 0.792 | 0.598 | 0.724 | 0.13 | 0.620 | 0.361 | 6.02 | 0.954 | 0.938 | 0.927 | 0.606 | 29.2 | 21.1 | 13.3 | 18.5 | 65.5 |
| fast | 1.086 | 0.562 | 1.078 | 0.517 | 0.888 | 0.14 | 0.579 | 0.292 | 4.87 | 0.803 | 1.146 | 0.933 | 0.554 | 29.6 | 19.7 | 12.3 | 18.5 | 63.7 |
| slow_cold | 0.796 | 0.135 | 0.800 | 0.665 | 0.891 | 0.13 | 0.680 | 0.355 | 5.92 | 1.009 | 1.132 | 0.924 | 0.602 | 29.5 | 20.7 | 13.0 | 18.6 | 65.0 |
| fast_hot | 0.842 | 0.393 | 0.836 | 0.443 | 0.721 | 0.14 | 0.487 | 0.297 | 4.95 | 0.740 | 0.950 | 0.929 | 0.556 | 29.4 | 20.2 | 12.7 | 19.3 | 64.4 |

The pair's source nodes are in the nodal model. At typical each carries its tail's drain strips and overlap (7.6 fF), the pair's source strips (2.5 fF), half the degeneration's substrate capacitance (1.7 fF) and 1 fF of wiring, and s1 also the end dummies of the tail mirror and of the pair. Each attenuator unit is its MIM from g1, the switch's drain strip, and for a split unit the switch's channel and the second MIM with the switch's source strip and end dummies. Junctions are the tables' per-um drain figures and overlaps the tables' cgdol.

### Headroom

Least over the codes, with a nominal one raising tia by 1,200 electrons over C_int,eff. The tails, the follower's source and the vb leg (its drain at vb) must keep 0.15 V, and the pair and cascodes their saturation voltage, taken as 2 I / gm.

| Corner | tail V_SD (V) | follower source V_SD (V) | vb leg V_DS (V) | pair over saturation (V) | cascode over saturation (V) |
|---|---|---|---|---|---|
| typical | 0.248 | 0.326 | 0.382 | 0.187 | 0.048 |
| slow | 0.262 | 0.126 | 0.194 | 0.006 | -0.021 |
| fast | 0.230 | 0.517 | 0.562 | 0.365 | 0.102 |
| slow_cold | 0.005 | 0.071 | 0.135 | -0.015 | -1.191 |
| fast_hot | 0.235 | 0.340 | 0.393 | 0.183 | -0.008 |

### A1 per code

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.18 | 0.24 | 0.29 | 0.35 | 0.41 | 0.47 | 0.53 | 0.58 | 0.64 | 0.70 | 0.77 | 0.83 | 0.90 | 0.96 | 1.03 |
| slow | 0.18 | 0.24 | 0.30 | 0.36 | 0.42 | 0.48 | 0.54 | 0.60 | 0.67 | 0.73 | 0.80 | 0.87 | 0.94 | 1.01 | 1.08 |
| fast | 0.18 | 0.24 | 0.29 | 0.35 | 0.41 | 0.46 | 0.52 | 0.57 | 0.63 | 0.69 | 0.75 | 0.81 | 0.87 | 0.93 | 0.99 |
| slow_cold | 0.21 | 0.28 | 0.36 | 0.43 | 0.50 | 0.57 | 0.64 | 0.71 | 0.79 | 0.86 | 0.94 | 1.02 | 1.10 | 1.18 | 1.27 |
| fast_hot | 0.15 | 0.20 | 0.25 | 0.29 | 0.34 | 0.39 | 0.43 | 0.48 | 0.53 | 0.58 | 0.62 | 0.68 | 0.73 | 0.78 | 0.83 |

### abs(C_M) per code (fF)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 13.2 | 22.3 | 31.2 | 40.0 | 48.9 | 57.7 | 66.6 | 75.6 | 84.8 | 94.2 | 103.8 | 113.7 | 123.6 | 133.6 | 143.9 |
| slow | 13.8 | 23.5 | 33.2 | 42.8 | 52.5 | 62.2 | 72.0 | 82.0 | 92.2 | 102.7 | 113.4 | 124.5 | 135.6 | 146.9 | 158.5 |
| fast | 12.3 | 20.5 | 28.5 | 36.4 | 44.3 | 52.1 | 59.9 | 67.8 | 75.8 | 84.0 | 92.4 | 100.9 | 109.4 | 118.0 | 126.7 |
| slow_cold | 27.3 | 41.6 | 55.7 | 69.8 | 83.9 | 98.1 | 112.4 | 127.0 | 141.9 | 157.1 | 172.8 | 188.9 | 205.0 | 221.5 | 238.4 |
| fast_hot | 4.4 | 10.1 | 15.6 | 21.1 | 26.5 | 31.9 | 37.3 | 42.8 | 48.3 | 54.0 | 59.8 | 65.7 | 71.6 | 77.5 | 83.6 |

### abs(C_M) at 25 MHz per code (fF)

The cm bench's definition on the nodal model at 25 MHz: input capacitance at code 0 less that at the code, less the divider's shunt. The rules hold the DC figure above.

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 12.6 | 21.3 | 29.9 | 38.5 | 47.1 | 55.7 | 64.3 | 73.2 | 82.1 | 91.4 | 100.8 | 110.6 | 120.3 | 130.2 | 140.4 |
| slow | 11.6 | 20.3 | 29.0 | 37.7 | 46.6 | 55.5 | 64.7 | 74.0 | 83.6 | 93.5 | 103.8 | 114.5 | 125.2 | 136.3 | 147.7 |
| fast | 12.1 | 20.2 | 28.1 | 35.9 | 43.7 | 51.4 | 59.2 | 67.0 | 75.0 | 83.1 | 91.4 | 99.9 | 108.3 | 116.8 | 125.6 |
| slow_cold | 21.1 | 32.4 | 43.9 | 55.6 | 67.4 | 79.6 | 92.0 | 104.8 | 118.1 | 131.9 | 146.3 | 161.3 | 176.5 | 192.3 | 208.6 |
| fast_hot | 4.2 | 9.6 | 15.0 | 20.4 | 25.7 | 30.9 | 36.2 | 41.6 | 47.0 | 52.6 | 58.3 | 64.2 | 69.9 | 75.8 | 81.8 |

### Loop gain T per code

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.116 | 0.154 | 0.191 | 0.229 | 0.266 | 0.303 | 0.341 | 0.379 | 0.418 | 0.457 | 0.498 | 0.540 | 0.581 | 0.624 | 0.667 |
| slow | 0.131 | 0.175 | 0.218 | 0.261 | 0.305 | 0.348 | 0.392 | 0.437 | 0.483 | 0.530 | 0.578 | 0.628 | 0.678 | 0.729 | 0.781 |
| fast | 0.101 | 0.134 | 0.166 | 0.198 | 0.229 | 0.261 | 0.292 | 0.324 | 0.356 | 0.389 | 0.422 | 0.457 | 0.490 | 0.525 | 0.560 |
| slow_cold | 0.164 | 0.219 | 0.274 | 0.328 | 0.382 | 0.437 | 0.492 | 0.548 | 0.605 | 0.664 | 0.725 | 0.787 | 0.849 | 0.912 | 0.977 |
| fast_hot | 0.080 | 0.106 | 0.132 | 0.157 | 0.182 | 0.207 | 0.232 | 0.257 | 0.283 | 0.309 | 0.336 | 0.363 | 0.390 | 0.418 | 0.446 |

### C_int,eff per code (fF)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 8.06 | 7.71 | 7.37 | 7.03 | 6.69 | 6.35 | 6.00 | 5.66 | 5.30 | 4.94 | 4.57 | 4.19 | 3.81 | 3.43 | 3.03 |
| slow | 7.80 | 7.41 | 7.02 | 6.63 | 6.24 | 5.85 | 5.45 | 5.05 | 4.64 | 4.22 | 3.78 | 3.34 | 2.89 | 2.43 | 1.97 |
| fast | 8.46 | 8.15 | 7.85 | 7.55 | 7.25 | 6.96 | 6.66 | 6.36 | 6.06 | 5.75 | 5.44 | 5.11 | 4.80 | 4.47 | 4.14 |
| slow_cold | 7.04 | 6.58 | 6.12 | 5.67 | 5.21 | 4.75 | 4.28 | 3.81 | 3.33 | 2.83 | 2.32 | 1.80 | 1.27 | 0.74 | 0.19 |
| fast_hot | 9.11 | 8.85 | 8.60 | 8.35 | 8.10 | 7.85 | 7.61 | 7.36 | 7.10 | 6.84 | 6.58 | 6.31 | 6.04 | 5.77 | 5.49 |

### Part of the step missing at the first sample per code (%)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.1 | 0.1 | 0.2 | 0.3 | 0.4 | 0.6 | 0.9 | 1.4 | 2.1 | 3.2 |
| slow | 0.9 | 1.1 | 1.4 | 1.6 | 2.0 | 2.5 | 3.0 | 3.8 | 4.7 | 6.0 | 7.7 | 10.1 | 13.3 | 17.7 | 23.9 |
| fast | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.1 |
| slow_cold | 2.9 | 3.5 | 4.2 | 5.1 | 6.3 | 7.8 | 9.6 | 12.1 | 15.3 | 19.6 | 25.5 | 33.5 | 43.8 | 56.5 | 70.7 |
| fast_hot | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.1 | 0.1 |

### Settle figure from the first sample to the second per code (dB)

The settle bench's figure: the largest part of the step still missing on a 50 ps grid from the first sample to the second, against the step at the second.

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 78.9 | 75.2 | 71.7 | 68.3 | 64.9 | 61.5 | 58.2 | 54.8 | 51.5 | 48.0 | 44.5 | 40.9 | 37.4 | 33.7 | 30.0 |
| slow | 40.6 | 39.0 | 37.3 | 35.7 | 33.9 | 32.2 | 30.4 | 28.5 | 26.5 | 24.4 | 22.2 | 19.9 | 17.5 | 15.1 | 12.4 |
| fast | 142.7 | 134.4 | 126.9 | 119.9 | 113.4 | 107.3 | 101.5 | 95.8 | 90.3 | 84.9 | 79.5 | 74.2 | 69.1 | 64.0 | 59.0 |
| slow_cold | 30.8 | 29.1 | 27.5 | 25.8 | 24.0 | 22.2 | 20.3 | 18.4 | 16.3 | 14.1 | 11.9 | 9.5 | 7.2 | 5.0 | 3.0 |
| fast_hot | 94.8 | 92.0 | 89.3 | 86.7 | 84.2 | 81.7 | 79.2 | 76.7 | 74.2 | 71.6 | 69.0 | 66.3 | 63.7 | 61.1 | 58.5 |

### Quality factor of the slowest pole per code

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | real | real | real | real | real | real | real | real | real | real | real | real | real | real | real |
| slow | real | real | real | real | real | real | real | real | real | real | real | real | real | real | real |
| fast | real | real | real | real | real | real | real | real | real | real | real | real | real | real | real |
| slow_cold | real | real | real | real | real | real | real | real | real | real | real | real | real | real | real |
| fast_hot | real | real | real | real | real | real | real | real | real | real | real | real | real | real | real |

## Loop rules

The rules are judged on the schematic's sizes with the layout estimates, at every code and every step between adjacent codes. C_M and T are the DC figures of the plan's forms. The settle figure is the settle bench's at its default first sample, 3.7 ns after the charge ends.

### Locked corners

| Rule | Worst corner | Value | Limit | Result |
|---|---|---|---|---|
| C_M magnitude at code 15 | fast | 126.70 fF | >= 105.00 fF | holds |
| T at code 15 | slow | 0.78  | <= 0.75  | MISSED |
| C_M magnitude at code 1 | slow | 13.78 fF | <= 16.00 fF | holds |
| largest step between adjacent codes | slow | 11.63 fF | <= 10.00 fF | MISSED |
| C_int,eff at the best code | fast | 4.14 fF | <= 4.50 fF | holds |
| nc swing of a nominal one over its room | slow | 0.32  | <= 0.50  | holds |
| settle figure from the first sample to the second, every code | slow | 12.44 dB | >= 30.00 dB | MISSED |
| VGA tail, follower source and vb leg headroom, every code | slow | 0.13 V | >= 0.15 V | MISSED |
| VGA pair and cascode margin over saturation, every code | slow | -0.02 V | >= 0.00 V | MISSED |

### Crossing corners (printed only)

| Rule | Worst corner | Value | Limit | Result |
|---|---|---|---|---|
| C_M magnitude at code 15 | fast_hot | 83.57 fF | >= 105.00 fF | MISSED |
| T at code 15 | slow_cold | 0.98  | <= 0.75  | MISSED |
| C_M magnitude at code 1 | slow_cold | 27.34 fF | <= 16.00 fF | MISSED |
| largest step between adjacent codes | slow_cold | 16.89 fF | <= 10.00 fF | MISSED |
| C_int,eff at the best code | fast_hot | 5.49 fF | <= 4.50 fF | MISSED |
| nc swing of a nominal one over its room | slow_cold | 3.89  | <= 0.50  | MISSED |
| settle figure from the first sample to the second, every code | slow_cold | 3.01 dB | >= 30.00 dB | MISSED |
| VGA tail, follower source and vb leg headroom, every code | slow_cold | 0.00 V | >= 0.15 V | MISSED |
| VGA pair and cascode margin over saturation, every code | slow_cold | -1.19 V | >= 0.00 V | MISSED |

## Model against the schematic benches

The model here is at schematic level (no layout estimates). The bench figures are those of `signoff sim signoff/firn.toml cint settle cm loop --schematic --corner CORNER` in sizing/bench_figures.csv, run on schematic/fe_core.spice at blob 232e766f31cb, which is the schematic the model reads here. A1 and A0 come from the cm bench at 25 MHz, the missing part at the first sample from the steps that the settle bench logs, and the supply from the cint bench. The difference is the model's less the bench's, in percent of the bench, in dB, or for the missing part in percent of the step.

| Figure | Corner | Model | Bench | Difference |
|---|---|---|---|---|
| abs(A0) at code 15 | typical | 25.993 | 25.101 | +4 % |
| A1 at code 1 | typical | 0.181 | 0.168 | +8 % |
| A1 at code 15 | typical | 1.064 | 0.980 | +9 % |
| abs(C_M) at code 1, 25 MHz | typical | 13.6 fF | 10.5 fF | +30 % |
| abs(C_M) at code 15, 25 MHz | typical | 140.9 fF | 121.6 fF | +16 % |
| largest step between adjacent codes, 25 MHz | typical | 9.6 fF | 8.4 fF | +14 % |
| T at code 15 (model at DC, bench at its peak) | typical | 0.709 | 0.636 | +12 % |
| C_int,eff, least over codes | typical | 2.5 fF | 3.2 fF | -23 % |
| part missing at the first sample, code 15 | typical | 2.6 % | -0.8 % | +3.4 % of the step |
| settle figure, least over codes | typical | 31.6 dB | 42.3 dB | -10.7 dB |
| fe_core supply with rst high | typical | 393.7 uA | 405.8 uA | -3 % |
| abs(A0) at code 15 | slow | 24.817 | 23.558 | +5 % |
| A1 at code 1 | slow | 0.184 | 0.145 | +27 % |
| A1 at code 15 | slow | 1.115 | 0.869 | +28 % |
| abs(C_M) at code 1, 25 MHz | slow | 13.0 fF | 6.1 fF | +113 % |
| abs(C_M) at code 15, 25 MHz | slow | 150.0 fF | 105.3 fF | +42 % |
| largest step between adjacent codes, 25 MHz | slow | 10.9 fF | 7.9 fF | +38 % |
| T at code 15 (model at DC, bench at its peak) | slow | 0.836 | 0.624 | +34 % |
| C_int,eff, least over codes | slow | 1.4 fF | 3.2 fF | -57 % |
| part missing at the first sample, code 15 | slow | 27.3 % | 2.1 % | +25.2 % of the step |
| settle figure, least over codes | slow | 11.3 dB | 33.6 dB | -22.4 dB |
| fe_core supply with rst high | slow | 340.6 uA | 323.5 uA | +5 % |
| abs(A0) at code 15 | fast | 26.492 | 26.001 | +2 % |
| A1 at code 1 | fast | 0.182 | 0.181 | +1 % |
| A1 at code 15 | fast | 1.024 | 1.008 | +2 % |
| abs(C_M) at code 1, 25 MHz | fast | 13.0 fF | 11.9 fF | +9 % |
| abs(C_M) at code 15, 25 MHz | fast | 125.0 fF | 118.2 fF | +6 % |
| largest step between adjacent codes, 25 MHz | fast | 8.2 fF | 7.8 fF | +4 % |
| T at code 15 (model at DC, bench at its peak) | fast | 0.590 | 0.576 | +2 % |
| C_int,eff, least over codes | fast | 3.6 fF | 3.9 fF | -7 % |
| part missing at the first sample, code 15 | fast | 0.0 % | -0.3 % | +0.3 % of the step |
| settle figure, least over codes | fast | 66.1 dB | 51.9 dB | +14.2 dB |
| fe_core supply with rst high | fast | 499.6 uA | 539.2 uA | -7 % |

### abs(C_M) at 25 MHz per code (fF)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, model | 13.6 | 22.5 | 31.4 | 40.3 | 49.2 | 58.2 | 67.1 | 76.1 | 85.1 | 94.1 | 103.2 | 112.2 | 121.7 | 131.2 | 140.9 |
| typical, bench | 10.5 | 18.4 | 26.2 | 34.0 | 41.8 | 49.6 | 57.5 | 65.3 | 73.1 | 81.0 | 88.8 | 96.6 | 104.9 | 113.2 | 121.6 |
| slow, model | 13.0 | 21.9 | 31.0 | 40.2 | 49.5 | 58.9 | 68.4 | 78.0 | 87.7 | 97.6 | 107.6 | 117.7 | 128.3 | 139.1 | 150.0 |
| slow, bench | 6.1 | 12.7 | 19.3 | 26.0 | 32.8 | 39.6 | 46.5 | 53.5 | 60.5 | 67.6 | 74.7 | 81.9 | 89.6 | 97.4 | 105.3 |
| fast, model | 13.0 | 21.2 | 29.3 | 37.4 | 45.5 | 53.5 | 61.4 | 69.4 | 77.2 | 85.1 | 92.9 | 100.6 | 108.8 | 116.9 | 125.0 |
| fast, bench | 11.9 | 19.8 | 27.5 | 35.3 | 42.9 | 50.5 | 58.1 | 65.6 | 73.0 | 80.4 | 87.8 | 95.1 | 102.8 | 110.5 | 118.2 |

### Part of the step missing at the first sample per code (%)

| Corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical, model | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.1 | 0.1 | 0.2 | 0.4 | 0.6 | 1.0 | 1.6 | 2.6 |
| typical, bench | -0.1 | -0.1 | -0.1 | -0.2 | -0.2 | -0.2 | -0.3 | -0.3 | -0.4 | -0.4 | -0.5 | -0.6 | -0.7 | -0.7 | -0.8 |
| slow, model | 0.5 | 0.6 | 0.8 | 1.0 | 1.3 | 1.6 | 2.1 | 2.8 | 3.7 | 5.0 | 6.8 | 9.3 | 13.1 | 18.8 | 27.3 |
| slow, bench | -0.1 | -0.1 | -0.1 | -0.1 | -0.1 | -0.1 | -0.0 | 0.0 | 0.1 | 0.2 | 0.3 | 0.5 | 0.9 | 1.4 | 2.1 |
| fast, model | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| fast, bench | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 | -0.1 | -0.1 | -0.1 | -0.1 | -0.1 | -0.2 | -0.3 |

## TIA settling and the first sample

The nodal model has in, tia, g1, nc and mid, the pair's sources and drains, both load nodes and every attenuator unit's own nodes, with the switches that open at integration open. The charge is the settle bench's: 200 electrons leave in for 100 ps from 0.2 ns after rst starts to fall. The missing part is taken at the first sample, 3.7 ns after the charge ends, against the step at the second sample, and is negative for an overshoot. The schematic columns are the model without the layout estimates. The slowest pole is real wherever its quality factor reads real, and the next two columns then give the slowest complex pair.

| Corner | missing at the first sample, code 15 | settle figure, code 15 (dB) | least settle figure (dB) | schematic missing, code 15 | schematic least settle figure (dB) | slowest pole (1/ns) | its Q | complex pair (1/ns) | its Q | its overshoot | delay for 30 dB at code 15 (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 3.2 % | 30.0 | 30.0 (code 15) | 2.6 % | 31.6 (code 15) | -0.96 | real | -10.06 | 0.62 | 1.3 % | 4.0 |
| slow | 23.9 % | 12.4 | 12.4 (code 15) | 27.3 % | 11.3 (code 15) | -0.40 | real | -8.38 | 0.62 | 1.3 % | 8.9 |
| fast | 0.1 % | 59.0 | 59.0 (code 15) | 0.0 % | 66.1 (code 15) | -1.88 | real | -12.68 | 0.61 | 1.1 % | 2.2 |
| slow_cold | 70.7 % | 3.0 | 3.0 (code 15) | |  | -0.03 | real | -9.10 | 0.61 | 1.1 % | 14.4 |
| fast_hot | 0.1 % | 58.5 | 58.5 (code 15) | |  | -1.88 | real | -9.82 | 0.61 | 1.1 % | 2.3 |

## Reset

Reset closed for 4 ns after a 5,000-electron bit at code 15, with g1 pulled back to vb through its restore switch at the same time. The limit on in is 40 uV. The table is for the schematic's switch (NMOS 0.5 um); the smallest that meets the limit at slow_cold is NMOS 2 um, PMOS 4 um.

| Corner | R_on (kOhm) | restore R_on (kOhm) | start on in (mV) | start on tia (mV) | slowest tau (ns) | residual on in (uV) |
|---|---|---|---|---|---|---|
| typical | 5.16 | 3.26 | -10.16 | 264.2 | 0.194 | 0.00 |
| slow | 13.46 | 3.25 | -16.43 | 407.6 | 0.480 | 2.12 |
| fast | 2.62 | 2.53 | -7.30 | 193.4 | 0.163 | 0.00 |
| slow_cold | 45.43 | 2.56 | -23.70 | 465.7 | 1.139 | 1413.10 |
| fast_hot | 4.17 | 3.70 | -6.67 | 145.9 | 0.232 | 0.00 |

Channel charge at the fast corner, released half to each side when reset opens: NMOS 305 electrons and PMOS 338 holes per side. The dummies take up these halves to first order. Without them the net half-charge of 33 electrons would step tia by 1 mV at code 15, against the 30 mV pedestal budget.

## Noise

Equation (4) with the CDS weighting over a 11 ns window and the bandwidth of the slowest pole, at code 15. Only the inverter is counted; the other entries of the budget are carried as budgeted.

| Corner | Gamma | C noise (fF) | thermal (e) | flicker (e) | with the rest of the budget (e) |
|---|---|---|---|---|---|
| typical | 1.11 | -73.3 | 36 | 13 | 55 |
| slow | 1.10 | -90.5 | 42 | 14 | 60 |
| fast | 1.12 | -53.8 | 24 | 10 | 48 |
| slow_cold | 1.07 | -170.7 | 11 | 5 | 42 |
| fast_hot | 1.13 | -12.3 | 9 | 3 | 41 |

Budget: TIA thermal 70, TIA flicker 30, VGA 20, bias lines 15, reset 10, post-amplifier and later 30, 86 in quadrature.

## Swing at code 15

| Corner | tia DC (V) | tia swing (mV) | tia room (mV) | nc DC (V) | nc swing (mV) | nc room (mV) | base DC (V) | base swing (mV) | base linear (mV) | output DC (V) | output swing (mV) | follower (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.553 | 63 | 547 | 0.874 | 65 | 303 | 1.400 | 22 | 115 | 1.374 | 22 | 0.600 |
| slow | 0.504 | 98 | 476 | 0.954 | 106 | 335 | 1.250 | 35 | 127 | 1.210 | 34 | 0.477 |
| fast | 0.604 | 46 | 616 | 0.803 | 46 | 273 | 1.550 | 15 | 105 | 1.537 | 16 | 0.716 |
| slow_cold | 0.514 | 1006 | 466 | 1.009 | 1277 | 328 | 1.250 | 426 | 131 | 1.213 | 453 | 0.405 |
| fast_hot | 0.492 | 35 | 488 | 0.740 | 29 | 276 | 1.250 | 10 | 103 | 1.235 | 9 | 0.494 |

## Post-amplifier

| Corner | V_BE (V) | emitters (V) | tail node, lowest (V) | gain from bases | nc to output | off-side V_CE (V) | on-side V_CE, least (V) | Result |
|---|---|---|---|---|---|---|---|---|
| typical | 0.745 | 0.655 | 0.517 | 1.00 | 0.33 | 1.06 | 0.64 | holds |
| slow | 0.688 | 0.562 | 0.397 | 0.98 | 0.33 | 1.03 | 0.54 | holds |
| fast | 0.814 | 0.736 | 0.618 | 1.04 | 0.35 | 1.11 | 0.74 | holds |
| slow_cold | 0.825 | 0.425 | -0.228 | 1.07 | 0.36 | 1.16 | -0.37 | tail headroom, on-side saturation, linear range |
| fast_hot | 0.670 | 0.580 | 0.468 | 0.94 | 0.31 | 0.98 | 0.62 | holds |

The tail mirror needs 0.15 V at the lowest tail node, reached with twice the pedestal plus 1,500 electrons on the bases. The off-side V_CE is the overload case, with the other side carrying the whole tail, against the 1.4 V row. The on side must keep 0.3 V out of saturation.

## Current

| Block | Budget (mA) | typical | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| TIA | 0.35 | 0.094 | 0.041 | 0.199 | 0.020 | 0.104 |
| VGA and DC loop | 0.40 | 0.250 | 0.250 | 0.250 | 0.250 | 0.250 |
| post-amplifier | 0.35 | 0.040 | 0.040 | 0.040 | 0.040 | 0.040 |
| CDS sampler | 0.05 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| comparator with followers | 0.45 | 0.100 | 0.100 | 0.100 | 0.100 | 0.100 |
| bias distribution and ibias | 0.15 | 0.090 | 0.090 | 0.090 | 0.090 | 0.090 |
| total | 1.75 | 0.574 | 0.521 | 0.680 | 0.500 | 0.584 |

The inverter current follows the corner. Every other block is fed from the 10 uA ibias through mirrors and is given at its design current, the fe_core mirrors at their width ratios. The VGA row holds both tails, the follower, the DC loop amplifier and the vb replica's leg. The bias row holds ibias, the pb and pbt legs of fe_core and 4 legs of 10 uA for the rest of the chain.

## Model limits

- Per-um device figures come from devices of two 1 um fingers in the tables, with the body on the source. Drawn devices with other finger widths differ by a few percent in gm. The PMOS body effect is a square-root law fitted to ngspice at typical and used at every corner. The saturated sweep holds V_DS at half of vdd, so the pair's and cascodes' g_ds are read there, although they sit at about 0.3 V.
- The tables hold no 1 um device, no n-well and no rppd or MIM parasitic. The rppd, MIM, well and divider figures are the constants named in sizing/front_end.py, taken at typical except for the MIM area and the rppd resistance. The divider's terminal shunts on nc and in are those of the default cap_divider (c2_units 10), because doc/primitives.md gives none for two C2 units. The layout estimates put 1 fF of fringe on every MIM and wiring on g1, each pair source, nl1 and nc (3, 1, 2 and 3 fF) until fe_core is drawn.
- The attenuator switches' on resistance is read at the top of the tables' V_GS sweep where vdd lies above it (slow and fast), and an open switch's strips at the sweep's least V_GS, 0.2 V.
- vb, g2, pbt and pb are AC ground in the nodal model, and the DC loop is taken to balance the pair exactly and is cut during integration. The model has no path that lets nc drift back after its step. The settle bench's step falls back slowly after its peak, so its first sample reads as an overshoot against the step at the second, of up to 0.8 % at typical, 0.1 % at slow and 0.3 % at fast.
- The small-signal figures assume that every device of the VGA is saturated. At slow the headroom table gives the follower's source 0.126 V and the pair and cascodes 0.006 and -0.021 V over their saturation voltage, and there the model reads A1 at code 15 +28 % from the cm bench.
- The reset model takes the inverter small-signal, although tia starts hundreds of millivolts from its operating point. The recovery bench, not this model, measures the recovery row.
- The noise counts the inverter only. Where the negative capacitance over-compensates the input capacitance, the capacitance of equation (4) is negative and the estimate is small there. The VGA, bias lines, reset and later stages are carried at their budgets.
- The comparator follower level is the preamplifier collector at balance less one V_BE, with no load on the follower.

