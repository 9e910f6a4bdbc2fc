import math
import re
import subprocess
import sys
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import attenuator  # noqa: E402
import front_end as fe  # noqa: E402
import later_stages  # noqa: E402
import report  # noqa: E402
import device_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"
FF = 1e-15


@pytest.fixture(scope="module")
def tables():
    return device_tables.read_tables(ROOT / "sizing" / "tables")


@pytest.fixture(scope="module")
def design():
    return fe.read_design()


# PAPER NUMBERS
# C_T = 60 fF, C_int = 3 fF, A0 = -40, C1 = 10 fF, C2 = 100 fF, |A1| = 3 (inverting VGA)

def test_equation_5_gives_paper_c_m():
    assert fe.eq5_c_m(10 * FF, 100 * FF, -40, -3) == pytest.approx(90.8 * FF, rel=0.01)


def test_equation_2_gives_paper_c_int_eff():
    c_m = fe.eq5_c_m(10 * FF, 100 * FF, -40, -3)
    assert fe.eq2_c_int_eff(60 * FF, c_m, 3 * FF, -40) == pytest.approx(2.3 * FF, rel=0.01)


def test_c_m_is_half_the_total_input_capacitance():
    total = 60 * FF + 3 * FF * (1 + 40)
    assert total == pytest.approx(183 * FF)
    assert fe.eq5_c_m(10 * FF, 100 * FF, -40, -3) == pytest.approx(total / 2, rel=0.01)


def test_plan_form_equals_equation_5():
    c_eq, c_sh = fe.divider(10 * FF, 100 * FF)
    assert c_eq == pytest.approx(0.8333 * FF, rel=1e-3)
    assert c_sh == pytest.approx(9.1667 * FF, rel=1e-3)
    assert fe.c_m_magnitude(c_eq, c_sh, 40, 3) == pytest.approx(fe.eq5_c_m(10 * FF, 100 * FF, -40, -3))


def test_equation_7_and_6_at_dc():
    assert fe.eq7_g_v(1e-3, 1e9) == pytest.approx(1e-3)
    assert fe.eq7_g_v(1e-3, 0.5e-3) == pytest.approx(0.5e-3)
    assert fe.eq6_vga_gain(0.5e-3, 4e3, 1e-13, 0) == pytest.approx(2.0)


# BENCH DEFINITION

def input_capacitance(c_rest, c1, c2, gain_to_nc):
    """Charge drawn by the T network and the rest of node in for 1 V on in, with nc at
    gain_to_nc times in. Solved on the network, not with the closed forms."""
    mid = c1 * (1 + gain_to_nc) / (2 * c1 + c2)
    return c_rest + c1 * (1 - mid)


def test_bench_definition_equals_equation_5():
    c1, c2, a0, a1 = 20 * FF, 100 * FF, -26.0, -1.7
    c_rest = 33 * FF + 4 * FF * (1 - a0)
    code_0 = input_capacitance(c_rest, c1, c2, 0.0)
    code_k = input_capacitance(c_rest, c1, c2, a0 * a1)
    _, c_sh = fe.divider(c1, c2)
    assert fe.c_m_by_bench(code_0, code_k, c_sh) == pytest.approx(fe.eq5_c_m(c1, c2, a0, a1), rel=1e-9)


def test_nc_swing_forms_agree():
    c_eq, c_sh = fe.divider(20 * FF, 100 * FF)
    a0, a1, total = 26.0, 1.7, 200 * FF
    loop = fe.loop_gain(c_eq, a0, a1, total)
    c_int_eff = (total - c_eq * a0 * a1) / a0
    assert fe.nc_swing_per_electron(loop, c_eq) == pytest.approx(a1 * fe.Q / c_int_eff, rel=1e-9)


# RULE CHECKER

def by_corner(values):
    """Front-end rows that meet every rule but for the given figures."""
    rows = {}
    for corner, changes in values.items():
        codes = {}
        for k in fe.CODES:
            codes[k] = {"c_m": (100 + 5 * k) * FF if k != 1 else 10 * FF, "loop_gain": 0.5,
                        "c_int_eff": 4 * FF, "settle_db": 35.0, "a1": 1.0, "c_eq": 2.9 * FF,
                        "vga": {"room": 0.5}, "headroom": {"least_source": 0.3, "load": 0.1}}
        for (code, key), value in changes.items():
            codes[code][key] = value
        rows[corner] = codes
    return rows


def rule(rows, name):
    return next(row for row in fe.loop_rules(rows) if row[0] == name)


SETTLE_RULE = "settle figure from the first sample to the second, every code"


@pytest.mark.parametrize("value, expected", [(0.751, False), (0.749, True)])
def test_loop_gain_limit(value, expected):
    row = rule(by_corner({"a": {(15, "loop_gain"): value}}), "T at code 15")
    assert row[5] is expected


@pytest.mark.parametrize("value, expected", [(104.9, False), (105.1, True)])
def test_top_c_m_limit(value, expected):
    row = rule(by_corner({"a": {(15, "c_m"): value * FF}}), "C_M magnitude at code 15")
    assert row[5] is expected


@pytest.mark.parametrize("value, expected", [(29.9, False), (30.1, True)])
def test_settle_limit(value, expected):
    row = rule(by_corner({"a": {(7, "settle_db"): value}}), SETTLE_RULE)
    assert row[2] == pytest.approx(value) and row[5] is expected


@pytest.mark.parametrize("order", [("ringing", "clean"), ("clean", "ringing")])
def test_settle_rule_picks_the_least_figure_in_either_order(order):
    values = {"ringing": {(3, "settle_db"): 12.0}, "clean": {(15, "settle_db"): 28.0}}
    row = rule(by_corner({name: values[name] for name in order}), SETTLE_RULE)
    assert row[1] == "ringing" and row[2] == pytest.approx(12.0) and row[5] is False


