import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, figures
from conftest import assert_refused as assert_bench_refused

sys.path.insert(0, str(ROOT / "sizing"))
import device_tables  # noqa: E402
import front_end as fe  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/firn.toml"
SHORT_RESET = 1e-9
MODEL_FACTOR = 2.0


def run_post(folder, environment=None):
    environment = environment if environment is not None else dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["tclsh", str(ROOT / "benches" / "recovery.tcl")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def post_on_case(case, tmp_path):
    shutil.copyfile(CASES / f"bench_recovery_{case}.log", tmp_path / "run.log")
    return run_post(tmp_path)


def assert_refused(result, words):
    assert_bench_refused(result, "recovery", words)


# KNOWN VALUES
# The case holds the samples of a run at the fast corner.

def test_known_values(tmp_path):
    result = figures(post_on_case("known", tmp_path))
    # code 1 ends 0.594939 V lit against 0.594567 V dark; code 15 is the only one below, by 0.062 mV
    assert result["recovery_mv"] == f"{(0.594939 - 0.594567) * 1e3:.6g}" == "0.372"
    assert result["recovery_code"] == "1"
    # the dark tia falls from 0.594938 V with reset closed to 0.593688 V at code 15
    assert result["pedestal_mv"] == f"{abs(0.593688 - 0.594938) * 1e3:.6g}" == "1.25"
    assert result["pedestal_code"] == "15"


def test_known_values_per_code(tmp_path):
    result = post_on_case("known", tmp_path)
    assert "recovery: code 15 overload 174.607 mV, after reset -0.062 mV, pedestal -1.25 mV" in result.stdout


# LARGEST IN BOTH ORDERS
# Every other code holds 0.3 mV after reset and a 0.4 mV pedestal.

@pytest.mark.parametrize("case, code", [("recovery_code5", "5"), ("recovery_code12", "12")])
def test_recovery_largest_in_both_orders(tmp_path, case, code):
    # codes 5 and 12 hold -1.2 and 1.1 mV, swapped between the two cases
    result = figures(post_on_case(case, tmp_path))
    assert result["recovery_code"] == code
    assert result["recovery_mv"] == "1.2"


@pytest.mark.parametrize("case, code", [("pedestal_code3", "3"), ("pedestal_code14", "14")])
def test_pedestal_largest_in_both_orders(tmp_path, case, code):
    # codes 3 and 14 step by 12 and 11 mV, swapped between the two cases
    result = figures(post_on_case(case, tmp_path))
    assert result["pedestal_code"] == code
    assert result["pedestal_mv"] == "12"


# JUST PAST THE LIMITS

def test_recovery_just_past_limit_is_printed_as_such(tmp_path):
    result = figures(post_on_case("recovery_past_limit", tmp_path))
    assert result["recovery_mv"] == "2.01"
    assert result["recovery_code"] == "8"
    assert float(result["recovery_mv"]) > 2


def test_pedestal_just_past_limit_is_printed_as_such(tmp_path):
    result = figures(post_on_case("pedestal_past_limit", tmp_path))
    assert result["pedestal_mv"] == "30.1"
    assert result["pedestal_code"] == "2"
    assert float(result["pedestal_mv"]) > 30


# LOGS THAT CANNOT BE USED

def test_missing_run_log_fails(tmp_path):
    assert_refused(run_post(tmp_path), "cannot read simulation log")


def test_unset_signoff_dir_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert_refused(run_post(None, environment), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("case, words", [
    ("missing_code", "run.log has no samples for code 9"),
    ("duplicate_code", "code 7 appears twice"),
    ("garbled", "'0.59418S' is not a number"),
    ("unreadable", "cannot read 'recovery: code 4 pedestal_v"),
    ("no_recovery_time", "run.log has no 'recovery: recovery_ns' line"),
    ("times_out_of_order", "the samples at 3.9, 6, 20, 5 ns are not in order"),
    ("no_light", "code 6: the lit tia ends the first bit 0 mV from the dark one, not above it"),
])
def test_broken_log_fails(tmp_path, case, words):
    assert_refused(post_on_case(case, tmp_path), words)


# HAND CHECK AGAINST THE RESET MODEL
# reset_residual takes the reset time from the module's T_RESET and has no parameter for it,
# so the test sets T_RESET for the call.

def model_recovery(monkeypatch, corner_name, reset_time):
    """The sizing model's residual on in after the reset time, times the inverter's gain to tia,
    largest over the codes, on the schematic's sizes. Returns mV, code, residual (V) and gain."""
    tables = device_tables.read_tables(ROOT / "sizing" / "tables", names=("typical", corner_name))
    typical, corner = tables["typical"], tables[corner_name]
    design = fe.schematic_level(fe.read_design())
    monkeypatch.setattr(fe, "T_RESET", reset_time)
    largest = None
    for code in fe.CODES:
        residual = fe.reset_residual(corner, design, typical, code)["residual"]
        gain = fe.front_end(corner, design, typical, code)["inverter"]["a0"]
        at_tia = residual * gain * 1e3
        if largest is None or at_tia > largest[0]:
            largest = (at_tia, code, residual, gain)
    return largest


def simulated_recovery(folder, corner, reset):
    command = ["signoff", "sim", CONFIG, "recovery", "--schematic", "--corner", corner,
               "--at", f"t_reset={reset}", "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    found = [re.match(rf"^recovery {corner} .*\bt_reset={reset}\b.*?: (.*)$", line)
             for line in result.stdout.splitlines()]
    found = [match for match in found if match]
    assert len(found) == 1, result.stdout + result.stderr
    runs = list((folder / "spec" / "recovery").glob(f"{corner}_*"))
    assert len(runs) == 1, runs
    return dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?:,|$)", found[0].group(1))), runs[0]


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="miss: at slow with a 1 ns reset the bench reads 45.8 mV at code 7 against "
                   "the model's 111 mV at code 15 (4.48 mV left on in times the inverter's gain of 24.8), a ratio of "
                   "0.41 against the factor of 2 asked")
def test_short_reset_agrees_with_reset_model(tmp_path, monkeypatch):
    figures_slow, run = simulated_recovery(tmp_path, "slow", "1n")
    # the shortened reset must reach the deck, not only the command line
    assert "recovery: times_ns 0.9 3\n" in (run / "run.log").read_text()
    simulated = float(figures_slow["recovery_mv"])

    model, code, residual, gain = model_recovery(monkeypatch, "slow", SHORT_RESET)
    ratio = simulated / model
    assert 1 / MODEL_FACTOR <= ratio <= MODEL_FACTOR, (
        f"bench {simulated} mV at code {figures_slow['recovery_code']}, model {model:.3g} mV at code {code} "
        f"({residual * 1e3:.3g} mV on in times {gain:.3g})")
