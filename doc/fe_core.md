# Front-end core

fe_core holds the TIA, its reset switch, the C1-C2-C1 divider and the variable-gain stage (VGA) with its DC loop. The schematic is schematic/fe_core.spice, built only from the subcircuits of the primitives.

## Design

The TIA is the inverter primitive (Wn 4 um, Wp 8 um, L 0.25 um), self-biased across the full rail by the reset transmission gate between `in` and `tia` (review finding C2). The reset gate is 0.5/1 um with half-size dummies. The divider is cap_divider with two units for each C1 and two for C2 (k = 1), and `mid` is cleared to vss during rst through a transmission gate with half-size dummies, like the TIA's own reset. A bare NMOS switch there released its channel charge onto `mid` when rst fell and put a pedestal of about 50 mV on `tia` at code 15, in a run on an earlier version of this schematic whose deck was not kept.

`tia` reaches the pair's first gate g1 through Cc, one MIM of 5.1 um (about 40 fF), and g1 is restored to vb during rst. vb is a replica: a PMOS at the pair's current density under a 0.25 V rppd drop from vdd, fed with 40 uA. The tails therefore keep 0.24 to 0.26 V at the locked corners, whatever the TIA's switching point.

The gain code is a capacitive attenuator at g1. Fifteen units hang from g1, each a MIM in series with an NMOS switch to vss, and unit k is on g1 while th_k is high. Code k drives th1 to thk low and takes units 1 to k off g1, so the pair sees more of `tia` as the code rises. Every code has the same poles, since only the division at g1 changes (review finding D2). The units are sized for equal steps of abs(C_M) at typical by sizing/attenuator.py. The four smallest units are below the kit's smallest MIM (a 2 um square, about 6.3 fF), so each is two equal MIMs in series with its switch between them. Unit 1 is on g1 only at code 0, where the tails are off.

The VGA is a PMOS pair (W 12 um, L 0.13 um) with 60 uA in each tail, one fixed rppd degeneration of about 200 Ohm between the sources, PMOS cascodes with their gates on vss, and rppd loads of 5 kOhm to vss. A PMOS source follower from the side-1 load node drives `nc` with 90 uA (review finding C1), with its well on its own source so that it has no body effect.

The DC loop balances the two load nodes. Its amplifier runs on 0.14 to 0.38 uA over the locked corners, and both its tail and its output switch are closed only during rst, so it sees nothing of a bit. g2 holds on a 20-unit MIM to vss. The loop removes the offsets of the pair, loads and tails, and leaves `nc` one follower V_SG above the balanced load node. That is the room `nc` needs to fall during a one.

The 10 uA at `ibias` is mirrored three times into pb, which sets the follower's source and the loop amplifier's tail, four times into the vb replica, and once into the tails' own diode pbt through the enable switch. nc_en low opens that leg and pulls pbt to vdd, which turns the tails off for code 0.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | inout | photodiode cathode |
| tia | output | TIA output, labelled for probes |
| nc | output | VGA output through the follower, drives the divider and the post-amplifier |
| rst, rst_b | input | reset phase and its complement; rst also restores g1, samples g2 and clears mid |
| th1 to th15 | input | thermometer gain code, active low: code k drives th1 to thk low, which takes units 1 to k off g1 |
| nc_en | input | low turns the VGA tails off (code 0) |
| ibias | input | 10 uA reference into the bias mirror |
| vdd, vss | supply | |

Each gain-code switch is an NMOS device to vss, which is on with its gate high, so a unit is on g1 while its line is high. The lines keep the polarity the benches and the controller already use.

## Gain code

abs(C_M) is the input capacitance at code 0 less that at the code, less the divider's own shunt C_sh. cm measures it at 25 MHz on a copy of the schematic in which every switch that is open during integration keeps its device and gets a 1 GH inductor across its channel, and C_sh takes every capacitance on `mid`, the mid switch's included (review finding M3). sizing/attenuator.py uses the same substitution to fit the units: `build/venv/bin/python sizing/attenuator.py 23 --apply` sizes them for a change of input capacitance from 23 fF at code 1 to what Cc gives at code 15, in equal steps at typical.