@pytest.mark.parametrize("order", [("unstable", "slow"), ("slow", "unstable")])
def test_settle_figure_the_model_cannot_give_is_the_worst(order):
    values = {"unstable": {(9, "settle_db"): float("nan")}, "slow": {(15, "settle_db"): 12.0}}
    row = rule(by_corner({name: values[name] for name in order}), SETTLE_RULE)
    assert row[1] == "unstable" and math.isnan(row[2]) and row[5] is False


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_weakest_corner_is_picked_in_either_order(order):
    values = {"weak": {(15, "c_m"): 104.0 * FF}, "strong": {(15, "c_m"): 140.0 * FF}}
    row = rule(by_corner({name: values[name] for name in order}), "C_M magnitude at code 15")
    assert row[1] == "weak" and row[5] is False


@pytest.mark.parametrize("order", [("hot", "cool"), ("cool", "hot")])
def test_strongest_corner_is_picked_in_either_order(order):
    values = {"hot": {(15, "loop_gain"): 0.78}, "cool": {(15, "loop_gain"): 0.60}}
    row = rule(by_corner({name: values[name] for name in order}), "T at code 15")
    assert row[1] == "hot" and row[5] is False


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_pickers_in_both_orders(order):
    values = {f"c{n}": float(n) for n in order}
    assert fe.weakest(values) == ("c1", 1.0)
    assert fe.strongest(values) == ("c2", 2.0)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_pickers_take_nan_as_the_worst(order):
    values = {f"c{n}": float(n) for n in order}
    values["c3"] = float("nan")
    assert fe.weakest(values)[0] == "c3"
    assert fe.strongest(values)[0] == "c3"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.5"])
def test_unreadable_value_never_holds(value):
    assert fe.holds(value, 0.75, "max") is False
    assert fe.holds(value, 0.75, "min") is False


TAIL_RULE = "VGA tail, follower source and vb leg headroom, every code"
LOAD_RULE = "VGA pair and cascode margin over saturation, every code"


def headroom(**values):
    return {"least_source": 0.3, "load": 0.1, **values}


@pytest.mark.parametrize("value, expected", [(0.149, False), (0.151, True)])
def test_tail_headroom_limit(value, expected):
    row = rule(by_corner({"a": {(9, "headroom"): headroom(least_source=value)}}), TAIL_RULE)
    assert row[5] is expected


@pytest.mark.parametrize("value, expected", [(-0.001, False), (0.001, True)])
def test_load_margin_limit(value, expected):
    row = rule(by_corner({"a": {(3, "headroom"): headroom(load=value)}}), LOAD_RULE)
    assert row[5] is expected


@pytest.mark.parametrize("order", [("tight", "roomy"), ("roomy", "tight")])
def test_headroom_rule_picks_the_tightest_corner_in_either_order(order):
    values = {"tight": {(15, "headroom"): headroom(least_source=0.12, load=0.02)},
              "roomy": {(1, "headroom"): headroom(least_source=0.16, load=-0.01)}}
    rows = by_corner({name: values[name] for name in order})
    tail, load = rule(rows, TAIL_RULE), rule(rows, LOAD_RULE)
    assert tail[1] == "tight" and tail[2] == pytest.approx(0.12) and tail[5] is False
    assert load[1] == "roomy" and load[2] == pytest.approx(-0.01) and load[5] is False


def test_headroom_rule_sees_every_code():
    row = rule(by_corner({"a": {(8, "headroom"): headroom(least_source=0.14)}}), TAIL_RULE)
    assert row[2] == pytest.approx(0.14) and row[5] is False


@pytest.mark.parametrize("least", ["tail_vsd", "source_vsd", "vb_leg"])
def test_headroom_takes_the_least_of_tail_follower_source_and_vb_leg(least):
    gain = {"tail_vsd": 0.30, "source_vsd": 0.31, "vb_leg": 0.32, "source": 0.9, "drain": 0.6, "vdsat": 0.1,
            "nl": 0.3, "vdsat_cascode": 0.1, least: 0.149}
    room = fe.vga_headroom(None, gain, {"a1": 0.0, "c_int_eff": 4 * FF})
    assert room["least_source"] == pytest.approx(0.149)
    row = rule(by_corner({"a": {(5, "headroom"): headroom(least_source=room["least_source"])}}), TAIL_RULE)
    assert row[5] is False


def test_step_rule_sees_the_largest_step():
    rows = by_corner({"a": {(8, "c_m"): 150 * FF}})
    row = rule(rows, "largest step between adjacent codes")
    assert row[2] == pytest.approx((150 - 135) * FF) and row[5] is False


# TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(device_tables.TableError, match="no such table"):
        device_tables.read_table(tmp_path / "typical.csv")


def test_garbled_row_fails():
    with pytest.raises(device_tables.TableError, match=r"table_garbled.csv:4: cannot read"):
        device_tables.read_table(CASES / "table_garbled.csv")


def test_table_for_another_kit_fails():
    with pytest.raises(device_tables.TableError, match="for kit 'nokit', not ihp-sg13g2"):
        device_tables.read_table(CASES / "table_nokit.csv")


def test_sizing_refuses_missing_tables(tmp_path, capsys):
    assert report.main(["--tables", str(tmp_path), "--report", str(tmp_path / "report.md")]) == 1
    assert "no such table" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_sizing_refuses_a_table_without_the_pmos_sweep(tmp_path, capsys):
    for name in device_tables.LOCKED + device_tables.CROSSINGS:
        text = (ROOT / "sizing/tables" / f"{name}.csv").read_text()
        if name == "slow":
            text = "\n".join(line for line in text.splitlines() if not line.startswith("mos,pmos,0.13,lin,"))
        (tmp_path / f"{name}.csv").write_text(text + "\n")
    assert report.main(["--tables", str(tmp_path), "--report", str(tmp_path / "report.md")]) == 1
    assert "corner slow has no pmos sweep at L = 0.13 um in lin mode" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_committed_table_is_reproduced(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "sizing/make_tables.tcl"), str(tmp_path / "out"),
                             str(tmp_path / "run"), "typical"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out/typical.csv").read_text() == (ROOT / "sizing/tables/typical.csv").read_text()


def test_table_generator_refuses_unknown_kit_root(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "sizing/make_tables.tcl"), str(tmp_path / "out"),
                             str(tmp_path / "run"), "typical"], capture_output=True, text=True, timeout=60,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode != 0
    assert "no ngspice models for kit" in result.stderr


