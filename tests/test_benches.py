import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, assert_refused, figures

CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/firn.toml"
CHARGE = 200 * 1.602176634e-19  # the cases' 200 electrons
HALVED_MOVE_MAX = 0.02
HAND_TOLERANCE = 0.20

# LISTED MISSES

def run_post(bench, folder):
    return subprocess.run(["tclsh", str(ROOT / "benches" / f"{bench}.tcl")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=60)


def post_on_case(bench, case, tmp_path):
    shutil.copyfile(CASES / f"bench_{case}.log", tmp_path / "run.log")
    return run_post(bench, tmp_path)


# CINT POST

def test_cint_known_values(tmp_path):
    # the rise grows with the code; code 15 goes from 2 uV to 8.202 mV
    expected = CHARGE / (8.202e-3 - 2e-6) * 1e15
    result = figures(post_on_case("cint", "cint_known", tmp_path))
    assert result["c_int_eff_ff"] == f"{expected:.6g}" == "3.90775"
    assert result["c_int_eff_code"] == "15"
    # half of the two cores' shared supply
    assert result["supply_ua"] == "238"


@pytest.mark.parametrize("case, words", [
    ("cint_no_supply", "run.log has no 'cint: supply_a' line"),
    ("cint_negative_supply", "the core draws -0.000238 A from vdd"),
])
def test_cint_without_a_supply_current_fails(tmp_path, case, words):
    assert_refused(post_on_case("cint", case, tmp_path), "cint", words)


@pytest.mark.parametrize("case, code", [("cint_least_code4", "4"), ("cint_least_code11", "11")])
def test_cint_least_in_both_orders(tmp_path, case, code):
    # codes 4 and 11 hold 3.1 and 3.3 fF, swapped between the two cases; every other code 6.4 fF
    result = figures(post_on_case("cint", case, tmp_path))
    assert result["c_int_eff_code"] == code
    assert float(result["c_int_eff_ff"]) == pytest.approx(3.1, rel=1e-4)


def test_cint_just_past_limit_is_printed_as_such(tmp_path):
    result = figures(post_on_case("cint", "cint_past_limit", tmp_path))
    assert result["c_int_eff_ff"] == "5.01"
    assert float(result["c_int_eff_ff"]) > 5


def test_cint_falling_tia_fails(tmp_path):
    assert_refused(post_on_case("cint", "cint_falling", tmp_path), "cint", "code 6: tia moves by -0.0001 V")


# SETTLE POST
# The settle logs are written by tests/cases/settle_logs.tcl. Their full steps are -0.625 mV times
# the code, and every code not named misses 1 % of its step at the first sample (40 dB).

def settle_line(result, code):
    match = re.search(rf"^settle: code {code} full (\S+) V, worst missing (\S+) V \((\w+)\) at (\S+) ns, (\S+) dB$",
                      result.stdout, re.MULTILINE)
    assert match, result.stdout
    full, worst, kind, time_ns, settle_db = match.groups()
    return float(full), float(worst), kind, float(time_ns), float(settle_db)


def test_settle_ringing_reads_its_worst_later_error(tmp_path):
    # Code 1 rings at 500 MHz, 0.3 e^(-t / 1.2 ns) sin(2 pi t / 2 ns) of its step, from a zero
    # crossing at the first sample. A one-sample figure would find nothing missing there.
    result = post_on_case("settle", "settle_ringing", tmp_path)
    tau, omega = 1.2, 2 * math.pi / 2.0
    peak_ns = math.atan(omega * tau) / omega
    peak = 0.3 * math.exp(-peak_ns / tau) * math.sin(omega * peak_ns)
    full, worst, kind, time_ns, settle_db = settle_line(result, 1)
    assert kind == "overshoot"
    assert worst / full < 0
    assert time_ns == pytest.approx(6 + peak_ns, abs=0.05)
    assert settle_db == pytest.approx(-20 * math.log10(peak), abs=0.05)
    assert figures(result) == {"settle_db": f"{settle_db:.6g}", "settle_code": "1"}


def test_settle_lag_and_overshoot_give_the_same_figure(tmp_path):
    # 24 dB at code 15, 1 ns after the first sample, once each way
    (tmp_path / "lag").mkdir()
    (tmp_path / "overshoot").mkdir()
    lag = post_on_case("settle", "settle_lag", tmp_path / "lag")
    overshoot = post_on_case("settle", "settle_overshoot", tmp_path / "overshoot")
    assert figures(lag) == figures(overshoot)
    assert figures(lag)["settle_code"] == "15"
    assert float(figures(lag)["settle_db"]) == pytest.approx(24, abs=1e-3)

    full, worst, kind, time_ns, _ = settle_line(lag, 15)
    assert (kind, time_ns) == ("lag", 7)
    assert worst / full > 0
    full, opposite, kind, time_ns, _ = settle_line(overshoot, 15)
    assert (kind, time_ns) == ("overshoot", 7)
    assert opposite == -worst


@pytest.mark.parametrize("case, code", [("settle_least_code3", "3"), ("settle_least_code12", "12")])
def test_settle_least_in_both_orders(tmp_path, case, code):
    # codes 3 and 12 hold 24 and 26 dB, swapped between the two cases
    result = figures(post_on_case("settle", case, tmp_path))
    assert result["settle_code"] == code
    assert float(result["settle_db"]) == pytest.approx(24, abs=1e-3)


def test_settle_window_within_a_grid_step_of_the_samples_is_read(tmp_path):
    # the same log as the failing settle_window_late, with the grid 40 ps late instead of 50 ps
    result = post_on_case("settle", "settle_window_inside", tmp_path)
    assert float(figures(result)["settle_db"]) == pytest.approx(40, abs=1e-3)
    assert settle_line(result, 1)[3] == pytest.approx(6.04)


def test_settle_just_under_limit_is_printed_as_such(tmp_path):
    # 29.99 dB at code 15, 0.5 ns after the first sample, printed from six-digit samples
    result = figures(post_on_case("settle", "settle_past_limit", tmp_path))
    assert result["settle_code"] == "15"
    assert 29.985 < float(result["settle_db"]) < 30
    assert result["settle_db"] != "30"


# LOGS THAT CANNOT BE USED

@pytest.mark.parametrize("bench", ["cint", "settle"])
def test_missing_run_log_fails(tmp_path, bench):
    assert_refused(run_post(bench, tmp_path), bench, "cannot read simulation log")


@pytest.mark.parametrize("bench", ["cint", "settle"])
def test_unset_signoff_dir_fails(bench):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(["tclsh", str(ROOT / "benches" / f"{bench}.tcl")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_refused(result, bench, "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("bench, case, words", [
    ("cint", "cint_missing_code", "run.log has no samples for code 9"),
    ("settle", "settle_missing_code", "run.log has no samples for code 2"),
    ("cint", "cint_garbled", "'0.58x5' is not a number"),
    ("settle", "settle_garbled", "'-0.O0619345' is not a number"),
    ("cint", "cint_duplicate_code", "code 7 appears twice"),
    ("settle", "settle_duplicate_code", "the window of code 12 appears twice"),
    ("settle", "settle_no_window", "run.log has no window line for code 9"),
    ("settle", "settle_short_window", "code 5: the window holds 260 points where 261 are expected"),
    ("settle", "settle_no_window_grid", "run.log has no 'settle: window_ns' line"),
    ("settle", "settle_no_step", "code 15: the charge leaves no step at nc by the second sample"),
    ("settle", "settle_window_late", "the window from 6.05 to 19.05 ns does not span the samples at 6 and 19 ns"),
    ("settle", "settle_window_fraction", "the window of 260.5 points 0.05 ns apart is not a grid"),
])
def test_broken_log_fails(tmp_path, bench, case, words):
    assert_refused(post_on_case(bench, case, tmp_path), bench, words)


# HAND CHECK SUBSTITUTION

def run_hand(rundir, schematic=None):
    command = ["tclsh", str(ROOT / "benches" / "cint_hand.tcl"), str(rundir)]
    if schematic is not None:
        command.append(str(schematic))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def edited_schematic(tmp_path, name, edit):
    """A copy of the fe_core schematic, beside copies of the primitives, with the line of one instance edited."""
    folder = tmp_path / "schematic"
    shutil.copytree(ROOT / "schematic", folder)
    lines = (folder / "fe_core.spice").read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(found) == 1
    lines[found[0]] = edit(lines[found[0]])
    (folder / "fe_core.spice").write_text("\n".join(lines) + "\n")
    return folder / "fe_core.spice"


def test_hand_check_refuses_missing_switch(tmp_path):
    schematic = edited_schematic(tmp_path, "XMID", lambda line: "* XMID dropped")
    result = run_hand(tmp_path / "run", schematic)
    assert result.returncode != 0
    assert "has no XMID" in result.stderr
    assert not (tmp_path / "run").exists()


def test_hand_check_refuses_mid_switch_twice(tmp_path):
    schematic = edited_schematic(tmp_path, "XMID", lambda line: f"{line}\n{line}")
    result = run_hand(tmp_path / "run", schematic)
    assert result.returncode != 0
    assert "XMID appears twice in" in result.stderr
    assert not (tmp_path / "run").exists()


def test_hand_check_refuses_an_operating_point_that_gmin_stepping_did_not_find(tmp_path):
    # the figures are those of a good run; the warning alone must stop the check
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stand_in = bin_dir / "ngspice"
    stand_in.write_text("#!/bin/sh\n"
                        "echo 'Warning: Dynamic gmin stepping failed'\n"
                        "echo 'hand: code 0 c_in_ff 213.768 a0 24.969 172.776 a1 2.88687E-05 -82.798'\n"
                        "echo 'hand: code 15 c_in_ff 79.4731 a0 25.101 175.809 a1 0.980464 178.915'\n"
                        "echo 'hand: divider c1_ff 18.048 c_mid_ff 58.843'\n")
    stand_in.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run(["tclsh", str(ROOT / "benches" / "cint_hand.tcl"), str(tmp_path / "run")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "gmin stepping failed" in result.stderr
    assert "c_int_eff_hand_ff" not in result.stdout


def test_hand_check_refuses_mid_switch_off_the_divider_nets(tmp_path):
    schematic = edited_schematic(tmp_path, "XMID", lambda line: line.replace(" rst ", " pb ", 1))
    result = run_hand(tmp_path / "run", schematic)
    assert result.returncode != 0
    assert "XMID reaches net pb, which the divider copy does not have" in result.stderr


def test_hand_check_refuses_switch_of_unknown_kind(tmp_path):
    schematic = edited_schematic(tmp_path, "XSG2", lambda line: line.replace("reset_switch", "hv_switch"))
    result = run_hand(tmp_path / "run", schematic)
    assert result.returncode != 0
    assert "XSG2 is a 'hv_switch', whose channel terminals are not known" in result.stderr


def test_hand_check_refuses_other_instance_on_rst(tmp_path):
    schematic = edited_schematic(tmp_path, "XEN2", lambda line: line.replace(" nc_en ", " rst ", 1))
    result = run_hand(tmp_path / "run", schematic)
    assert result.returncode != 0
    assert "XEN2 is on rst or rst_b but is not one of the switches" in result.stderr


def test_hand_check_refuses_used_run_folder(tmp_path):
    (tmp_path / "notes.txt").write_text("kept\n")
    result = run_hand(tmp_path)
    assert result.returncode != 0
    assert "is not empty" in result.stderr
    assert (tmp_path / "notes.txt").read_text() == "kept\n"


# PROBE CHARGE AND HAND CHECK AT TYPICAL

def sim_with_halved_charge(bench, folder):
    """Runs BENCH at typical with 200 and 100 electrons; returns each run's figures or signoff's words."""
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "typical",
               "--at", "electrons=200,100", "-j", "2", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    runs = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"^{bench} typical .*\belectrons=(\d+)(\.0)? .*?: (.*)$", line)
        if match:
            found = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?:,|$)", match.group(3)))
            runs[int(match.group(1))] = found if found else match.group(3)
    assert set(runs) == {200, 100}, result.stdout + result.stderr
    return runs


def run_folder(folder, bench, electrons):
    found = list((folder / "spec" / bench).glob(f"typical_*electrons_{electrons}.0_*"))
    assert len(found) == 1, found
    return found[0]


@pytest.fixture(scope="module")
def cint_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cint_sim")
    return folder, sim_with_halved_charge("cint", folder)


@pytest.fixture(scope="module")
def settle_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle_sim")
    return folder, sim_with_halved_charge("settle", folder)


def assert_small_moves(bench, folder, runs, names):
    for electrons in (200, 100):
        assert isinstance(runs[electrons], dict), f"{electrons} electrons: {runs[electrons]}"
    # the halved charge must reach the deck, not only the command line
    assert f"{bench}: electrons 100\n" in (run_folder(folder, bench, 100) / "run.log").read_text()
    for name in names:
        full, half = float(runs[200][name]), float(runs[100][name])
        if name.endswith("_db"):
            # a dB figure moves as the amplitude ratio it stands for; near 0 dB its own
            # relative change says nothing
            full, half = 10 ** (full / 20), 10 ** (half / 20)
        assert abs(half / full - 1) < HALVED_MOVE_MAX, f"{name}: {full} with 200 electrons, {half} with 100"


@pytest.mark.slow
def test_cint_halved_charge_moves_figures_little(cint_runs):
    folder, runs = cint_runs
    assert_small_moves("cint", folder, runs, ["c_int_eff_ff", "c_int_eff_code"])


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="miss:settle_probe_charge: at typical settle_db reads 42.31 dB with 200 "
                   "electrons and 42.03 dB with 100, 3.3 % in amplitude against 2 %; the same with reltol 1e-4")
def test_settle_halved_charge_moves_figures_little(settle_runs):
    folder, runs = settle_runs
    assert_small_moves("settle", folder, runs, ["settle_db", "settle_code"])


@pytest.mark.slow
def test_hand_check_agrees_with_transient(cint_runs, tmp_path):
    folder, runs = cint_runs
    assert isinstance(runs[200], dict), f"200 electrons: {runs[200]}"
    transient = run_post("cint", run_folder(folder, "cint", 200))
    match = re.search(r"^cint: code 15 .* C_int,eff (\S+) fF$", transient.stdout, re.MULTILINE)
    assert match, transient.stdout + transient.stderr

    hand = run_hand(tmp_path / "hand")
    assert hand.returncode == 0, hand.stderr
    equation = float(figures(hand)["c_int_eff_hand_ff"])
    difference = equation / float(match.group(1)) - 1
    assert abs(difference) <= HAND_TOLERANCE, f"equation (2) {equation:.3f} fF, transient {match.group(1)} fF"