The cm runs below (`signoff sim signoff/firn.toml cm --schematic --corner CORNER`, 2026-12-21) give:

| Corner | C_sh (fF) | code 1 (fF) | code 8 (fF) | code 15 (fF) | steps (fF) |
|---|---|---|---|---|---|
| typical | 12.51 | 10.5 | 65.3 | 121.6 | 7.8 to 8.4 |
| slow | 13.68 | 6.1 | 53.5 | 105.3 | 6.6 to 7.9 |
| fast | 11.35 | 11.9 | 65.6 | 118.2 | 7.5 to 7.9 |

The plan's loop rules hold on the schematic at every locked corner: abs(C_M) at code 15 is at least 105 fF at the weakest corner (slow), at most 16 fF at code 1 at the strongest (fast, 11.9 fF), and adjacent codes differ by at most 10 fF. The layout will add capacitance to `mid`, `nc` and g1, and the units are to be fitted again on the extraction.

## Figures on the schematic

`signoff sim signoff/firn.toml cint settle cm loop recovery --schematic --corner CORNER`, at cpd 33 fF, tbit 20 ns and the default clamp_delay of 4 ns, run on 2026-12-21:

| Corner | C_int,eff, least (fF) | settle_db, least | loop_gain_max | c_m_lowest_ff | c_m_highest_ff | recovery_mv | pedestal_mv | supply (uA) |
|---|---|---|---|---|---|---|---|---|
| typical | 3.19 | 42.3 | 0.636 | 10.5 | 121.6 | 0.032 | 0.126 | 406 |
| slow | 3.16 | 33.6 | 0.624 | 6.1 | 105.3 | 0.758 | 0.609 | 324 |
| fast | 3.87 | 51.9 | 0.576 | 11.9 | 118.2 | 0.045 | 0.232 | 539 |

Each figure's worst code is 15, except recovery at typical (code 7) and slow (code 2) and c_m_lowest_ff, which is code 1 by definition. The cint, settle and recovery decks shunt every node with 1 TOhm, as the small-signal benches do: a gain-code unit whose switch is off floats but for junction leakage, and without the shunts the operating point at typical and fast failed gmin and source stepping and came only from ngspice's transient fallback (the figures moved by less than 0.1 dB and 0.002 mV when the shunts came in). The binding rows hold on the schematic at every locked corner (c_int_eff at most 5 fF, loop_gain at most 0.8, c_m_low at most 20 fF, c_m_high at least 100 fF, recovery at most 2 mV), and so do the pedestal row (at most 30 mV) and the tia_settling row (at least 30 dB). Several of them fail on the schematic at the crossings of the specification's ranges, which the locked corners leave out: recovery, loop_gain, c_m_low, c_int_eff, c_m_high and tia_settling each at one or more of them (miss:fe_core_crossings). The binding rows stay on signoff/pending until the layout is extracted. The supply is one core's current from vdd with rst high, its 10 uA ibias included. The hand sizing puts the TIA inverter at 94, 41 and 200 uA at typical, slow and fast (sizing/report.md, Front end per corner), inside its 0.35 mA budget.

The small-signal benches, cm and loop, are command benches. benches/small_signal.tcl copies the netlist that signoff gives them and puts a 1 GH inductor across the channel of every switch whose gate is on rst, rst_b, restore or clamp (each device is kept, so its capacitances stay), which holds the reset-time bias at DC while the switch is open at the analysis frequencies. A switch it cannot classify stops the bench with the device's name. For loop it also splits `nc` at the C1 terminal of the divider. Raising the inductance ten times moves each figure by less than 1 % (tests/test_cm_loop.py).