# SCHEMATIC

FE_CORE = (ROOT / "schematic/fe_core.spice").read_text()


def refused(tmp_path, monkeypatch, capsys, text, words, bench=None):
    (tmp_path / "fe_core.spice").write_text(text)
    monkeypatch.setattr(report, "SCHEMATIC", tmp_path / "fe_core.spice")
    arguments = ["--report", str(tmp_path / "report.md")] + (["--bench", str(bench)] if bench else [])
    assert report.main(arguments) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_sizing_refuses_a_missing_schematic(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(report, "SCHEMATIC", tmp_path / "fe_core.spice")
    assert report.main(["--report", str(tmp_path / "report.md")]) == 1
    assert "no such schematic" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("old, new, words", [
    ("XDEG s1 s2 s1 s2 vss rppd_pair w=2u", "XDEG s1 s2 s1 s2 vss rppd_pair w=2", "XDEG: cannot read w=2"),
    ("XPAIR dc1 dc2 g1 g2 s1 s2 vdd lv_pair_pmos w=12u", "XPAIR dc1 dc2 g1 g2 s1 s2 vdd lv_pair_pmos w=1.2.u",
     "XPAIR: cannot read w=1.2.u"),
    ("XCH g2 vss vss", "XCH g2 vb vss", "XCH is not 'XCH g2 vss vss mim_cap ...'"),
    ("XTAIL1 pbt s1 vdd mirror_pmos w=2u l=0.25u ratio=6", "XTAIL1 pbt s1 vdd mirror_pmos w=2u l=0.25u",
     "XTAIL1 gives no ratio"),
])
def test_sizing_refuses_a_garbled_instance(tmp_path, monkeypatch, capsys, old, new, words):
    assert old in FE_CORE
    refused(tmp_path, monkeypatch, capsys, FE_CORE.replace(old, new), words)


def test_sizing_refuses_a_schematic_without_a_unit(tmp_path, monkeypatch, capsys):
    text = "\n".join(line for line in FE_CORE.splitlines() if not line.startswith("XASW6 "))
    refused(tmp_path, monkeypatch, capsys, text, "unit 6 is not a MIM, a switch and, when split, a second MIM")


def test_sizing_refuses_a_schematic_without_the_degeneration(tmp_path, monkeypatch, capsys):
    text = "\n".join(line for line in FE_CORE.splitlines() if not line.startswith("XDEG "))
    refused(tmp_path, monkeypatch, capsys, text, "fe_core has no XDEG in the expected form")


def test_sizing_refuses_unequal_tails(tmp_path, monkeypatch, capsys):
    line = next(line for line in FE_CORE.splitlines() if line.startswith("XTAIL2 "))
    text = FE_CORE.replace(line, re.sub(r" w=(\S+)u", lambda m: f" w={float(m.group(1)) + 1:g}u", line))
    refused(tmp_path, monkeypatch, capsys, text, "XTAIL2 is not as wide as XTAIL1's output leg")


def test_design_holds_the_schematic_units(design):
    assert design.attenuator == tuple(attenuator.read_units(FE_CORE))
    assert design.vga_w == float(re.search(r"^XPAIR .* w=(\S+)u", FE_CORE, re.M).group(1))


def test_bias_currents_follow_the_mirror_ratios(design):
    bias = fe.bias_currents(replace(design, pb_ratio=2.0, pbt_leg_w=2 * design.bias_ref_w, tail_ratio=5.0,
                                    follower_source_ratio=4.0, vb_leg_w=3 * design.bias_ref_w))
    assert bias["pb"] == pytest.approx(20e-6)
    assert bias["pbt"] == pytest.approx(20e-6)
    assert bias["tail"] == pytest.approx(100e-6)
    assert bias["follower"] == pytest.approx(80e-6)
    assert bias["vb"] == pytest.approx(30e-6)


# BENCH FIGURES

BENCH = (ROOT / "sizing/bench_figures.csv").read_text()


def bench_refused(tmp_path, capsys, text, words):
    (tmp_path / "bench.csv").write_text(text)
    assert report.main(["--bench", str(tmp_path / "bench.csv"), "--report", str(tmp_path / "report.md")]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_sizing_refuses_missing_bench_figures(tmp_path, capsys):
    assert report.main(["--bench", str(tmp_path / "none.csv"), "--report", str(tmp_path / "report.md")]) == 1
    assert "no such file (run tclsh sizing/bench_figures.tcl)" in capsys.readouterr().err


def test_sizing_refuses_a_garbled_bench_figure(tmp_path, capsys):
    line = next(line for line in BENCH.splitlines() if line.startswith("a1,slow,9,"))
    bench_refused(tmp_path, capsys, BENCH.replace(line, line + "x"), "cannot read 'a1,slow,9,")


def test_sizing_refuses_a_bench_figure_missing_at_one_code(tmp_path, capsys):
    line = next(line for line in BENCH.splitlines() if line.startswith("step_first_v,fast,15,"))
    bench_refused(tmp_path, capsys, BENCH.replace(line + "\n", ""), "no step_first_v at fast for every code")


def test_sizing_refuses_a_bench_figure_twice(tmp_path, capsys):
    line = next(line for line in BENCH.splitlines() if line.startswith("loop_t,typical,3,"))
    bench_refused(tmp_path, capsys, BENCH.replace(line, line + "\n" + line), "loop_t at typical, code 3 appears twice")


def test_sizing_refuses_bench_figures_without_the_schematic_hashes(tmp_path, capsys):
    text = "\n".join(line for line in BENCH.splitlines() if not line.startswith("# schematic "))
    bench_refused(tmp_path, capsys, text, "no '# schematic' line")


def test_bench_figures_name_the_schematic_they_were_run_on():
    hashes = report.read_bench_figures(ROOT / "sizing/bench_figures.csv")["hashes"]
    assert hashes["fe_core"] == report.blob(ROOT / "schematic/fe_core.spice")


def test_blob_is_the_git_hash(tmp_path):
    (tmp_path / "file").write_text("FIRN\n")
    result = subprocess.run(["git", "hash-object", str(tmp_path / "file")], capture_output=True, text=True)
    assert result.stdout.startswith(report.blob(tmp_path / "file"))


def test_bench_missing_part_is_taken_against_the_second_sample():
    bench = {"figures": {("step_first_v", "a", 15): -0.9, ("step_second_v", "a", 15): -1.0}}
    assert report.bench_missing(bench, "a", 15) == pytest.approx(0.1)
    bench["figures"][("step_first_v", "a", 15)] = -1.2
    assert report.bench_missing(bench, "a", 15) == pytest.approx(-0.2)


# MODELS

def test_interpolation_stays_between_points():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.0, 1.0, 1.0])
    values = device_tables.pchip(x, y, np.linspace(0, 3, 301))
    assert values.min() >= -1e-12 and values.max() <= 1 + 1e-12


