import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, TYPICAL_HEADER, assert_refused, figures

sys.path.insert(0, str(ROOT / "sizing"))
import attenuator  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/firn.toml"
SENSITIVITY_MAX = 0.01
PEAKING_MAX_DB = 1.0
POLE_RATIO_MIN = 3.0
BIAS_TAU_MAX_NS = 0.434   # a kick below 10 % within 1 ns
REFERENCE_CHANGE_MAX_DB = 0.1
HAND_TOLERANCE = 0.10
HAND_FREQUENCY = 10e6
HAND_CODES = (1, 8, 15)


# BENCH WITHOUT SIGNOFF

def schematic_netlist(folder, edit=None):
    """Every schematic in one file, as signoff hands the benches the cells."""
    path = folder / "cells.spice"
    texts = []
    for schematic in sorted((ROOT / "schematic").glob("*.spice")):
        text = schematic.read_text()
        if edit and schematic.name == "fe_core.spice":
            text = edit(text)
        texts.append(text)
    path.write_text("\n".join(texts))
    return path


def run_bench(folder, script=None, netlist=None):
    run = folder / "run"
    run.mkdir()
    (folder / "header.spice").write_text(TYPICAL_HEADER)
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_CPD="33f",
                       SIGNOFF_NETLIST=str(netlist or schematic_netlist(folder)))
    if script is not None:
        bin_dir = folder / "bin"
        bin_dir.mkdir()
        (bin_dir / "ngspice").write_text("#!/bin/sh\n" + script)
        (bin_dir / "ngspice").chmod(0o755)
        environment["PATH"] = f"{bin_dir}{os.pathsep}{os.environ['PATH']}"
    return subprocess.run(["tclsh", str(ROOT / "benches" / "vga.tcl")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def vga_on_case(case, tmp_path, netlist=None):
    return run_bench(tmp_path, f"cp '{CASES / case}' vga.data\necho 'No. of Data Rows : 22'\n", netlist)


def code_table(tmp_path):
    table = np.loadtxt(tmp_path / "run" / "vga_codes.txt")
    names = ["code", "h_1mhz", "h_f3db_mhz", "peaking_db", "a1_1mhz", "a1_f3db_mhz", "tia_pole_mhz",
             "pole_ratio", "vb_tau_ns", "pb_tau_ns", "pbt_tau_ns"]
    return {int(row[0]): dict(zip(names, row)) for row in table}


# STAND-IN OUTPUTS
# tests/cases/vga_*.data are written by tests/cases/vga_data.tcl. Every response is a straight
# line in dB against log frequency between grid points, so the -3 dB frequencies are exact.

def test_vga_known_values(tmp_path):
    result = vga_on_case("vga_known.data", tmp_path)
    assert figures(result) == {
        "vga_peaking_db": "0.6", "vga_peaking_code": "15",
        "vga_f3db_mhz": "1910", "vga_f3db_code": "1",
        "vga_pole_ratio": "3.33333", "vga_pole_ratio_code": "15",
        "bias_tau_ns": "0.315",
        "bias_vb_tau_ns": "0.21", "bias_vb_code": "7",
        "bias_pb_tau_ns": "0.264", "bias_pb_code": "1",
        "bias_pbt_tau_ns": "0.315", "bias_pbt_code": "15"}
    assert "vga: the slowest bias node is pbt" in result.stdout
    assert "largest change of any response is 0.05 dB (A1 at code 9)" in result.stdout
    assert "time constant is at most 0.434 ns" in result.stdout
    table = code_table(tmp_path)
    for code in range(1, 16):
        row = table[code]
        assert row["h_1mhz"] == pytest.approx(1.8, rel=1e-5)
        assert row["h_f3db_mhz"] == pytest.approx(1900 + 10 * code, rel=1e-5)
        assert row["peaking_db"] == pytest.approx(0.3 + 0.02 * code, abs=1e-5)
        assert row["a1_1mhz"] == pytest.approx(0.06 * code, rel=1e-5)
        assert row["a1_f3db_mhz"] == pytest.approx(1500, rel=1e-5)
        assert row["tia_pole_mhz"] == pytest.approx(300 + 10 * code, rel=1e-5)
        assert row["pole_ratio"] == pytest.approx(1500 / (300 + 10 * code), rel=1e-5)
        assert row["vb_tau_ns"] == pytest.approx(0.21 if code == 7 else 0.2, rel=1e-5)
        assert row["pb_tau_ns"] == pytest.approx(0.25 + 0.001 * (15 - code), rel=1e-5)
        assert row["pbt_tau_ns"] == pytest.approx(0.3 + 0.001 * code, rel=1e-5)


@pytest.mark.parametrize("case, worst, second, slowest", [
    ("vga_worst_code4.data", "4", "11", "vb"), ("vga_worst_code11.data", "11", "4", "pbt")])
def test_vga_worst_in_both_orders(tmp_path, case, worst, second, slowest):
    # codes 4 and 11 hold the worst and second worst of each figure, swapped between the cases:
    # peaking 0.9 and 0.8 dB, H's -3 dB at 1500 and 1600 MHz, the TIA pole at 500 and 480 MHz
    # under A1's 1500 MHz; vb and pbt hold 0.41 and 0.405 ns, swapped with the codes
    result = vga_on_case(case, tmp_path)
    found = figures(result)
    assert found["vga_peaking_code"] == found["vga_f3db_code"] == found["vga_pole_ratio_code"] == worst
    assert float(found["vga_peaking_db"]) == pytest.approx(0.9, abs=1e-6)
    assert float(found["vga_f3db_mhz"]) == pytest.approx(1500, rel=1e-6)
    assert float(found["vga_pole_ratio"]) == pytest.approx(3.0, rel=1e-6)
    other = "pbt" if slowest == "vb" else "vb"
    assert found[f"bias_{slowest}_code"] == worst and found[f"bias_{other}_code"] == second
    assert float(found[f"bias_{slowest}_tau_ns"]) == pytest.approx(0.41, rel=1e-6)
    assert float(found[f"bias_{other}_tau_ns"]) == pytest.approx(0.405, rel=1e-6)
    assert float(found["bias_tau_ns"]) == pytest.approx(0.41, rel=1e-6)
    assert f"vga: the slowest bias node is {slowest}" in result.stdout


def test_vga_just_past_each_goal(tmp_path):
    found = figures(vga_on_case("vga_past_goals.data", tmp_path))
    assert found["vga_peaking_db"] == "1.01" and found["vga_peaking_code"] == "9"
    assert found["vga_pole_ratio"] == "2.99" and found["vga_pole_ratio_code"] == "6"
    assert found["bias_tau_ns"] == "0.435" and found["bias_pbt_code"] == "12"
    assert float(found["vga_peaking_db"]) > 1
    assert float(found["vga_pole_ratio"]) < 3
    assert float(found["bias_tau_ns"]) > 0.434


@pytest.mark.parametrize("case, words", [
    ("vga_never_falls.data", "code 6: |H| never falls 3 dB below its 1 MHz value up to 15848.9 MHz"),
    ("vga_never_falls_pb.data", "code 3: |Z(pb)| never falls 3 dB below its 1 MHz value up to 15848.9 MHz"),
    ("vga_missing_code.data", "vga.data has no run with a current into in for code 9"),
    ("vga_missing_pb.data", "vga.data has no run with a current into pb for code 15"),
    ("vga_missing_line.data", "code 5, current into in: 21 points where the first run has 22"),
    ("vga_garbled.data", "vga.data line 702: '1.5S3' is not a number"),
    ("vga_columns.data", "vga.data line 302: 9 columns where 10 are expected"),
    ("vga_first_sweep.data", "the sweep starts at 1.1e+06 Hz, not at 1 MHz"),
    ("vga_bad_code.data", "vga.data line 22: '16' is not a gain code from 1 to 15"),
])
def test_vga_broken_output_fails(tmp_path, case, words):
    assert_refused(vga_on_case(case, tmp_path), "vga", words)


def test_vga_without_data_fails(tmp_path):
    result = run_bench(tmp_path, "echo 'No. of Data Rows : 22'\n")
    assert_refused(result, "vga", "ngspice wrote no vga.data")


def test_vga_ngspice_that_fails_is_reported(tmp_path):
    assert_refused(run_bench(tmp_path, "exit 1\n"), "vga", "ngspice failed; see")


def test_vga_ngspice_error_is_reported(tmp_path):
    result = run_bench(tmp_path, "echo 'Error: no such vector xcore.pbt'\n")
    assert_refused(result, "vga", "ngspice reported 'Error: no such vector xcore.pbt'")


def test_vga_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run(["tclsh", str(ROOT / "benches" / "vga.tcl")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_refused(result, "vga", "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("net", ["pbt", "g1"])
def test_vga_core_without_a_probed_net_fails(tmp_path, net):
    netlist = schematic_netlist(tmp_path, lambda text: re.sub(rf"\b{net}\b", "renamed", text))
    assert_refused(vga_on_case("vga_known.data", tmp_path, netlist), "vga", f"fe_core has no net {net}")


def test_vga_deck_sweeps_and_probes(tmp_path):
    figures(vga_on_case("vga_known.data", tmp_path))
    deck = (tmp_path / "run" / "vga.sp").read_text()
    assert re.findall(r"^\s*ac .*$", deck, re.M) == ["    ac dec 50 1e6 20e9"]
    probes = ["Iin 0 in DC 0 AC {probe == 0}", "Ivb 0 xcore.vb DC 0 AC {probe == 1}",
              "Ipb 0 xcore.pb DC 0 AC {probe == 2}", "Ipbt 0 xcore.pbt DC 0 AC {probe == 3}"]
    assert re.findall(r"^I\w+ 0 .*$", deck, re.M) == probes
    assert "foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n" in deck
    assert "  foreach probe 0 1 2 3\n" in deck
    written = re.findall(r"^\s*wrdata vga\.data (.*)$", deck, re.M)
    assert written == ["mag(v(xcore.g1)) mag(v(xcore.nl1)) mag(v(tia)) mag(v(nc)) mag(v(xcore.vb)) "
                       "mag(v(xcore.pb)) mag(v(xcore.pbt)) code_mark probe_mark"]


def test_vga_garbled_netlist_fails(tmp_path):
    (tmp_path / "garbled.spice").write_text((CASES / "substitute_garbled.spice").read_text())
    assert_refused(run_bench(tmp_path, netlist=tmp_path / "garbled.spice"), "vga",
                   "subcircuit fe_core has no .ends")


# ON THE SCHEMATIC AT TYPICAL

def signoff_run(folder, *at):
    command = ["signoff", "sim", CONFIG, "vga", "--schematic", "--corner", "typical", "-j", "2",
               "--at", "cpd=33f", "--out", str(folder), *at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    found = list((folder / "spec" / "vga").glob("typical_*"))
    assert len(found) == 1, result.stdout + result.stderr
    log = (found[0] / "command.log").read_text()
    assert re.search(r"^vga_pole_ratio = ", log, re.M), result.stdout + log
    return log, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return signoff_run(tmp_path_factory.mktemp("vga"))


@pytest.fixture(scope="module")
def typical_ten_times(tmp_path_factory):
    return signoff_run(tmp_path_factory.mktemp("vga_10"), "--at", "inductance=1e10")


@pytest.mark.slow
def test_vga_reference_is_flat_to_10_mhz(typical):
    log, _ = typical
    match = re.search(r"^vga: from 1 MHz to 10 MHz the largest change of any response is (\S+) dB", log, re.M)
    assert match, log
    assert float(match.group(1)) < REFERENCE_CHANGE_MAX_DB, match.group(0)


@pytest.mark.slow
def test_vga_inductance_ten_times_moves_figures_little(typical, typical_ten_times):
    assert "vga: 1e+09 H across" in typical[0]
    assert "vga: 1e+10 H across" in typical_ten_times[0]
    for name in ("vga_peaking_db", "vga_f3db_mhz", "vga_pole_ratio", "bias_tau_ns",
                 "bias_vb_tau_ns", "bias_pb_tau_ns", "bias_pbt_tau_ns"):
        base, raised = typical[1][name], typical_ten_times[1][name]
        assert abs(raised / base - 1) < SENSITIVITY_MAX, f"{name}: {base} at 1 GH, {raised} at 10 GH"


# The plan's targets for the VGA and the bias nodes, held here at typical because signoff's goals
# see only the figures of spec rows.

@pytest.mark.slow
def test_vga_pair_does_not_peak(typical):
    assert typical[1]["vga_peaking_db"] <= PEAKING_MAX_DB


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="miss:vga_pole_ratio, A1's -3 dB frequency is 2.87 times the TIA's "
                                       "pole at code 1 at typical")
def test_vga_pole_three_times_the_tia_pole(typical):
    assert typical[1]["vga_pole_ratio"] >= POLE_RATIO_MIN


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="miss:bias_pbt_recovery, pbt's time constant is 0.633 ns at code 1 at "
                                       "typical")
def test_bias_nodes_recover_within_1_ns(typical):
    assert typical[1]["bias_tau_ns"] <= BIAS_TAU_MAX_NS


# ATTENUATOR HAND CHECK
# At 10 MHz, v(nl1)/v(tia) against Cc / (Cc + C_g1 + units on g1) times the pair's H from the
# same run. Cc and the units are the schematic's MIMs at typical (a split unit is its two MIMs in
# series). C_g1 comes from a copy of the core without Cc and the units, driven by a current into
# g1 alone. A unit whose switch is off counts as its MIM in series with the switch's drain
# capacitance, measured on a copy of the switch, and the on switch of a split unit adds its own
# capacitance to the lower MIM.

CC_LINE = re.compile(r"^XCC tia g1 vss mim_cap units=(\d+) unit=(\S+)u$", re.M)
DROPPED = re.compile(r"^X(CC|ATT\d+|ASW\d+|ATB\d+)\s", re.I)


def bare_core(switched):
    """The substituted fe_core without Cc and the attenuator, as subcircuit fe_core_bare."""
    lines = switched.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt fe_core "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    kept, dropped = [], 0
    for index in range(start, end + 1):
        line = lines[index]
        if DROPPED.match(line):
            assert not lines[index + 1].startswith("+"), line
            dropped += 1
            continue
        kept.append(line)
    kept[0] = re.sub(r"^\.subckt fe_core ", ".subckt fe_core_bare ", kept[0], flags=re.I)
    return "\n".join(kept) + "\n", dropped


def hand_deck(cells, units, code):
    models = attenuator.kit() / "models"
    ports = "in{0} tia{0} nc{0} rst rst_b " + " ".join(f"th{k}" for k in range(1, 16)) + " nc_en ibias{0} vdd 0"
    lines = [f"* attenuator hand check at code {code}",
             f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2"]
    lines += [f".include {ROOT / 'schematic' / cell}.spice" for cell in attenuator.CELLS]
    lines += [f".include {cells}", ".option rshunt=1e12",
              "Vdd vdd 0 {vdd}", "Vrst rst 0 0", "Vrst_b rst_b 0 {vdd}", "Ven nc_en 0 {vdd}"]
    lines += [f"Vth{k} th{k} 0 {0 if k <= code else '{vdd}'}" for k in range(1, 16)]
    for suffix, core in (("", "fe_core"), ("_bare", "fe_core_bare")):
        lines += [f"Ibias{suffix} vdd ibias{suffix} 10u", f"X{core} {ports.format(suffix)} {core}",
                  f"Cpd{suffix} in{suffix} 0 33f", f"Catt{suffix} nc{suffix} 0 10f"]
    lines += ["Iin 0 in DC 0 AC 1", "Ig1 0 xfe_core_bare.g1 DC 0 AC 1"]
    for k, (_, foot, width) in enumerate(units, 1):
        switch = f"lv_device w={width:g}u l=0.13u fingers=2"
        lines += [f"Voff{k} off{k} 0 DC 0 AC 1", f"Xoff{k} off{k} 0 0 0 {switch}"]
        if foot is not None:
            lines += [f"Von{k} on{k} 0 DC 0 AC 1", f"Xon{k} on{k} vdd on{k} 0 {switch}"]
    omega = 2 * math.pi * HAND_FREQUENCY
    lines += [".control", f"ac lin 1 {HAND_FREQUENCY:g} {HAND_FREQUENCY:g}",
              "let gain = mag(v(xfe_core.nl1) / v(tia))", "let pair = mag(v(xfe_core.nl1) / v(xfe_core.g1))",
              f"let c_g1 = imag(1 / v(xfe_core_bare.g1)) / {omega:.10g} * 1e15",
              'echo "hand: gain $&gain pair $&pair c_g1 $&c_g1"']
    for k, (_, foot, _) in enumerate(units, 1):
        lines += [f"let c_off = -imag(i(voff{k})) / {omega:.10g} * 1e15", f'echo "hand: off {k} $&c_off"']
        if foot is not None:
            lines += [f"let c_on = -imag(i(von{k})) / {omega:.10g} * 1e15", f'echo "hand: on {k} $&c_on"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_code(folder, cells, units, code):
    result = attenuator.ngspice(folder / f"code{code}", hand_deck(cells, units, code), timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"error|aborted|failed", result.stdout + result.stderr, re.I), result.stdout
    main = re.findall(r"^hand: gain (\S+) pair (\S+) c_g1 (\S+)$", result.stdout, re.M)
    assert len(main) == 1, result.stdout
    measured = dict(zip(("gain", "pair", "c_g1"), (float(word) for word in main[0])))
    measured["off"] = {int(k): float(value) for k, value in re.findall(r"^hand: off (\d+) (\S+)$", result.stdout, re.M)}
    measured["on"] = {int(k): float(value) for k, value in re.findall(r"^hand: on (\d+) (\S+)$", result.stdout, re.M)}
    assert sorted(measured["off"]) == list(range(1, 16)), result.stdout
    assert sorted(measured["on"]) == [k for k, unit in enumerate(units, 1) if unit[1] is not None], result.stdout
    return measured


@pytest.fixture(scope="module")
def hand_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vga_hand")
    text = (ROOT / "schematic" / "fe_core.spice").read_text()
    units = attenuator.read_units(text)
    found = CC_LINE.findall(text)
    assert len(found) == 1, "no XCC line in the expected form"
    c_c = int(found[0][0]) * attenuator.mim(float(found[0][1]))
    switched = attenuator.small_signal(text)
    bare, dropped = bare_core(switched)
    assert dropped == 1 + 15 + 15 + sum(foot is not None for _, foot, _ in units)
    cells = folder / "fe_core_switched.spice"
    cells.write_text(switched + "\n" + bare)
    return c_c, units, {code: measure_code(folder, cells, units, code) for code in HAND_CODES}


def series(first, second):
    return first * second / (first + second)


def hand_gain(c_c, units, measured, code, order="thermometer", scale=1.0):
    """Cc / (Cc + C_g1 + units) times H. Code k takes units 1 to k off g1; the wrong orders
    take units 16 - k to 15 off (numbered from the other end) or leave units 1 to k on
    (polarity inverted)."""
    if order == "thermometer":
        off = set(range(1, code + 1))
    elif order == "reversed":
        off = set(range(16 - code, 16))
    elif order == "inverted":
        off = set(range(code + 1, 16))
    else:
        raise ValueError(order)
    total = c_c + measured["c_g1"]
    for k, (side, foot, _) in enumerate(units, 1):
        top = attenuator.mim(side)
        if k in off:
            total += series(top, measured["off"][k])
        elif foot is None:
            total += top
        else:
            total += series(top, attenuator.mim(foot) + measured["on"][k])
    return scale * c_c / total * measured["pair"]


@pytest.mark.slow
@pytest.mark.parametrize("code", HAND_CODES)
def test_attenuator_against_hand_formula(hand_runs, code):
    c_c, units, runs = hand_runs
    measured = runs[code]
    hand = hand_gain(c_c, units, measured, code)
    error = measured["gain"] / hand - 1
    assert abs(error) <= HAND_TOLERANCE, (
        f"code {code}: |v(nl1)/v(tia)| {measured['gain']:.4g}, hand {hand:.4g} "
        f"(Cc {c_c:.2f} fF, C_g1 {measured['c_g1']:.2f} fF, H {measured['pair']:.4g})")


@pytest.mark.slow
@pytest.mark.parametrize("order, scale, failing", [
    ("thermometer", 2.0, HAND_CODES),
    ("thermometer", 0.5, HAND_CODES),
    ("reversed", 1.0, (8,)),
    ("inverted", 1.0, HAND_CODES),
])
def test_wrong_hand_formula_fails(hand_runs, order, scale, failing):
    # numbering from the other end changes nothing at code 15, where every unit is off, nor at
    # code 1, because units 1 and 15 are alike
    c_c, units, runs = hand_runs
    for code in HAND_CODES:
        error = runs[code]["gain"] / hand_gain(c_c, units, runs[code], code, order, scale) - 1
        assert (abs(error) > HAND_TOLERANCE) == (code in failing), f"code {code}: {error:+.3f}"