- cm drives `in` through 1 nF at 25 MHz at codes 0 to 15 and writes each code's input capacitance, A0, A1 and abs(C_M), with the parts of C2, to cm_codes.txt in its run folder.
- loop injects by Tian's method at the split from 1 kHz to 20 GHz, 50 points a decade, at codes 1 to 15. With the flat VGA, |T| at code 15 is nearly flat up to the TIA's pole, and its largest value lies at 166 and 240 MHz at typical and fast and in the flat part at slow.
- recovery places a 5,000-electron bit then a dark bit, against two dark bits, at every code. recovery_mv is the largest distance at `tia` 2 ns after reset opens (the row's own time, not clamp_delay), and pedestal_mv is the step at `tia` when reset opens in the dark. The recovery row is measured, and the front end's sg13_lv ratings are claimed, for a bit of up to these 5,000 electrons; no bench here reads terminal voltages yet (plan:bench:prbs). A far larger one, such as a short optical link sends, pulls `in` below vss, puts more than the 1.5 V of the lv_terminal_voltage row across the reset switch, and fails the recovery row at slow (runs outside CI whose figures are not kept in the project).
- settle places 200 electrons just after rst falls, in a lit core against a dark one, and reads the largest part still missing at `nc` at any time from the first sample to the second, with its sign (review findings M1 and M2).

Hand checks at typical (tests/test_cm_loop.py, tests/test_recovery.py, run by `make test`):

- cm at code 15 against equation (5) of the reference paper (Highly-Sensitive Integrating Optical Receiver With Large PIN Photodiode, section II), from A0 and A1 of the same run and C1 and C2 of the divider measured alone with its mid switch: within 5 %.
- loop's T at code 15 and 25 MHz against C_eq |A0| A1 / C_total, with C_total the input capacitance at code 0: within 15 %.
- recovery with rst shortened to 1 ns at slow against the sizing's reset model (miss:recovery_reset_model, a strict xfail).

## TIA settling

A charge placed on `in` just after rst falls (the reset kT/C and injection) must reach `nc` by the first sample and stay there, because whatever has not arrived leaks through CDS. The plan asks for 30 dB at every code and locked corner at the default clamp_delay.

Two effects held the earlier schematic back, as the third review separated them. The degenerated pair's source capacitance bypassed tens of kOhm of degeneration at the low codes, so the VGA's gain peaked far above its DC value and the step at `nc` rang. And the TIA's own output pole sets a bound that no VGA removes: with an ideal flat VGA, tau times C_int,eff stayed near 2.4 ns fF at slow, code 15. The capacitive gain code removes the first, and the second is what is left.

The loop's step response goes as follows. A charge on `in` first divides onto C_total, and the positive feedback then adds the rest with a time constant of roughly the VGA's own time constant over (1 - T), on top of the TIA's. So the VGA's pole must lie well above the TIA's, and the bias nodes that the step kicks must not add slow terms of their own. Two such terms came to light on the way. The follower's current source couples the swing on `nc` into pb through its drain overlap, which slows `nc` until pb recovers, so pb now carries 30 uA. g2 rode on vb through Cg2, so vb's slow recovery (29 kOhm and 3.9 ns at typical, third review D5) showed as a slow overshoot, and Cg2 is now tied to vss.

The inverter is not enlarged. C_int,eff is C_total (1 - T) / |A0|, so a larger inverter, with its larger Miller capacitance, needs a larger abs(C_M) at code 15 to keep C_int,eff at fast under the 5 fF row. The step rule then caps abs(C_M) at code 15 near 16 + 14 x 10 = 156 fF, and the MIM corner makes slow the weakest corner for abs(C_M), which pins C_int,eff at slow near 3.2 fF whatever the inverter. At that C_int,eff, the slow corner needs 4 ticks.

`tclsh sizing/attempts.tcl [NAME ...]` rebuilds each attempt in a copy of the project, from its base tree and patch, fits the units (or the segments) where the attempt has them, and runs the cint, settle, cm and loop benches through signoff at the three locked corners. Attempts 1 to 4 were made on the segmented schematic and run with the benches of that tree (commit e50b2d0), whose settle figure was the part missing at the first sample, at a 2 ns clamp_delay, with a one-pole tau_ns beside it:

| Attempt | Change | tau_ns at code 15 (typical, slow, fast) | C_int,eff, least (typical, slow, fast) | supply at typical (uA) | Result |
|---|---|---|---|---|---|
| 1 | start: `nc` on the VGA's load node, 20 kOhm loads at 15 uA per side, 8 um pair | 2.43, 1.82, 33.1 | 3.72, no figure, 5.01 | 199.5 | slow at code 15, C_int,eff over 5 fF at fast, `tia` falls at code 1 at slow |
| 2 | PMOS follower drives `nc` (the nc driver of review finding C1) | 354, 0.56, no figure | 4.76, no figure, 4.81 | 197.7 | at typical nearly the whole step is still missing at the first sample, and at fast the first sample overshoots by more than the step; `tia` falls at code 1 at slow |
| 3 | loads halved to 10 kOhm at 30 uA, 16 um pair (segment and load values) | 0.789, 0.932, 0.987 | 3.34, 2.80, 4.15 | 237.6 | every row met; low codes overshoot and ring |
| 4 | gain set by switched load segments with a fixed 0.8 kOhm degeneration, flat in frequency at every code (T at the top code) | 2.22, 3.86, 1.31 | 2.83, 2.45, 3.67 | 237.6 | no overshoot at any code, but every code settles slowly |

Attempts 5 to 8 start again from attempt 3, each a change of the one before (attempt 8 a change of 7), with the units fitted for 23 fF at code 1 at typical and the present benches at their 4 ns default clamp_delay. The runs are `tclsh sizing/attempts.tcl a5 a6 a7 a8` on 2026-12-21:

| Attempt | Change | settle_db, least (typical, slow, fast) | C_int,eff, least (fF) | loop_gain_max | abs(C_M) at code 1 and 15 (fF, weakest corner) | steps (fF) | supply at typical (uA) |
|---|---|---|---|---|---|---|---|
| 5 | the capacitive gain code at g1 and one fixed 200 Ohm degeneration in place of the segments | 21.8, 14.0, 28.7 | 3.22, 2.84, 4.00 | 0.639, 0.694, 0.559 | 7.7 to 11.7, 117.8 (fast) | 7.2 to 9.0 | 237.6 |
| 6 | Cg2 to vss, pb at 30 uA, 0.25 um tail devices, vb from a 40 uA replica | 34.8, 19.1, 64.1 | 3.38, 2.97, 4.17 | 0.614, 0.663, 0.537 | 7.7 to 11.6, 112.6 (fast) | 6.8 to 8.6 | 284.1 |
| 7 | 12 um pair and cascodes at 60 uA, 5 kOhm loads, 90 uA follower, 0.5/1 um reset and restore switches, Cc one 5.1 um MIM | 42.3, 33.7, 52.0 | 3.19, 3.16, 3.87 | 0.636, 0.624, 0.575 | 6.1 to 11.9, 105.3 (slow) | 6.6 to 8.4 | 405.8 |
| 8 | attempt 7 with pbt fed 30 uA (its time constant 0.32 ns at slow) | 44.6, 27.3, 73.1 | 3.14, 3.16, 3.80 | 0.635, 0.625, 0.572 | 5.9 to 12.0, 105.3 (slow) | 6.6 to 8.5 | 430.2 |

Every least settle_db falls at code 15, except attempt 6 at fast (code 12). At slow the settle_db of attempts 5, 6 and 7 by code is:

| Code | 1 | 3 | 5 | 7 | 9 | 11 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| attempt 5 | 33.4 | 31.7 | 29.7 | 27.3 | 24.5 | 21.5 | 17.9 | 16.0 | 14.0 |
| attempt 6 | 59.1 | 52.4 | 46.1 | 40.3 | 34.8 | 29.7 | 24.3 | 21.7 | 19.1 |
| attempt 7 | 60.7 | 58.5 | 56.8 | 55.5 | 54.4 | 50.3 | 41.6 | 37.5 | 33.7 |

Attempt 5 removes the ring: every code now lags and no code overshoots, but the top codes are slow. Attempt 6 takes the slow terms of the bias nodes out and gains 5 to 26 dB at slow. Attempt 7 raises the VGA's pole and lightens `tia`, and is the first to give 30 dB at every code and corner. Attempt 8 meets the bias-recovery rule for pbt but misses 30 dB at slow, code 15, so the schematic keeps attempt 7's pbt (miss:bias_pbt_recovery). Attempts 7 and 8 refit the units, which moves them by at most 0.02 um from the schematic's, so attempt 7's figures differ from the schematic's in the last digit at most.

Attempt 7 is the schematic. The default clamp_delay is the least count of 1 ns ticks that gives 30 dB at every code at slow on it. `signoff sim signoff/firn.toml settle --schematic --corner slow --at clamp_delay=3n,4n,5n` gives:

| clamp_delay (ticks) | 3 | 4 | 5 |
|---|---|---|---|
| settle_db, least over codes (code 15) | 22.4 | 33.6 | 50.2 |
| electrons of a nominal one in the window | 900 | 825 | 750 |

So the default is 4 ticks, one more than the plan expected. The electrons are those of a 1,200-electron one spread over the 16 ns outside rst, caught in the window of tbit - 0.2 tbit - clamp_delay - 1 tick. The settle and cint decks take 4 ns as their default.

## VGA flatness and bias nodes

The vga bench (benches/vga.tcl, a command bench on the same switch substitution) sweeps from 1 MHz to 20 GHz at every code with a current into `in`, and reads the pair's gain H = v(nl1)/v(g1), the VGA's gain A1 = v(nc)/v(tia) and the TIA's transimpedance Z = v(tia)/I. The TIA's pole at a code is where |2 pi f Z| falls 3 dB below its 1 MHz value. Further sweeps drive a current into vb, pb and pbt and give each node's time constant from the -3 dB point of its impedance. `signoff sim signoff/firn.toml vga --schematic --corner CORNER --at cpd=33f` (no spec row reads the bench, so cpd is given), on 2026-12-21:

| Corner | H peaking, largest (dB) | H -3 dB, least (MHz) | A1 -3 dB over the TIA's pole, least | at code 15 | vb, pb, pbt time constant (ns) |
|---|---|---|---|---|---|
| typical | 0.60 | 1918 | 2.87 (code 1) | 6.4 | 0.26, 0.28, 0.63 |
| slow | 0.61 | 1734 | 4.41 (code 1) | 8.5 | 0.30, 0.31, 0.72 |
| fast | 0.56 | 2041 | 1.79 (code 1) | 4.2 | 0.24, 0.25, 0.55 |

The pair does not peak by more than 0.61 dB at any code or corner, so the plan's 1 dB holds. Its slight rise near 400 MHz comes from pbt, which the source swing moves through the tails' drain overlap.

Two of the plan's rules are missed on the schematic and listed on signoff/pending:

- The VGA's pole is less than three times the TIA's at the low codes at typical and fast (miss:vga_pole_ratio). At those codes the positive feedback is weak, so the TIA's own pole rises (858 MHz at code 1 at fast), while the VGA's pole stays near 1.5 GHz. At code 15, where the settling is slowest, the ratio is 4.2 to 8.5, and every code settles to 42 dB or more at typical and fast.
- pbt recovers with 0.55 to 0.72 ns against the 0.434 ns that brings a kick below 10 % within 1 ns (miss:bias_pbt_recovery). vb and pb meet it. Attempt 8 feeds pbt three times the current, which brings its time constant to 0.32 ns at slow (a vga run at slow on that attempt's schematic): the pair's rise near 400 MHz goes with it, and settle_db at slow falls from 33.7 to 27.3 dB, because pbt's kick adds to the VGA's gain while `nc` settles.

The attenuator's hand check (tests/test_vga.py, slow, at typical) compares the gain from `tia` to the load node at codes 1, 8 and 15 with Cc / (Cc + C_g1 + the units on g1) times H, with Cc and the units from the schematic's MIM sizes and C_g1 measured on a copy of the core without Cc and the units. The three agree within 0.04 %. Leaving out the off switches' capacitance would read 17.5 % low at code 15.