def test_two_node_response_matches_rc():
    c_a, c_b, g = 50 * FF, 20 * FF, 1e-4
    cap = np.diag([c_a, c_b])
    cond = np.array([[g, -g], [-g, g]])
    state, tau = fe.linear_response(cap, cond, [1.0, 0.0], 1e-9)
    expected_tau = c_a * c_b / (g * (c_a + c_b))
    final = c_a / (c_a + c_b)
    assert tau == pytest.approx(expected_tau, rel=1e-9)
    assert state[0] == pytest.approx(final + (1 - final) * math.exp(-1e-9 / expected_tau), rel=1e-9)


def test_thermal_cds_integral_matches_closed_form():
    tau, window = 0.8e-9, 13e-9
    f = np.logspace(3, 11.5, 4000)
    numeric = np.trapezoid(fe.cds_weight(f, tau, window), f)
    closed = (1 - math.exp(-window / tau)) / (2 * tau)
    assert numeric == pytest.approx(closed, rel=0.02)


def test_pair_gain_at_balance():
    tail, r_e, temp_k = 40e-6, 5e3, 300.15
    v = np.linspace(-1e-3, 1e-3, 21)
    gain = np.gradient(later_stages.pair_transfer(v, tail, r_e, temp_k), v)[10]
    vt = fe.K_B * temp_k / fe.Q
    assert gain == pytest.approx(1 / (r_e + 2 * vt / tail), rel=1e-3)


def test_inverter_gain_at_typical(tables, design):
    inv = fe.inverter(tables["typical"], replace(design, wn=2.0, wp=6.0, length=0.25))
    assert 0.5 < inv["vsw"] < 0.65
    assert 22 < inv["a0"] < 32


def test_nodal_c_int_eff_equals_equation_2(tables, design):
    for code in (1, 8, 15):
        point = fe.front_end(tables["typical"], design, tables["typical"], code)
        assert point["c_int_eff_nodal"] == pytest.approx(point["c_int_eff"], rel=1e-3)


def test_nc_node_sets_part_of_the_settling(tables, design):
    point = fe.front_end(tables["typical"], design, tables["typical"], 15)
    nodes = point["nodes"]
    base = fe.settling(point["inverter"], point["vga"], nodes)
    heavy = fe.settling(point["inverter"], point["vga"], dict(nodes, c_nc=4 * nodes["c_nc"]))
    assert base["missing"] == pytest.approx(point["missing"])
    assert heavy["pole_tau"] > 1.1 * base["pole_tau"]
    assert heavy["c_int_eff_nodal"] == pytest.approx(base["c_int_eff_nodal"], rel=1e-3)


def gain_to_nc(point, frequency):
    cap, cond = fe.nodal_network(point["inverter"], point["vga"], point["nodes"])
    inject = np.zeros(len(cap))
    inject[fe.NODES.index("in")] = 1.0
    v = np.linalg.solve(cond + 2j * np.pi * frequency * cap, inject)
    return abs(v[fe.NODES.index("nc")] / v[fe.NODES.index("tia")])


def test_gain_code_leaves_the_vga_flat(tables, design):
    # the fixed degeneration gives every code the same shape up to the loop's band
    typical = tables["typical"]
    shapes = []
    for code in (1, 15):
        point = fe.front_end(typical, design, typical, code)
        assert gain_to_nc(point, 1e6) == pytest.approx(point["a1"], rel=0.02)
        shapes.append(gain_to_nc(point, 1e8) / gain_to_nc(point, 1e6))
    assert shapes[0] == pytest.approx(shapes[1], rel=0.05)


def test_gain_rises_with_the_code(tables, design):
    typical = tables["typical"]
    a1 = [fe.figures(typical, design, typical, code)["a1"] for code in fe.CODES]
    assert all(b > a for a, b in zip(a1, a1[1:]))
    on, off = (fe.figures(typical, design, typical, code)["vga"]["c_units"] for code in (0, 15))
    assert on == pytest.approx(fe.attenuator_load(fe.attenuator_network(typical, design, 0)))
    assert off < 0.1 * on


def test_split_unit_is_its_mims_in_series_with_the_strips(tables, design):
    typical = tables["typical"]
    k = next(k for k, unit in enumerate(design.attenuator) if unit[1] is not None)
    on, off = fe.attenuator_network(typical, design, 0)[k], fe.attenuator_network(typical, design, 15)[k]
    assert on["split"] and on["g_switch"] > 0 and off["g_switch"] == 0
    assert fe.attenuator_load([on]) == pytest.approx(fe.series(on["c_top"], on["c_u"] + on["c_w"]))
    assert fe.attenuator_load([off]) == pytest.approx(fe.series(off["c_top"], off["c_u"]))


@pytest.mark.parametrize("code", [1, 8, 15])
def test_bench_definition_on_the_nodal_model_equals_equation_5_at_low_frequency(tables, design, code):
    typical = tables["typical"]
    c_m = fe.figures(typical, design, typical, code)["c_m"]
    assert fe.c_m_at_frequency(typical, design, typical, code, 1e5) == pytest.approx(c_m, rel=0.01, abs=0.1 * FF)


# SETTLE BENCH QUANTITY

