import argparse
import hashlib
import math
import re
import subprocess
import sys
from pathlib import Path

from front_end import (CODES, MID_FIXED, MID_PER_UNIT, NOMINAL_ONE, OVERLOAD, Q, RULES, T_FIRST_AFTER_CHARGE,
                       T_RESET, T_WINDOW, WINDOW_GRID, attenuator_switch, bias_currents, c_m_at_frequency,
                       choose_switch, degeneration_resistance, delay_for_rejection, divider_figures, enc_electrons,
                       evaluate, load_resistance, loop_rules, mim, nc_swing, overshoot, read_design, replica,
                       reset_residual, schematic_level, series, unreadable)
from later_stages import (BUDGET, comparator_levels, currents, fe_core_supply, post_amp, post_amp_emitter_resistor,
                          post_amp_input_swing, post_amp_misses)
from device_tables import CROSSINGS, LOCKED, TableError, read_tables
from schematic import SchematicError

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE.parent / "schematic" / "fe_core.spice"
BENCH_FIGURES = HERE / "bench_figures.csv"
CORNERS = LOCKED + CROSSINGS
BENCH_CELLS = ("fe_core", "inverter", "reset_switch", "lv_device", "mirror", "lv_pair", "rppd_pair", "cap_divider",
               "mim_cap")
PER_CODE = ("c_int_eff_ff", "step_first_v", "step_second_v", "settle_worst_ns", "settle_db", "c_m_ff", "a0", "a1",
            "loop_t", "loop_hz")
NUMBER = re.compile(r"^[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=HERE, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!report.md"], cwd=HERE,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes in sizing/" if dirty else "")


def fmt(value, scale=1.0, digits=2, real_if_nan=False):
    if real_if_nan and math.isnan(value):
        return "real"
    if math.isinf(value):
        return "inf"
    if not math.isfinite(value):
        return "unstable"
    return f"{value * scale:.{digits}f}"


def decibels(missing):
    """The settle bench's figure in dB for a part still missing, as a fraction of the step."""
    if not math.isfinite(missing) or missing == 0:
        return "unstable" if math.isnan(missing) else "inf"
    return f"{-20 * math.log10(abs(missing)):.1f}"


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def blob(path):
    """Git's blob hash of a file, its first 12 digits."""
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()[:12]


# BENCH FIGURES

