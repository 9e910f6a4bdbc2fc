# FIRN

FIRN is an integrate-and-dump front end for visible-light on-off keying, built on IHP SG13G2. A PIN photodiode drives an sg13_lv inverter TIA whose only feedback capacitance is its own gate-drain overlap, and a transmission gate with half-size dummies resets it once per bit. A variable-gain stage and a C1-C2-C1 capacitive divider feed the TIA output back to its input with positive gain, so part of the input capacitance is cancelled (negative Miller capacitance). An npn13G2 post-amplifier buffers the signal, a CDS sampler takes the difference of two samples in each bit, and a clocked comparator makes the decision. A small Verilog controller makes the phases and holds the 4-bit gain code.

```
photodiode - in - inverter TIA - tia - VGA - nc - post-amplifier - CDS - comparator - dout
              |                              |
              +------ C1 ---- mid ---- C1 ---+
                               |
                               C2
```

The front end follows the reference paper (Highly-Sensitive Integrating Optical Receiver With Large PIN Photodiode, sections II and III), with the on-chip CDS and decision added.

## Commands

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds every layout from its Magic Tcl source into build/gds/ |
| `make check` | builds, runs the project's own tests (`make test`), runs the kit's KLayout LVS deck on the primitives (`make klvs`), checks the common-centroid cells (`make centroid`), then runs `signoff run signoff/firn.toml` |

`make klvs` runs the kit's run_lvs.py on each primitive that holds devices (layout/klvs.tcl, which turns the schematic's MOS, cap_cmim and rppd instances into the element lines the deck reads, with every {expression} evaluated at the subcircuit's defaults). Neither the deck nor signoff can compare a cell with no device, so the guard ring is compared instead on the ports of Magic's extraction (layout/netcheck.tcl), which must be exactly vss and vdd on separate nets.

`make centroid` flattens lv_pair and cap_divider in Magic, extracts them (layout/flatext.tcl) and runs layout/centroid.tcl on the result. Devices of one model and size are grouped by their terminal nets, and each group's mean position must lie within 0.01 um of the middle of the array. Transistors with the gate on vss or vdd, and devices with every terminal on one net, count as dummies.

`make check` is the test command, and `.ci/run` calls it after installing what it needs. Nothing in build/ is committed.

## Tools

The project needs these tools on PATH, with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk):

- `signoff`, the sign-off command installed on the machine. It runs the kit's DRC, LVS with Magic and netgen, extraction and the specification benches, and holds every figure against signoff/firn.limits.toml. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure it found stands on signoff/pending, the list of open items that CI prints. `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.
- Magic with the kit's device generators, netgen, KLayout with its Python module (`$PYTHON_EXE`), and ngspice.
- make, tclsh and Python 3 with venv, which `.ci/run` installs from Debian. `make test` installs pytest, pinned in requirements.txt, into build/venv.

Every tool the statement of work names is served on this machine, so no substitute is used.

## Layout

| Folder | Contents |
|---|---|
| layout/primitives | one Magic Tcl file per primitive cell, a drawing procedure with named parameters |
| layout/blocks | Magic Tcl of the blocks, built only from primitives |
| layout/lib | drawing helpers shared by all cells |
| schematic | SPICE subcircuit of each cell, written apart from the layout |
| sizing | hand sizing in numpy and its report |
| benches | ngspice decks and bench scripts |
| control | Verilog of the controller and its testbench |
| model | Verilog-A model of the whole chain |
| lef, symbol | committed LEF and xschem symbols |
| signoff | firn.toml, the locked firn.limits.toml and pending |
| doc | design notes, design_review.rst and the datasheet |
| tests | test code, cases written here (cases), files from elsewhere (fixtures) and planted faults (faults) |

The hand sizing lives in sizing/. `make tables` sweeps the kit's devices with ngspice into sizing/tables, and `make sizing` runs sizing/firn_sizing.py on them and on the sizes of schematic/fe_core.spice and writes sizing/report.md. The report also sets the model beside the schematic benches, whose figures `tclsh sizing/bench_figures.tcl` collects into sizing/bench_figures.csv (cint, settle, cm and loop at the three locked corners, about 10 minutes on two cores). All three outputs are committed, and `make test` checks that the typical table and the report are reproduced. sizing/crosscheck.py runs the typical front end of the report in ngspice and compares C_int,eff, the part of the step missing at `nc` at the first sample and |A0| within 20 %, and `make test` runs it too.

The gain-code units of fe_core are sized at transistor level by `build/venv/bin/python sizing/attenuator.py LOWEST --apply`, which fits the 15 units on g1 of schematic/fe_core.spice for equal C_M steps at typical from LOWEST fF of input-capacitance change at code 1 up to what Cc gives at code 15, and `sizing/attenuator.py --corner CORNER` prints the change per code at a corner. `tclsh sizing/attempts.tcl [NAME ...]` reruns the settling attempts that doc/fe_core.md records, each in a copy of its base tree (commit e50b2d0 for attempts 1 to 4, the working tree for the later ones) with its patch.

The fe_core benches are signoff decks declared in signoff/firn.toml: benches/cint.sp (C_int,eff at every code) and benches/settle.sp (the largest part of a charge step still missing at `nc` from the first sample to the second), each with a Tcl script that turns the samples in run.log into figures. `signoff sim signoff/firn.toml cint settle --schematic --corner CORNER` runs them on the schematic. benches/cint_hand.tcl is the hand check of equation (2) that tests/test_benches.py runs.

benches/recovery.sp (an overload bit then a dark bit, against two dark bits, at every code) is a signoff deck too, with benches/recovery.tcl. cm and loop are command benches (benches/cm.tcl, benches/loop.tcl): benches/small_signal.tcl copies signoff's netlist, puts a large inductor across the channel of every switch that is open during integration, and for loop splits `nc` at the C1 terminal. `signoff sim signoff/firn.toml cm loop recovery --schematic --corner CORNER` runs the three; tests/test_substitution.py, tests/test_cm_loop.py and tests/test_recovery.py test them. benches/vga.tcl, another command bench on the same substitution, reads the pair's and the VGA's gain against frequency at every code, the TIA's pole and the time constants of the bias nodes; no spec row reads it, so it runs as `signoff sim signoff/firn.toml vga --schematic --corner CORNER --at cpd=33f`, and tests/test_vga.py tests it.

A primitive is drawn by `firn::CELL name value ...`, and `make` builds its default instance into build/gds/CELL.gds. A Magic error, a Tcl error or a missing output fails the target. Overrides for a single run go in `FIRN_PARAMS`, for example `FIRN_PARAMS="wn 4 wp 8"`.

## Status

Nine primitives are drawn: the inverter, the reset switch, the guard ring, lv_device, mirror, lv_pair, cap_divider, mim_cap and rppd_pair (doc/primitives.md gives their ports, parameters and measured figures). The fe_core schematic is written and meets the C_int,eff, loop_gain, c_m_low, c_m_high and recovery rows, and 30 dB of settling at the 4 ns default clamp_delay, on the schematic at every locked corner (doc/fe_core.md), though several of these rows fail at the crossings (miss:fe_core_crossings); its layout is not drawn. Everything else of the specification, and every sizing rule the report shows missed, is on signoff/pending.