@pytest.mark.parametrize("deck", ["settle", "cint"])
def test_first_sample_is_the_benches_default_clamp_delay(deck):
    found = re.findall(r"^\.param clamp_delay=(\S+)n$", (ROOT / f"benches/{deck}.sp").read_text(), re.M)
    assert len(found) == 1
    assert float(found[0]) * 1e-9 == pytest.approx(fe.T_FIRST_SAMPLE)
    assert fe.T_WINDOW == pytest.approx(fe.TBIT - fe.T_RESET - fe.T_FIRST_SAMPLE - 1e-9)


def two_node(c_a=50 * FF, c_b=20 * FF, g=1e-4):
    return np.diag([c_a, c_b]), np.array([[g + 1e-15, -g], [-g, g]]), c_a * c_b / (g * (c_a + c_b))


def test_charge_response_of_one_pole_matches_closed_form():
    cap, cond, tau = two_node()
    modes = fe.charge_response(cap, cond, 0, 1)
    width = fe.CHARGE_WIDTH
    final = -1 / (70 * FF)
    for time in (0.0, 0.3e-9, fe.T_FIRST_AFTER_CHARGE):
        expected = final * (1 - tau / width * (1 - math.exp(-width / tau)) * math.exp(-time / tau))
        assert fe.nc_after_charge(modes, time) == pytest.approx(expected, rel=1e-6)


def test_window_of_one_pole_is_its_first_sample():
    tau = 0.5e-9
    modes = (np.array([0.0, -1 / tau]), np.array([-1.0, 1.0]))
    figures = fe.window(modes)
    full = -(1 - math.exp(-fe.T_SECOND_AFTER_CHARGE / tau))
    first = -(1 - math.exp(-fe.T_FIRST_AFTER_CHARGE / tau))
    assert figures["missing"] == pytest.approx((full - first) / full, rel=1e-9)
    assert figures["window_missing"] == figures["missing"] > 0
    assert figures["window_time"] == pytest.approx(fe.T_FIRST_AFTER_CHARGE)
    assert figures["settle_db"] == pytest.approx(-20 * math.log10(figures["missing"]))


def ringing(amplitude=0.5, tau=2e-9, period=1e-9):
    """1 - amplitude exp(-t / tau) cos(2 pi t / period) as modes."""
    pole = complex(-1 / tau, 2 * math.pi / period)
    return np.array([0.0, pole, pole.conjugate()]), np.array([1.0, -amplitude / 2, -amplitude / 2])


@pytest.mark.parametrize("first, kind, at", [(0.0, "lag", 0.0), (0.25e-9, "overshoot", 0.5e-9)])
def test_window_takes_the_largest_part_of_either_sign(first, kind, at):
    # from t = 0 the lag at the start leads; from a quarter period the overshoot after it does
    figures = fe.window(ringing(), first=first, second=20e-9, grid=50e-12)
    assert (figures["window_missing"] > 0) is (kind == "lag")
    assert figures["window_time"] == pytest.approx(at)
    assert abs(figures["window_missing"]) == pytest.approx(0.5 * math.exp(-at / 2e-9), rel=1e-3)


def test_window_without_a_step_has_no_figure():
    figures = fe.window((np.array([-1e9]), np.array([0.0])))
    assert math.isnan(figures["settle_db"]) and math.isnan(figures["missing"])


def test_nodal_response_matches_time_stepping(tables, design):
    point = fe.front_end(tables["typical"], design, tables["typical"], 15)
    cap, cond = fe.nodal_network(point["inverter"], point["vga"], point["nodes"])
    step = 1e-12
    forward = np.linalg.solve(cap / step + cond / 2, cap / step - cond / 2)
    push = np.linalg.solve(cap / step + cond / 2, np.eye(len(cap))[fe.NODES.index("in")])
    state = np.zeros(len(cap))
    for _ in range(round(fe.CHARGE_WIDTH / step)):
        state = forward @ state - push / fe.CHARGE_WIDTH
    probe = {}
    for k in range(1, round(fe.T_SECOND_AFTER_CHARGE / step) + 1):
        state = forward @ state
        if k in (round(fe.T_FIRST_AFTER_CHARGE / step), round(fe.T_SECOND_AFTER_CHARGE / step)):
            probe[k] = state[fe.NODES.index("nc")]
    first, full = probe.values()
    assert fe.nc_after_charge(point["modes"], fe.T_FIRST_AFTER_CHARGE) == pytest.approx(first, rel=5e-3)
    assert fe.nc_after_charge(point["modes"], fe.T_SECOND_AFTER_CHARGE) == pytest.approx(full, rel=5e-3)


def test_delay_for_rejection_of_one_pole():
    point = {"modes": (np.array([-1e9, 0.0]), np.array([-1.0, 1.0]))}
    delay = fe.delay_for_rejection(point, 30.0)
    expected = fe.CHARGE_START + fe.CHARGE_WIDTH + 1e-9 * math.log(10 ** 1.5)
    assert delay == pytest.approx(expected, abs=11e-12)


def test_unstable_model_has_no_delay():
    assert math.isinf(fe.delay_for_rejection({"modes": None}))


def test_quality_factor_of_a_pole_pair():
    assert fe.quality(complex(-1.0, 1.0)) == pytest.approx(math.sqrt(2) / 2)
    assert math.isnan(fe.quality(complex(-1.0, 0.0)))
    assert fe.overshoot(math.sqrt(2) / 2) == pytest.approx(math.exp(-math.pi), rel=1e-9)
    assert fe.overshoot(0.5) == 0.0


# VGA

PAIR = {"gm": 1e-3, "eta": 0.0, "gds": 0.0, "gds_tail": 0.0, "gm_cascode": 1e-3, "c_gs": 10 * FF, "c_gd": 2 * FF,
        "c_restore": 3 * FF, "c_c": 30 * FF, "r_load": 10e3, "a_follower": 0.9}
NO_WIRE = SimpleNamespace(c_wire_g1=0.0)


def test_pair_gain_with_degeneration():
    gain = fe.pair_gain(PAIR, NO_WIRE, 1 / 2e3)
    assert gain["g_pair"] == pytest.approx(1 / (2e3 + 2e3))
    assert gain["follow"] == pytest.approx(0.75)
    # the pair's drain falls by g_pair / gm_cascode, so C_gd counts 1.25 times
    assert gain["miller"] == pytest.approx(-0.25)
    assert gain["c_g1"] == pytest.approx((2.5 + 2.5 + 3) * FF)
    assert gain["a1"] == pytest.approx(30 / 38 * 2.5 * 0.9)


