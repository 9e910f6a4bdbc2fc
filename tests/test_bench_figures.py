import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import report  # noqa: E402

# STAND-IN FOR SIGNOFF SIM
# It writes each bench's files for one corner as signoff leaves them, with code k at corner
# number n holding k + n / 10 in every figure, and breaks them as BREAK says.
STAND_IN = r'''#!/usr/bin/env python3
import os, sys
from pathlib import Path

args = sys.argv[1:]
corner, out = args[args.index("--corner") + 1], Path(args[args.index("--out") + 1])
number = ("typical", "slow", "fast").index(corner)
fault = os.environ.get("BREAK", "")

def value(code):
    return f"{code + number / 10:g}"

def folder(bench, suffix):
    path = out / "spec" / bench / f"{corner}_{suffix}"
    path.mkdir(parents=True)
    return path

codes = range(1, 16)
cint = folder("cint", "cpd_33f_tbit_20n")
(cint / "post.log").write_text("".join(
    f"cint: code {k} tia rise 0.004 V, C_int,eff {value(k)} fF\n" for k in codes))
settle = folder("settle", "cpd_33f_tbit_20n")
(settle / "run.log").write_text("settle: electrons 200\n" + "".join(
    f"settle: code {k} dark_v 0.86 0.86 step_v -{value(k)}e-3 -{value(k + 1)}e-3\n" for k in codes))
(settle / "post.log").write_text("".join(
    f"settle: code {k} full -0.001 V, worst missing 1e-05 V (lag) at 6 ns, {value(k)} dB\n" for k in codes))
if fault == "two_settle_folders":
    folder("settle", "cpd_123f_tbit_20n")
cm = folder("cm", "cpd_33f")
lines = ["# code c_in_ff change_ff c_m_ff c_sh_ff a0_mag a0_deg a1_mag a1_deg", "0 214 0 0 12 25 172 0 -82"]
lines += [f"{k} 200 20 {value(k)} 12 25 172 {value(k)} 179" for k in codes if not (fault == "cm_code_9" and k == 9)]
if fault == "cm_garbled":
    lines[5] = lines[5].replace(f" {value(4)} 12", f" {value(4)}x 12")
(cm / "cm_codes.txt").write_text("\n".join(lines) + "\n")
loop = folder("loop", "cpd_33f")
(loop / "loop_codes.txt").write_text("# code t_max frequency_hz\n" + "".join(
    f"{k} {value(k)} 1.6e+08\n" for k in codes))

figures = {"cint": "c_int_eff_ff=3.19, c_int_eff_code=15, supply_ua=" + value(400),
           "settle": "settle_db=22.7, settle_code=15", "cm": "c_m_lowest_ff=10.5, c_m_highest_ff=121.6",
           "loop": "loop_gain_max=0.63, loop_gain_code=15, loop_gain_freq_mhz=166"}
if fault == "no_supply":
    figures["cint"] = "c_int_eff_ff=3.19, c_int_eff_code=15"
for bench, line in figures.items():
    print(f"{bench} {corner} cpd=33f: {line}")
print(f"row tia_settling, missed on the schematic: 22.7 dB (at least 30) at {corner}")
sys.exit(1)
'''


def run(project_copy, tmp_path, fault=""):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "signoff").write_text(STAND_IN)
    (bin_dir / "signoff").chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}", BREAK=fault)
    target = tmp_path / "figures.csv"
    result = subprocess.run(["tclsh", "sizing/bench_figures.tcl", str(target)], cwd=project_copy, env=environment,
                            capture_output=True, text=True, timeout=120)
    return result, target


def test_figures_of_every_bench_are_collected(project_copy, tmp_path):
    result, target = run(project_copy, tmp_path)
    assert result.returncode == 0, result.stderr
    bench = report.read_bench_figures(target)
    assert report.bench_value(bench, "supply_ua", "slow") == pytest.approx(400.1)
    assert report.bench_value(bench, "c_int_eff_ff", "fast", 7) == pytest.approx(7.2)
    assert report.bench_value(bench, "step_first_v", "typical", 3) == pytest.approx(-3e-3)
    assert report.bench_value(bench, "step_second_v", "typical", 3) == pytest.approx(-4e-3)
    assert report.bench_value(bench, "settle_db", "slow", 15) == pytest.approx(15.1)
    assert report.bench_value(bench, "settle_worst_ns", "slow", 15) == pytest.approx(6)
    assert report.bench_value(bench, "c_m_ff", "fast", 1) == pytest.approx(1.2)
    assert report.bench_value(bench, "a1", "typical", 12) == pytest.approx(12)
    assert report.bench_value(bench, "a0", "typical", 12) == pytest.approx(25)
    assert report.bench_value(bench, "loop_t", "slow", 2) == pytest.approx(2.1)
    assert bench["hashes"]["fe_core"] == report.blob(project_copy / "schematic/fe_core.spice")


@pytest.mark.parametrize("fault, words", [
    ("cm_code_9", "the runs at typical gave 74 code lines where 75 are expected"),
    ("cm_garbled", "c_m_ff at typical, code 4: '4x' is not a number"),
    ("no_supply", "signoff printed no supply_ua at typical"),
    ("two_settle_folders", "settle at typical left 2 run folders"),
])
def test_broken_runs_write_no_figures(project_copy, tmp_path, fault, words):
    result, target = run(project_copy, tmp_path, fault)
    assert result.returncode != 0
    assert words in result.stderr
    assert not target.exists()


def test_missing_signoff_fails(project_copy, tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    target = tmp_path / "figures.csv"
    result = subprocess.run(["/usr/bin/tclsh", "sizing/bench_figures.tcl", str(target)], cwd=project_copy,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "signoff is not on PATH" in result.stderr
    assert not target.exists()


def test_run_outside_the_project_fails(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "sizing/bench_figures.tcl")], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "run from the project's root" in result.stderr