def read_bench_figures(path):
    """Figures of the schematic benches per corner and code from sizing/bench_figures.tcl, and
    the blob hash of each schematic file they were run on. Anything unreadable is refused."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file (run tclsh sizing/bench_figures.tcl)")
    figures, hashes = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith("# schematic "):
            hashes = dict(item.split("=", 1) for item in line.split()[2:] if "=" in item)
            continue
        if line.startswith("#") or line == "figure,corner,code,value":
            continue
        fields = line.split(",")
        if (len(fields) != 4 or fields[1] not in LOCKED or not NUMBER.match(fields[3])
                or fields[0] not in PER_CODE + ("supply_ua",)):
            raise TableError(f"{where}: cannot read '{line[:60]}'")
        figure, corner, code, value = fields
        key = (figure, corner, None if code == "-" else int(code) if code.isdigit() else code)
        if key[2] is not None and key[2] not in CODES:
            raise TableError(f"{where}: '{code}' is not a gain code")
        if key in figures:
            raise TableError(f"{where}: {figure} at {corner}, code {code} appears twice")
        figures[key] = float(value)
    if hashes is None or set(hashes) != set(BENCH_CELLS):
        raise TableError(f"{path}: no '# schematic' line naming the hash of each of {', '.join(BENCH_CELLS)}")
    for corner in LOCKED:
        missing = [name for name in PER_CODE for k in CODES if (name, corner, k) not in figures]
        if ("supply_ua", corner, None) not in figures:
            missing.append("supply_ua")
        if missing:
            raise TableError(f"{path}: no {missing[0]} at {corner} for every code")
    return {"figures": figures, "hashes": hashes}


def bench_value(bench, name, corner, code=None):
    return bench["figures"][(name, corner, code)]


def bench_missing(bench, corner, code):
    """The part of the step still missing at the first sample, as the settle bench logs it."""
    second = bench_value(bench, "step_second_v", corner, code)
    return (second - bench_value(bench, "step_first_v", corner, code)) / second


# FIGURES

def build(tables, bench_path=BENCH_FIGURES):
    """Every figure of the report, as data, for the schematic's sizes with the layout estimates
    and at schematic level."""
    typical = tables["typical"]
    try:
        design = read_design(SCHEMATIC)
    except SchematicError as error:
        raise TableError(str(error)) from None
    bench = read_bench_figures(bench_path)
    bare = schematic_level(design)
    result = evaluate(tables, design, CORNERS)
    top = max((result[c][15] for c in LOCKED), key=lambda fe: post_amp_input_swing(design, fe))
    r_e = post_amp_emitter_resistor(design, top, typical)
    return {
        "design": design, "result": result, "bench": bench,
        "schematic_result": evaluate(tables, bare, LOCKED),
        "schematic_c_m_bench": {c: {k: c_m_at_frequency(tables[c], bare, typical, k) for k in CODES}
                                for c in LOCKED},
        "schematic_supply": {c: fe_core_supply(tables[c], bare) for c in LOCKED},
        "hashes": {cell: blob(SCHEMATIC.parent / f"{cell}.spice") for cell in BENCH_CELLS},
        "switch_needed": choose_switch(tables["slow_cold"], design, typical),
        "c_m_bench": {c: {k: c_m_at_frequency(tables[c], design, typical, k) for k in CODES} for c in CORNERS},
        "rules_locked": loop_rules({c: result[c] for c in LOCKED}),
        "rules_crossing": loop_rules({c: result[c] for c in CROSSINGS}),
        "reset": {c: reset_residual(tables[c], design, typical) for c in CORNERS},
        "switch_fast": result["fast"][15]["switch"],
        "noise": {c: enc_electrons(result[c][15], tables[c]) for c in CORNERS},
        "post_amp": {c: post_amp(tables[c], design, typical, r_e, result[c][15]) for c in CORNERS},
        "comparator": {c: comparator_levels(tables[c], design) for c in CORNERS},
        "currents": {c: currents(tables[c], design) for c in CORNERS},
        "r_e": r_e, "tables": tables,
    }


# SECTIONS

def title_section(data, add):
    add("# Hand sizing report")
    add("")
    add(f"Written by sizing/firn_sizing.py from the tables in sizing/tables and the sizes of schematic/fe_core.spice, "
        f"at commit {commit()}.")
    add("The tables come from ngspice sweeps of the kit's devices. Every model figure here is computed from them "
        "with the equations and nodal models of the sizing code, not from a circuit simulation. The figures of the "
        "schematic benches come from sizing/bench_figures.csv, written by sizing/bench_figures.tcl. Crossing "
        "corners are printed, not held to the rules.")
    add("")


def sizes_section(data, add):
    d, typical = data["design"], data["tables"]["typical"]
    div = divider_figures(typical, d)
    rep = replica(typical, d, typical)
    bias = bias_currents(d)
    split = [str(k) for k, unit in enumerate(d.attenuator, 1) if unit[1] is not None]
    add("## Sizes")
    add("")
    add("Every size is read from schematic/fe_core.spice. The model adds the layout estimates named under Model "
        "limits, and drops them where it stands for the schematic.")
    add("")
    add("| Part | Size |")
    add("|---|---|")
    add(f"| inverter | Wn {d.wn:g} um, Wp {d.wp:g} um, L {d.length:g} um |")
    add(f"| divider | cap_divider, c1_units {d.c1_units}, c2_units {d.c2_units}, unit {d.mim_unit:g} um: "
        f"C1 {div['c1'] * 1e15:.1f} fF and C2 {div['c2'] * 1e15:.1f} fF at typical, of which "
        f"{mim(typical, d.c1_units, d.mim_unit, layout=False) * 1e15:.1f} and {div['c2_drawn'] * 1e15:.1f} fF are "
        f"drawn MIM; C2 holds {(MID_FIXED + MID_PER_UNIT * d.c2_units) * 1e15:.1f} fF of extracted mid parasitic and "
        f"{div['c_mid_switch'] * 1e15:.1f} fF of the mid switch |")
    add(f"| reset switch | NMOS {d.switch_wn:g} um, PMOS {d.switch_wp:g} um, L {d.switch_length:g} um, "
        f"dummies half of each |")
    add(f"| mid switch | reset_switch, NMOS {d.mid_switch_wn:g} um, PMOS {d.mid_switch_wp:g} um, "
        f"L {d.mid_switch_length:g} um, to vss |")
    add(f"| coupling Cc | mim_cap, {d.cc_units} unit of {d.cc_unit:g} um: "
        f"{mim(typical, d.cc_units, d.cc_unit, layout=False) * 1e15:.1f} fF drawn at typical |")
    add(f"| g1 restore | reset_switch, NMOS {d.restore_wn:g} um, PMOS {d.restore_wp:g} um, L {d.restore_length:g} um, "
        "to vb |")
    add(f"| gain code | 15 mim_cap units from g1, each with an NMOS switch to vss; units {', '.join(split)} are two "
        "MIMs in series with the switch between them (table below) |")
    add(f"| vb replica | rppd_pair w {d.vb_resistor_w:g} um, l {d.vb_resistor_l:g} um, both sides in series from vdd "
        f"({rep['r_replica'] / 1e3:.2f} kOhm, {rep['r_replica'] * rep['current']:.3f} V at typical), over a PMOS diode "
        f"of W {d.vb_w:g} um, L {d.vb_length:g} um, well on vdd, sunk by an NMOS leg of W {d.vb_leg_w:g} um, "
        f"L {d.vb_leg_length:g} um at {rep['current'] * 1e6:g} uA; {d.vb_cap_units}-unit mim_cap on vb |")
    add(f"| VGA pair | PMOS W {d.vga_w:g} um, L {d.vga_length:g} um, {bias['tail'] * 1e6:g} uA per side from PMOS "
        f"tails of W {d.tail_w:g} um, L {d.tail_length:g} um on their own diode pbt of W {d.tail_diode_w:g} um |")
    add(f"| VGA cascodes | PMOS W {d.cascode_w:g} um, L {d.cascode_length:g} um, gates on vss |")
    add(f"| VGA load | rppd_pair, w {d.load_w:g} um, l {d.load_l:g} um, {load_resistance(d) / 1e3:.2f} kOhm "
        f"({load_resistance(d) * bias['tail']:.3f} V at typical) |")
    add(f"| VGA degeneration | rppd_pair, w {d.degeneration_w:g} um, l {d.degeneration_l:g} um, both sides in "
        f"parallel between the sources: {degeneration_resistance(d):.0f} Ohm at typical |")
    add(f"| DC loop | PMOS pair W {d.ota_w:g} um, L {d.ota_length:g} um, NMOS mirror W {d.ota_mirror_w:g} um, "
        f"L {d.ota_mirror_length:g} um, tail W {d.ota_tail_w:g} um, L {d.ota_tail_length:g} um on pb "
        f"(about {bias['dcloop'] * 1e9:.0f} nA), cut outside rst; g2 held on a {d.hold_units}-unit mim_cap to vss |")
    add(f"| nc follower | PMOS W {d.follower_w:g} um, L {d.follower_length:g} um, well on its source, "
        f"{bias['follower'] * 1e6:g} uA from a PMOS mirror output of W "
        f"{d.follower_source_ref_w * d.follower_source_ratio:g} um, L {d.follower_source_length:g} um on pb |")
    add(f"| bias | ibias {bias['ibias'] * 1e6:g} uA into an NMOS diode of W {d.bias_ref_w:g} um, "
        f"L {d.bias_ref_length:g} um; pb carries {bias['pb'] * 1e6:g} uA and pbt {bias['pbt'] * 1e6:g} uA |")
    add(f"| post-amplifier | attenuation {d.pa_attenuation:g} before the bases, bases at vpa - {d.pa_offset:g} V, "
        f"tail {d.pa_tail * 1e6:g} uA, R_E {data['r_e'] / 1e3:.2f} kOhm, "
        f"R_C {data['post_amp']['typical']['r_c'] / 1e3:.2f} kOhm |")
    add("")
    attenuator_section(data, add)


def attenuator_section(data, add):
    d, tables = data["design"], data["tables"]
    bench, schematic = data["bench"], data["schematic_c_m_bench"]
    slow = attenuator_switch(tables["slow"])
    add("### Gain-code attenuator")
    add("")
    add("Unit k hangs on g1 while th_k is high, so code k takes units 1 to k off and the gain rises with the code. "
        "A unit below the kit's smallest MIM is two equal MIMs in series, with the switch between them. The "
        "capacitance is the drawn MIM at typical (the series pair for a split unit), and the switch's on resistance "
        "is read from the tables at the top of their V_GS sweep, which at slow is "
        f"{slow['vgs_on']:.2f} V against {tables['slow'].vdd:.2f} V of vdd. The last two columns are abs(C_M) at "
        "the code, at 25 MHz and typical, from the model at schematic level and from the cm bench.")
    add("")
    add("| Unit | MIM side (um) | second MIM (um) | switch W (um) | C (fF) | R_on at slow (kOhm) | R_on C at slow (ps) "
        "| model abs(C_M) (fF) | cm bench abs(C_M) (fF) |")
    add("|---|---|---|---|---|---|---|---|---|")
    typical = tables["typical"]
    for k, (side, foot, switch_w) in enumerate(d.attenuator, 1):
        top = mim(typical, 1, side, layout=False)
        capacitance = series(top, mim(typical, 1, foot, layout=False)) if foot is not None else top
        r_on = 1 / (switch_w * slow["g_on"])
        at_slow = series(mim(tables["slow"], 1, side, False), mim(tables["slow"], 1, foot, False)) \
            if foot is not None else mim(tables["slow"], 1, side, False)
        add(f"| {k} | {side:g} | {'' if foot is None else f'{foot:g}'} | {switch_w:g} | {capacitance * 1e15:.1f} | "
            f"{r_on / 1e3:.2f} | {r_on * at_slow * 1e12:.0f} | {schematic['typical'][k] * 1e15:.1f} | "
            f"{bench_value(bench, 'c_m_ff', 'typical', k):.1f} |")
    add("")


def vga_section(data, add):
    result = data["result"]
    add("## VGA and nc driver per corner")
    add("")
    add("Operating point with g1 at vb and the pair balanced, and the nodal capacitances at code 15. vb comes from "
        "its replica, the rppd drop below vdd and then a PMOS diode at the pair's current density, so the "
        "pair's sources sit near the replica's top whatever the corner. The PMOS pair, cascodes and the replica "
        "diode have their wells on vdd, so their V_SG carries the body effect. C_g1 is what g1 carries to ground at "
        "low frequency, the attenuator's units included.")
    add("")
    add("| Corner | replica top (V) | vb (V) | sources (V) | V_SG (V) | gm (mS) | g_mb/g_m | cascode sources (V) | "
        "nl1 (V) | R_L (kOhm) | nc (V) | follower gm (mS) | follower gain | Cc/(Cc + C_g1) | C_g1 (fF) | "
        "C_s1 (fF) | C_s2 (fF) | C_nl1 (fF) | C_nc (fF) |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        fe = result[c][15]
        v = fe["vga"]
        add(f"| {c} | {v['replica_top']:.3f} | {v['vb']:.3f} | {v['source']:.3f} | {v['vsg']:.3f} | "
            f"{v['gm'] * 1e3:.3f} | {v['eta']:.2f} | {v['drain']:.3f} | {v['nl']:.3f} | {v['r_load'] / 1e3:.2f} | "
            f"{v['nc']:.3f} | {v['gm_follower'] * 1e3:.3f} | {v['a_follower']:.3f} | {v['a_cc']:.3f} | "
            f"{fe['c_g1'] * 1e15:.1f} | {v['c_s1'] * 1e15:.1f} | {v['c_s2'] * 1e15:.1f} | {fe['c_nl1'] * 1e15:.1f} | "
            f"{fe['c_nc'] * 1e15:.1f} |")
    add("")
    d = data["design"]
    v = result["typical"][15]["vga"]
    add("The pair's source nodes are in the nodal model. At typical each carries its tail's drain strips and "
        f"overlap ({v['c_tail'] * 1e15:.1f} fF), the pair's source strips ({v['c_pair_source'] * 1e15:.1f} fF), "
        f"half the degeneration's substrate capacitance ({v['c_degeneration'] / 2 * 1e15:.1f} fF) and "
        f"{d.c_wire_source * 1e15:g} fF of wiring, and s1 also the end dummies of the tail mirror and of the pair. "
        "Each attenuator unit is its MIM from g1, the switch's drain strip, and for a split unit the switch's "
        "channel and the second MIM with the switch's source strip and end dummies. Junctions are the tables' "
        "per-um drain figures and overlaps the tables' cgdol.")
    add("")
    add("### Headroom")
    add("")
    add(f"Least over the codes, with a nominal one raising tia by {NOMINAL_ONE:,} electrons over C_int,eff. The tails, "
        f"the follower's source and the vb leg (its drain at vb) must keep {RULES['source_headroom_min']:g} V, and "
        "the pair and cascodes their saturation voltage, taken as 2 I / gm.")
    add("")
    add("| Corner | tail V_SD (V) | follower source V_SD (V) | vb leg V_DS (V) | pair over saturation (V) | "
        "cascode over saturation (V) |")
    add("|---|---|---|---|---|---|")
    for c in CORNERS:
        rows = result[c].values()
        add(f"| {c} | {min(x['headroom']['tail'] for x in rows):.3f} | "
            f"{min(x['headroom']['follower_source'] for x in rows):.3f} | "
            f"{min(x['headroom']['vb_leg'] for x in rows):.3f} | "
            f"{min(x['headroom']['pair'] for x in rows):.3f} | {min(x['headroom']['cascode'] for x in rows):.3f} |")
    add("")


def corner_section(data, add):
    result = data["result"]
    add("## Front end per corner")
    add("")
    add("| Corner | vsw (V) | current (uA) | gm (mS) | abs(A0) | C_f (fF) | C_in (fF) | C_o (fF) | "
        "C_total (fF) | C_eq (fF) | C_sh (fF) |")
    add("|---|---|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        fe = result[c][15]
        inv = fe["inverter"]
        add(f"| {c} | {inv['vsw']:.3f} | {inv['current'] * 1e6:.1f} | {inv['gm'] * 1e3:.3f} | "
            f"{fe['a0']:.1f} | {fe['c_f'] * 1e15:.2f} | {fe['c_in'] * 1e15:.1f} | {fe['c_o'] * 1e15:.1f} | "
            f"{fe['c_total'] * 1e15:.0f} | {fe['c_eq'] * 1e15:.2f} | {fe['c_sh'] * 1e15:.1f} |")
    add("")


def code_section(data, add):
    result = data["result"]
    for title, key, scale, digits in (("A1 per code", "a1", 1, 2), ("abs(C_M) per code (fF)", "c_m", 1e15, 1),
                                      ("abs(C_M) at 25 MHz per code (fF)", "c_m_bench", 1e15, 1),
                                      ("Loop gain T per code", "loop_gain", 1, 3),
                                      ("C_int,eff per code (fF)", "c_int_eff", 1e15, 2),
                                      ("Part of the step missing at the first sample per code (%)", "missing", 100, 1),
                                      ("Settle figure from the first sample to the second per code (dB)",
                                       "settle_db", 1, 1),
                                      ("Quality factor of the slowest pole per code", "pole_q", 1, 2)):
        add(f"### {title}")
        add("")
        if key == "c_m_bench":
            add("The cm bench's definition on the nodal model at 25 MHz: input capacitance at code 0 less that at "
                "the code, less the divider's shunt. The rules hold the DC figure above.")
            add("")
        if key == "settle_db":
            add("The settle bench's figure: the largest part of the step still missing on a "
                f"{WINDOW_GRID * 1e12:g} ps grid from the first sample to the second, against the step at the second.")
            add("")
        add("| Corner | " + " | ".join(str(k) for k in CODES) + " |")
        add("|---|" + "---|" * len(CODES))
        for c in CORNERS:
            values = data["c_m_bench"][c] if key == "c_m_bench" else {k: result[c][k][key] for k in CODES}
            add(f"| {c} | " + " | ".join(fmt(values[k], scale, digits, key == "pole_q") for k in CODES) + " |")
        add("")


RULE_UNITS = {"C_M": ("fF", 1e15), "step": ("fF", 1e15), "C_int,eff": ("fF", 1e15), "settle": ("dB", 1),
              "VGA": ("V", 1)}


def rule_unit(name):
    return next((unit for key, unit in RULE_UNITS.items() if key in name), ("", 1))


def rules_section(data, add):
    add("## Loop rules")
    add("")
    add("The rules are judged on the schematic's sizes with the layout estimates, at every code and every step "
        "between adjacent codes. C_M and T are the DC figures of the plan's forms. The settle figure is the "
        f"settle bench's at its default first sample, {T_FIRST_AFTER_CHARGE * 1e9:g} ns after the charge ends.")
    add("")
    for title, rows in (("Locked corners", data["rules_locked"]), ("Crossing corners (printed only)", data["rules_crossing"])):
        add(f"### {title}")
        add("")
        add("| Rule | Worst corner | Value | Limit | Result |")
        add("|---|---|---|---|---|")
        for rule, corner, value, limit, bound, ok in rows:
            unit, scale = rule_unit(rule)
            sign = ">=" if bound == "min" else "<="
            add(f"| {rule} | {corner} | {fmt(value, scale)} {unit} | {sign} {fmt(limit, scale)} {unit} | "
                f"{'holds' if ok else 'MISSED'} |")
        add("")


def comparison_rows(data):
    """(figure, corner, model, bench, unit, scale, difference in % or dB) for each locked corner."""
    bench, result, c_m = data["bench"], data["schematic_result"], data["schematic_c_m_bench"]
    rows = []
    for c in LOCKED:
        r = result[c]
        bench_c_m = [bench_value(bench, "c_m_ff", c, k) * 1e-15 for k in CODES]
        model_c_m = [c_m[c][k] for k in CODES]
        bench_db = min(bench_value(bench, "settle_db", c, k) for k in CODES)
        figures = [
            ("abs(A0) at code 15", r[15]["a0"], bench_value(bench, "a0", c, 15), "", 1),
            ("A1 at code 1", r[1]["a1"], bench_value(bench, "a1", c, 1), "", 1),
            ("A1 at code 15", r[15]["a1"], bench_value(bench, "a1", c, 15), "", 1),
            ("abs(C_M) at code 1, 25 MHz", model_c_m[0], bench_c_m[0], "fF", 1e15),
            ("abs(C_M) at code 15, 25 MHz", model_c_m[-1], bench_c_m[-1], "fF", 1e15),
            ("largest step between adjacent codes, 25 MHz", max(b - a for a, b in zip(model_c_m, model_c_m[1:])),
             max(b - a for a, b in zip(bench_c_m, bench_c_m[1:])), "fF", 1e15),
            ("T at code 15 (model at DC, bench at its peak)", r[15]["loop_gain"], bench_value(bench, "loop_t", c, 15),
             "", 1),
            ("C_int,eff, least over codes", min(x["c_int_eff"] for x in r.values()),
             min(bench_value(bench, "c_int_eff_ff", c, k) for k in CODES) * 1e-15, "fF", 1e15),
            ("part missing at the first sample, code 15", r[15]["missing"], bench_missing(bench, c, 15), "%", 100),
            ("settle figure, least over codes", min(x["settle_db"] for x in r.values()), bench_db, "dB", 1),
            ("fe_core supply with rst high", data["schematic_supply"][c], bench_value(bench, "supply_ua", c) * 1e-6,
             "uA", 1e6),
        ]
        for name, model, measured, unit, scale in figures:
            if unit == "dB":
                difference = f"{model - measured:+.1f} dB"
            elif unit == "%":
                difference = f"{(model - measured) * 100:+.1f} % of the step"
            elif unreadable(model) or measured == 0:
                difference = "none"
            else:
                difference = f"{(model - measured) / abs(measured) * 100:+.0f} %"
            rows.append((name, c, model, measured, unit, scale, difference))
    return rows


def comparison_section(data, add):
    bench, hashes = data["bench"], data["hashes"]
    changed = [cell for cell in BENCH_CELLS if bench["hashes"][cell] != hashes[cell]]
    add("## Model against the schematic benches")
    add("")
    add("The model here is at schematic level (no layout estimates). The bench figures are those of "
        "`signoff sim signoff/firn.toml cint settle cm loop --schematic --corner CORNER` in sizing/bench_figures.csv, "
        "run on schematic/fe_core.spice at blob " + bench["hashes"]["fe_core"] + ", "
        + ("which is the schematic the model reads here." if not changed else
           "but " + ", ".join(changed) + " changed since that run, so the differences below compare two "
           "different schematics.")
        + " A1 and A0 come from the cm bench at 25 MHz, the missing part at the first sample from the steps that "
        "the settle bench logs, and the supply from the cint bench. The difference is the model's less the "
        "bench's, in percent of the bench, in dB, or for the missing part in percent of the step.")
    add("")
    add("| Figure | Corner | Model | Bench | Difference |")
    add("|---|---|---|---|---|")
    for name, corner, model, measured, unit, scale, difference in comparison_rows(data):
        digits = 1 if unit in ("fF", "%", "dB", "uA") else 3
        unit = f" {unit}" if unit else ""
        add(f"| {name} | {corner} | {fmt(model, scale, digits)}{unit} | {fmt(measured, scale, digits)}{unit} | "
            f"{difference} |")
    add("")
    result, c_m = data["schematic_result"], data["schematic_c_m_bench"]
    for title, model, measured, scale in (
            ("abs(C_M) at 25 MHz per code (fF)", lambda c, k: c_m[c][k],
             lambda c, k: bench_value(bench, "c_m_ff", c, k) * 1e-15, 1e15),
            ("Part of the step missing at the first sample per code (%)", lambda c, k: result[c][k]["missing"],
             lambda c, k: bench_missing(bench, c, k), 100)):
        add(f"### {title}")
        add("")
        add("| Corner | " + " | ".join(str(k) for k in CODES) + " |")
        add("|---|" + "---|" * len(CODES))
        for c in LOCKED:
            for source, values in (("model", model), ("bench", measured)):
                add(f"| {c}, {source} | " + " | ".join(fmt(values(c, k), scale, 1) for k in CODES) + " |")
        add("")


def settling_section(data, add):
    result, schematic = data["result"], data["schematic_result"]
    add("## TIA settling and the first sample")
    add("")
    add("The nodal model has in, tia, g1, nc and mid, the pair's sources and drains, both load nodes and every "
        "attenuator unit's own nodes, with the switches that open at integration open. The charge is the settle "
        "bench's: 200 electrons leave in for 100 ps from 0.2 ns after rst starts to fall. The missing part is "
        f"taken at the first sample, {T_FIRST_AFTER_CHARGE * 1e9:g} ns after the charge ends, against the step at "
        "the second sample, and is negative for an overshoot. The schematic columns are the model without the "
        "layout estimates. The slowest pole is real wherever its quality factor reads real, and the next two "
        "columns then give the slowest complex pair.")
    add("")
    add("| Corner | missing at the first sample, code 15 | settle figure, code 15 (dB) | least settle figure (dB) | "
        "schematic missing, code 15 | schematic least settle figure (dB) | slowest pole (1/ns) | its Q | "
        "complex pair (1/ns) | its Q | its overshoot | delay for 30 dB at code 15 (ns) |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        fe = result[c][15]
        pole = fmt(fe["pole_real"], 1e-9)
        if not math.isnan(fe["pole_q"]):
            pole += f" +/- j{fe['pole_imag'] * 1e-9:.2f}"
        least = min(result[c].values(), key=lambda x: x["settle_db"])
        if c in schematic:
            bare = schematic[c]
            bare_least = min(bare.values(), key=lambda x: x["settle_db"])
            bare_cells = (f"{fmt(bare[15]['missing'], 100, 1)} % | {fmt(bare_least['settle_db'], 1, 1)} "
                          f"(code {bare_least['code']})")
        else:
            bare_cells = "| "
        add(f"| {c} | {fmt(fe['missing'], 100, 1)} % | {decibels(fe['window_missing'])} | "
            f"{fmt(least['settle_db'], 1, 1)} (code {least['code']}) | {bare_cells} | {pole} | "
            f"{fmt(fe['pole_q'], 1, 2, True)} | {fmt(fe['ring_real'], 1e-9)} | {fmt(fe['ring_q'], 1, 2)} | "
            f"{overshoot(fe['ring_q']) * 100:.1f} % | {fmt(delay_for_rejection(fe), 1e9, 1)} |")
    add("")


def reset_section(data, add):
    d, result = data["design"], data["result"]
    add("## Reset")
    add("")
    needed = data["switch_needed"]
    meets = reset_residual(data["tables"]["slow_cold"], needed, data["tables"]["typical"])["residual"] <= \
        RULES["reset_residual_max"]
    add(f"Reset closed for {T_RESET * 1e9:g} ns after a {OVERLOAD:,}-electron bit at code 15, with g1 pulled back "
        f"to vb through its restore switch at the same time. The limit on in is "
        f"{RULES['reset_residual_max'] * 1e6:g} uV. The table is for the schematic's switch (NMOS {d.switch_wn:g} um); "
        + (f"the smallest that meets the limit at slow_cold is NMOS {needed.switch_wn:g} um, PMOS "
           f"{needed.switch_wp:g} um." if meets else
           f"none up to NMOS {needed.switch_wn:g} um meets the limit at slow_cold."))
    add("")
    add("| Corner | R_on (kOhm) | restore R_on (kOhm) | start on in (mV) | start on tia (mV) | slowest tau (ns) | "
        "residual on in (uV) |")
    add("|---|---|---|---|---|---|---|")
    for c in CORNERS:
        r = data["reset"][c]
        add(f"| {c} | {r['r_on'] / 1e3:.2f} | {r['r_restore'] / 1e3:.2f} | {r['start_in'] * 1e3:.2f} | "
            f"{r['start_tia'] * 1e3:.1f} | "
            f"{r['tau'] * 1e9:.3f} | {r['residual'] * 1e6:.2f} |")
    add("")
    sw = data["switch_fast"]
    c_eff = result["fast"][15]["c_int_eff"]
    net = sw["charge_n"] - sw["charge_p"]
    add(f"Channel charge at the fast corner, released half to each side when reset opens: NMOS "
        f"{sw['charge_n'] / 2 / Q:,.0f} electrons and PMOS {sw['charge_p'] / 2 / Q:,.0f} holes per side. The dummies "
        f"take up these halves to first order. Without them the net half-charge of "
        f"{abs(net) / 2 / Q:,.0f} electrons would step tia by {abs(net) / 2 / c_eff * 1e3:.0f} mV at code 15, "
        f"against the {d.pedestal_tia * 1e3:g} mV pedestal budget.")
    add("")


def noise_section(data, add):
    add("## Noise")
    add("")
    add(f"Equation (4) with the CDS weighting over a {T_WINDOW * 1e9:g} ns window and the bandwidth of the slowest "
        "pole, at code 15. Only the inverter is counted; the other entries of the budget are carried as budgeted.")
    add("")
    add("| Corner | Gamma | C noise (fF) | thermal (e) | flicker (e) | with the rest of the budget (e) |")
    add("|---|---|---|---|---|---|")
    for c in CORNERS:
        n = data["noise"][c]
        total = math.sqrt(n["thermal"] ** 2 + n["flicker"] ** 2 + 20 ** 2 + 15 ** 2 + 10 ** 2 + 30 ** 2)
        add(f"| {c} | {n['gamma']:.2f} | {n['c_noise'] * 1e15:.1f} | {n['thermal']:.0f} | {n['flicker']:.0f} | "
            f"{total:.0f} |")
    add("")
    add("Budget: TIA thermal 70, TIA flicker 30, VGA 20, bias lines 15, reset 10, post-amplifier and later 30, "
        "86 in quadrature.")
    add("")


def swing_section(data, add):
    d, result, tables = data["design"], data["result"], data["tables"]
    add("## Swing at code 15")
    add("")
    add("| Corner | tia DC (V) | tia swing (mV) | tia room (mV) | nc DC (V) | nc swing (mV) | nc room (mV) | "
        "base DC (V) | base swing (mV) | base linear (mV) | output DC (V) | output swing (mV) | follower (V) |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        fe = result[c][15]
        pa = data["post_amp"][c]
        tia_swing = NOMINAL_ONE * Q / fe["c_int_eff"]
        nc = nc_swing(fe)
        base_swing = nc["swing"] / d.pa_attenuation
        add(f"| {c} | {fe['inverter']['vsw']:.3f} | {tia_swing * 1e3:.0f} | "
            f"{(tables[c].vdd - fe['inverter']['vsw'] - 0.1) * 1e3:.0f} | {fe['vga']['nc']:.3f} | "
            f"{nc['swing'] * 1e3:.0f} | {nc['room'] * 1e3:.0f} | {pa['base']:.3f} | {base_swing * 1e3:.0f} | "
            f"{pa['linear'] * 1e3:.0f} | {pa['collector']:.3f} | {pa['gain'] * base_swing * 1e3:.0f} | "
            f"{data['comparator'][c]['follower']:.3f} |")
    add("")


def post_amp_section(data, add):
    d = data["design"]
    add("## Post-amplifier")
    add("")
    add("| Corner | V_BE (V) | emitters (V) | tail node, lowest (V) | gain from bases | nc to output | "
        "off-side V_CE (V) | on-side V_CE, least (V) | Result |")
    add("|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        pa = data["post_amp"][c]
        add(f"| {c} | {pa['vbe']:.3f} | {pa['emitter']:.3f} | {pa['tail_node']:.3f} | {pa['gain']:.2f} | "
            f"{pa['overall']:.2f} | {pa['vce_off']:.2f} | {pa['vce_on_min']:.2f} | "
            f"{', '.join(post_amp_misses(pa, d)) or 'holds'} |")
    add("")
    add(f"The tail mirror needs {d.pa_tail_headroom:g} V at the lowest tail node, reached with twice the pedestal "
        "plus 1,500 electrons on the bases. The off-side V_CE is the overload case, with the other side carrying "
        "the whole tail, against the 1.4 V row. The on side must keep 0.3 V out of saturation.")
    add("")


def current_section(data, add):
    d = data["design"]
    add("## Current")
    add("")
    add("| Block | Budget (mA) | " + " | ".join(CORNERS) + " |")
    add("|---|---|" + "---|" * len(CORNERS))
    for block, budget in BUDGET.items():
        add(f"| {block} | {budget * 1e3:.2f} | " + " | ".join(
            f"{data['currents'][c][block] * 1e3:.3f}" for c in CORNERS) + " |")
    add("| total | 1.75 | " + " | ".join(f"{sum(data['currents'][c].values()) * 1e3:.3f}" for c in CORNERS) + " |")
    add("")
    add("The inverter current follows the corner. Every other block is fed from the 10 uA ibias through mirrors "
        "and is given at its design current, the fe_core mirrors at their width ratios. The VGA row holds both "
        "tails, the follower, the DC loop amplifier and the vb replica's leg. The bias row holds ibias, the pb and "
        f"pbt legs of fe_core and {d.other_bias_legs} legs of {d.bias_current * 1e6:g} uA for the rest of the chain.")
    add("")


def limits_section(data, add):
    add("## Model limits")
    add("")
    add("- Per-um device figures come from devices of two 1 um fingers in the tables, with the body on the source. "
        "Drawn devices with other finger widths differ by a few percent in gm. The PMOS body effect is a square-root "
        "law fitted to ngspice at typical and used at every corner. The saturated sweep holds V_DS at half of vdd, "
        "so the pair's and cascodes' g_ds are read there, although they sit at about 0.3 V.")
    add("- The tables hold no 1 um device, no n-well and no rppd or MIM parasitic. The rppd, MIM, well and divider "
        "figures are the constants named in sizing/front_end.py, taken at typical except for the MIM area and the "
        "rppd resistance. The divider's terminal shunts on nc and in are those of the default cap_divider "
        "(c2_units 10), because doc/primitives.md gives none for two C2 units. The layout estimates put 1 fF of "
        "fringe on every MIM and wiring on g1, each pair source, nl1 and nc (3, 1, 2 and 3 fF) until fe_core is "
        "drawn.")
    add("- The attenuator switches' on resistance is read at the top of the tables' V_GS sweep where vdd lies "
        "above it (slow and fast), and an open switch's strips at the sweep's least V_GS, 0.2 V.")
    drift = {c: min(bench_missing(data["bench"], c, k) for k in CODES) for c in LOCKED}
    drift = [f"{-value * 100:.1f} % at {c}" for c, value in drift.items() if value < 0]
    add("- vb, g2, pbt and pb are AC ground in the nodal model, and the DC loop is taken to balance the pair "
        "exactly and is cut during integration. The model has no path that lets nc drift back after its step"
        + (". The settle bench's step falls back slowly after its peak, so its first sample reads as an overshoot "
           "against the step at the second, of up to " + listed(drift) + "." if drift else "."))
    rows = data["result"]["slow"].values()
    room = {name: min(x["headroom"][name] for x in rows) for name in ("follower_source", "pair", "cascode")}
    a1 = data["schematic_result"]["slow"][15]["a1"] / bench_value(data["bench"], "a1", "slow", 15) - 1
    add("- The small-signal figures assume that every device of the VGA is saturated. At slow the headroom "
        f"table gives the follower's source {room['follower_source']:.3f} V and the pair and cascodes "
        f"{room['pair']:.3f} and {room['cascode']:.3f} V over their saturation voltage, and there the model "
        f"reads A1 at code 15 {a1 * 100:+.0f} % from the cm bench.")
    add("- The reset model takes the inverter small-signal, although tia starts hundreds of millivolts from "
        "its operating point. The recovery bench, not this model, measures the recovery row.")
    add("- The noise counts the inverter only. Where the negative capacitance over-compensates the input "
        "capacitance, the capacitance of equation (4) is negative and the estimate is small there. The VGA, "
        "bias lines, reset and later stages are carried at their budgets.")
    add("- The comparator follower level is the preamplifier collector at balance less one V_BE, with no "
        "load on the follower.")
    add("")


# REPORT

def report(data):
    lines = []
    for section in (title_section, sizes_section, corner_section, vga_section, code_section, rules_section,
                    comparison_section, settling_section, reset_section, noise_section, swing_section,
                    post_amp_section, current_section, limits_section):
        section(data, lines.append)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="FIRN hand sizing")
    parser.add_argument("--tables", default=str(HERE / "tables"))
    parser.add_argument("--bench", default=str(BENCH_FIGURES))
    parser.add_argument("--report", default=str(HERE / "report.md"))
    args = parser.parse_args(argv)
    try:
        tables = read_tables(args.tables)
        data = build(tables, args.bench)
    except TableError as error:
        print(f"firn_sizing: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(report(data))
    missed = [row for row in data["rules_locked"] if not row[5]]
    for rule, corner, value, limit, bound, ok in missed:
        print(f"firn_sizing: missed at {corner}: {rule} = {value:.4g} against {limit:.4g}", file=sys.stderr)
    print(f"firn_sizing: wrote {args.report}")
    return 0