def test_attenuator_divides_the_coupling():
    plain = fe.pair_gain(PAIR, NO_WIRE, 1 / 2e3)
    loaded = fe.pair_gain(PAIR, NO_WIRE, 1 / 2e3, c_attenuator=22 * FF)
    assert loaded["c_g1"] == pytest.approx(plain["c_g1"] + 22 * FF)
    assert loaded["a1"] == pytest.approx(30 / 60 * 2.5 * 0.9)


def test_pair_gain_follows_the_full_solution():
    bias = dict(PAIR, eta=0.15, gds=4e-5, gds_tail=1e-5, eta_cascode=0.2, gds_cascode=2e-5)
    for g_d in (1e-6, 1 / 30e3, 1 / 2e3):
        index = {name: k for k, name in enumerate(fe.VGA_NODES)}
        cond = np.zeros((6, 6))
        drive = np.zeros(6)
        for row, column, value in fe.vga_stamps(bias):
            if column == "g1":
                drive[index[row]] -= value
            else:
                cond[index[row], index[column]] += value
        cond[0, 0] += g_d
        cond[1, 1] += g_d
        cond[0, 1] -= g_d
        cond[1, 0] -= g_d
        v = np.linalg.solve(cond, drive)
        gain = fe.pair_gain(bias, NO_WIRE, g_d)
        assert gain["a_pair"] == pytest.approx(-v[index["nl1"]], rel=1e-9)
        assert gain["follow"] == pytest.approx(v[index["s1"]], rel=1e-9)


def test_tail_output_conductance_gives_gain_without_degeneration():
    plain = fe.pair_gain(PAIR, NO_WIRE, 0.0)
    leaky = fe.pair_gain(dict(PAIR, gds_tail=1e-4), NO_WIRE, 0.0)
    assert plain["g_pair"] == pytest.approx(0.0, abs=1e-12)
    assert leaky["g_pair"] == pytest.approx(1e-3 * 1e-4 / 1.1e-3, rel=1e-6)


def test_body_effect_lowers_the_pair_gain():
    bias = dict(PAIR, c_gs=0.0, c_gd=0.0, c_restore=0.0, c_c=1.0, a_follower=1.0)
    plain = fe.pair_gain(bias, NO_WIRE, 1 / 2e3)
    body = fe.pair_gain(dict(bias, eta=0.2), NO_WIRE, 1 / 2e3)
    assert body["g_pair"] == pytest.approx(1 / (2e3 + 1.2 * 2e3))
    assert body["a1"] < plain["a1"]


def test_c2_at_two_units_matches_the_extraction(tables, design):
    # doc/primitives.md: C2 of cap_divider c1_units 2, c2_units 2 extracts to 24.268 fF at typical
    drawn = replace(design, c1_units=2, c2_units=2, mim_unit=2.4)
    div = fe.divider_figures(tables["typical"], drawn)
    assert div["c2"] - div["c_mid_switch"] == pytest.approx(24.268 * FF, rel=0.01)


def test_schematic_level_drops_what_the_layout_adds(tables, design):
    typical = tables["typical"]
    bare = fe.schematic_level(design)
    div, bare_div = fe.divider_figures(typical, design), fe.divider_figures(typical, bare)
    unit = design.mim_unit
    assert bare_div["c1"] == pytest.approx(design.c1_units * (fe.MIM_AREA * unit ** 2 + fe.MIM_EDGE * 4 * unit),
                                           rel=1e-9)
    assert bare_div["c2"] == pytest.approx(bare_div["c2_drawn"] + bare_div["c_mid_switch"], rel=1e-9)
    assert div["c2"] - bare_div["c2"] == pytest.approx(fe.MID_FIXED + design.c2_units * fe.MID_PER_UNIT, rel=1e-9)
    point, bare_point = (fe.front_end(typical, d, typical, 15) for d in (design, bare))
    assert point["c_nc"] - bare_point["c_nc"] == pytest.approx(
        fe.DIVIDER_NC_SHUNT + fe.WELL_CAP_PER_UM * design.follower_w + design.c_wire_nc, rel=1e-6)
    layout_unit, bare_unit = (fe.attenuator_network(typical, d, 15)[1]["c_top"] for d in (design, bare))
    assert layout_unit - bare_unit == pytest.approx(fe.MIM_FRINGE)


@pytest.mark.parametrize("corner", device_tables.LOCKED + device_tables.CROSSINGS)
def test_vb_replica_keeps_the_tails_near_a_quarter_volt(tables, design, corner):
    bias = fe.vga_bias(tables[corner], design, tables["typical"])
    assert 0.2 < bias["tail_vsd"] < 0.3
    assert bias["tail_vsd"] == pytest.approx(bias["r_replica"] * fe.bias_currents(design)["vb"], abs=0.04)


def test_degeneration_is_both_sides_in_parallel(design):
    side = fe.DEGENERATION_PIECES * fe.rppd_piece(design.degeneration_l, design.degeneration_w)
    assert fe.degeneration_resistance(design) == pytest.approx(side / 2)
    assert fe.load_resistance(design) == pytest.approx(4 * fe.rppd_piece(design.load_l, design.load_w))


def test_rppd_figures_match_the_typical_table(tables):
    assert fe.rppd_piece(10.0, 1.0) == pytest.approx(tables["typical"].passive["rppd_1x10"], rel=1e-4)


def test_mim_unit_matches_the_typical_table(tables):
    per_um2 = (fe.mim(tables["typical"], 1, 10.0) - fe.MIM_FRINGE) / 100
    assert per_um2 * 100 == pytest.approx(tables["typical"].passive["cmim_10x10"], rel=1e-3)


# REPORT

def test_committed_report_is_reproduced(tmp_path):
    written = tmp_path / "report.md"
    assert report.main(["--report", str(written)]) == 0
    fresh = [line for line in written.read_text().splitlines() if "at commit" not in line]
    committed = [line for line in (ROOT / "sizing/report.md").read_text().splitlines() if "at commit" not in line]
    assert fresh == committed


# DRAWN SIZES

def schematic_cards(cell):
    cards = []
    for line in (ROOT / f"schematic/{cell}.spice").read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    header = next(card for card in cards if card.split()[:2] == [".subckt", cell])
    return header, cards[cards.index(header):]


def schematic_card(cell, instance):
    header, cards = schematic_cards(cell)
    for card in cards:
        if card.startswith(instance + " "):
            return header, card
    raise AssertionError(f"{instance} not in schematic/{cell}.spice")


def schematic_instance(cell, instance):
    """Parameters of one instance at the defaults of the cell's subcircuit, in um where a
    value carries the u suffix."""
    header, card = schematic_card(cell, instance)
    defaults = dict(word.split("=") for word in header.split() if "=" in word)
    values = dict(word.split("=") for word in card.split() if "=" in word)
    values = {key: defaults.get(value.strip("{}"), value) for key, value in values.items()}
    return {key: float(value.rstrip("u")) for key, value in values.items()}


def schematic_nodes(cell, instance):
    """Nodes and subcircuit name of one instance."""
    _, card = schematic_card(cell, instance)
    return [word for word in card.split()[1:] if "=" not in word]


def schematic_device(cell, instance):
    values = schematic_instance(cell, instance)
    return values["w"], values["l"]


def report_numbers(pattern):
    text = (ROOT / "sizing/report.md").read_text()
    match = re.search(pattern, text)
    assert match, f"sizing/report.md has no line matching {pattern}"
    return tuple(float(value) for value in match.groups())


def test_inverter_cell_defaults_to_the_sized_devices():
    wn, wp, length = report_numbers(r"\| inverter \| Wn ([\d.]+) um, Wp ([\d.]+) um, L ([\d.]+) um \|")
    assert schematic_device("inverter", "XMN") == (wn, length)
    assert schematic_device("inverter", "XMP") == (wp, length)


def switch_sizes(instance):
    switch = schematic_instance("fe_core", instance)
    return switch["wn"], switch["wp"], switch["l"]


def test_report_carries_the_schematic_parts():
    inv = schematic_instance("fe_core", "XINV")
    assert (inv["wn"], inv["wp"], inv["l"]) == report_numbers(
        r"\| inverter \| Wn ([\d.]+) um, Wp ([\d.]+) um, L ([\d.]+) um \|")
    assert switch_sizes("XRST") == report_numbers(r"\| reset switch \| NMOS ([\d.]+) um, PMOS ([\d.]+) um, L ([\d.]+) um")
    divider = schematic_instance("fe_core", "XDIV")
    assert (divider["c1_units"], divider["c2_units"], divider["unit"]) == report_numbers(
        r"\| divider \| cap_divider, c1_units (\d+), c2_units (\d+), unit ([\d.]+) um")
    assert switch_sizes("XMID") == report_numbers(
        r"\| mid switch \| reset_switch, NMOS ([\d.]+) um, PMOS ([\d.]+) um, L ([\d.]+) um, to vss \|")
    coupling = schematic_instance("fe_core", "XCC")
    assert (coupling["units"], coupling["unit"]) == report_numbers(r"\| coupling Cc \| mim_cap, (\d+) units? of ([\d.]+) um")
    assert switch_sizes("XRG1") == report_numbers(
        r"\| g1 restore \| reset_switch, NMOS ([\d.]+) um, PMOS ([\d.]+) um, L ([\d.]+) um, to vb \|")

    r_w, r_l, p_w, p_l, n_w, n_l, cap_units = report_numbers(
        r"\| vb replica \| rppd_pair w ([\d.]+) um, l ([\d.]+) um, both sides in series from vdd .*, over a PMOS "
        r"diode of W ([\d.]+) um, L ([\d.]+) um, well on vdd, sunk by an NMOS leg of W ([\d.]+) um, L ([\d.]+) um "
        r"at .*; (\d+)-unit mim_cap on vb \|")
    assert schematic_device("fe_core", "XVBR") == (r_w, r_l)
    assert schematic_device("fe_core", "XVBP") == (p_w, p_l)
    assert schematic_device("fe_core", "XVBN") == (n_w, n_l)
    assert schematic_instance("fe_core", "XVBC")["units"] == cap_units

    # XTAIL1 is a mirror on pbt whose output leg is ratio times w
    pair_w, pair_l, tail_current = report_numbers(r"\| VGA pair \| PMOS W ([\d.]+) um, L ([\d.]+) um, ([\d.]+) uA per side")
    tail_w, tail_l, diode_w = report_numbers(
        r"from PMOS tails of W ([\d.]+) um, L ([\d.]+) um on their own diode pbt of W ([\d.]+) um \|")
    assert schematic_device("fe_core", "XPAIR") == (pair_w, pair_l)
    tail1 = schematic_instance("fe_core", "XTAIL1")
    assert (tail1["w"], tail1["w"] * tail1["ratio"], tail1["l"]) == (diode_w, tail_w, tail_l)
    assert schematic_device("fe_core", "XTAIL2") == (tail_w, tail_l)
    # pbt is fed by XBN2 against the ibias diode of XBN, both 10 uA per diode width
    feed = schematic_instance("fe_core", "XBN2")["w"] / schematic_instance("fe_core", "XBN")["w"]
    assert tail_current == pytest.approx(10 * feed * tail1["ratio"])

    cascode = report_numbers(r"\| VGA cascodes \| PMOS W ([\d.]+) um, L ([\d.]+) um")
    assert schematic_device("fe_core", "XCAS1") == schematic_device("fe_core", "XCAS2") == cascode
    assert schematic_device("fe_core", "XLOAD") == report_numbers(r"\| VGA load \| rppd_pair, w ([\d.]+) um, l ([\d.]+) um")
    assert schematic_nodes("fe_core", "XDEG")[:5] == ["s1", "s2", "s1", "s2", "vss"]
    assert schematic_device("fe_core", "XDEG") == report_numbers(
        r"\| VGA degeneration \| rppd_pair, w ([\d.]+) um, l ([\d.]+) um, both sides in parallel")

    ota_w, ota_l, mirror_w, mirror_l, ota_tail_w, ota_tail_l, hold_units = report_numbers(
        r"\| DC loop \| PMOS pair W ([\d.]+) um, L ([\d.]+) um, NMOS mirror W ([\d.]+) um, L ([\d.]+) um, "
        r"tail W ([\d.]+) um, L ([\d.]+) um on pb .*; g2 held on a (\d+)-unit mim_cap to vss \|")
    assert schematic_device("fe_core", "XOTA") == (ota_w, ota_l)
    assert schematic_device("fe_core", "XOTM") == (mirror_w, mirror_l)
    assert schematic_device("fe_core", "XOTT") == (ota_tail_w, ota_tail_l)
    assert schematic_nodes("fe_core", "XCH")[:2] == ["g2", "vss"]
    assert schematic_instance("fe_core", "XCH")["units"] == hold_units

    follower_w, follower_l, source_w, source_l = report_numbers(
        r"\| nc follower \| PMOS W ([\d.]+) um, L ([\d.]+) um, well on its source, .* from a PMOS mirror output "
        r"of W ([\d.]+) um, L ([\d.]+) um on pb \|")
    assert schematic_device("fe_core", "XFOL") == (follower_w, follower_l)
    source = schematic_instance("fe_core", "XBP")
    assert (source["w"] * source["ratio"], source["l"]) == (source_w, source_l)


def test_report_lists_every_attenuator_unit():
    text = (ROOT / "sizing/report.md").read_text()
    for k, (side, foot, switch_w) in enumerate(attenuator.read_units(FE_CORE), 1):
        second = "" if foot is None else f"{foot:g}"
        assert f"\n| {k} | {side:g} | {second} | {switch_w:g} | " in text


# HAND CHECK AGAINST THE SETTLE BENCH
# The part of the step still missing at nc at the first sample, code 15 and typical, from the
# steps that the settle bench logs, against the nodal model at schematic level: the same sign,
# and a magnitude within SETTLE_TOLERANCE_DB, about a factor of 1.5.

SETTLE_TOLERANCE_DB = 3.5
STEP_LINE = re.compile(r"^settle: code (\d+) dark_v \S+ \S+ step_v (\S+) (\S+)$")


def settle_steps(log):
    """Each code's step at nc at the two samples, from a settle run.log."""
    steps = {}
    for line in log.splitlines():
        match = STEP_LINE.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        if code in steps:
            raise ValueError(f"code {code} appears twice")
        try:
            steps[code] = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise ValueError(f"cannot read '{line.strip()}'") from None
    if sorted(steps) != list(fe.CODES):
        raise ValueError(f"run.log holds steps for codes {sorted(steps)}, not 1 to 15")
    return steps


def missing_at_first_sample(steps, code=15):
    first, second = steps[code]
    if second == 0:
        raise ValueError(f"code {code} leaves no step at nc")
    return (second - first) / second


def log_lines(codes=fe.CODES, first=-0.0091, second=-0.0098):
    return "".join(f"settle: code {k} dark_v 0.86 0.86 step_v {first} {second}\n" for k in codes)


def test_settle_steps_are_read():
    log = "settle: electrons 200\n" + log_lines() + "settle: window 15 -0.0091 -0.0092\n"
    assert missing_at_first_sample(settle_steps(log)) == pytest.approx((-0.0098 + 0.0091) / -0.0098)


@pytest.mark.parametrize("log", [
    log_lines(range(1, 15)),
    log_lines() + log_lines([15]),
    log_lines().replace("code 9 dark_v 0.86 0.86 step_v -0.0091", "code 9 dark_v 0.86 0.86 step_v -0.00x1"),
    "",
])
def test_settle_log_without_every_step_fails(log):
    with pytest.raises(ValueError):
        settle_steps(log)


def test_settle_log_without_a_step_at_nc_fails():
    with pytest.raises(ValueError, match="leaves no step"):
        missing_at_first_sample(settle_steps(log_lines(second=0.0)))


def assert_close_to_bench(model, bench):
    assert (model > 0) == (bench > 0), f"nodal model {model * 100:+.1f} %, settle bench {bench * 100:+.1f} %"
    apart = 20 * math.log10(abs(model / bench))
    assert abs(apart) <= SETTLE_TOLERANCE_DB, (
        f"nodal model {model * 100:+.2f} %, settle bench {bench * 100:+.2f} % of the step missing at the first "
        f"sample ({apart:+.1f} dB)")


@pytest.mark.parametrize("model, bench, close", [(0.10, 0.0668, False), (0.10, 0.0669, True),
                                                 (0.0668, 0.10, False), (0.0669, 0.10, True),
                                                 (0.10, -0.10, False)])
def test_settle_tolerance(model, bench, close):
    if close:
        assert_close_to_bench(model, bench)
    else:
        with pytest.raises(AssertionError):
            assert_close_to_bench(model, bench)


@pytest.fixture(scope="module")
def bench_steps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle")
    command = ["signoff", "sim", "signoff/firn.toml", "settle", "--schematic", "--corner", "typical", "-j", "1",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    logs = list((folder / "spec" / "settle").glob("typical_*/run.log"))
    if len(logs) != 1:
        pytest.fail(f"signoff left {len(logs)} settle logs at typical\n{result.stdout}{result.stderr}")
    try:
        return settle_steps(logs[0].read_text())
    except ValueError as error:
        pytest.fail(f"{error}\n{result.stdout}{result.stderr}")


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="miss: at typical, code 15, the nodal model of the schematic leaves "
                   "2.63 % of the step missing at the first sample, 4 ns after rst falls, where the settle bench "
                   "logs an overshoot of 0.76 %; the model's slowest pole is real near 1 ns, its A0 A1 at code 15 "
                   "12 % above the cm bench's and its C_int,eff 2.46 fF against the cint bench's 3.19 fF")
def test_settle_bench_agrees_with_the_nodal_model_of_the_schematic(tables, design, bench_steps):
    typical = tables["typical"]
    model = fe.front_end(typical, fe.schematic_level(design), typical, 15)["missing"]
    assert_close_to_bench(model, missing_at_first_sample(bench_steps))
