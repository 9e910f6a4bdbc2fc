import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import attenuator  # noqa: E402

SCRIPT = ROOT / "sizing" / "attempts.tcl"
SPEC = "build/signoff/firn.sim.cint_settle_cm_loop/spec"
SETTLE = [12.5, 8.1, 3.2, 15.0, 20.1, 22.4, 25.0, 27.3, 30.2, 31.0, 33.3, 35.8, 36.1, 38.0, 40.2]
C_M = [10.5, 18.4, 26.1, 34.0, 41.8, 49.6, 57.5, 65.3, 73.1, 81.0, 88.8, 96.6, 104.9, 113.2, 121.6]


# PATCHES

def patched(name, tmp_path):
    copy = tmp_path / name
    (copy / "schematic").mkdir(parents=True)
    (copy / "schematic" / "fe_core.spice").write_text((ROOT / "schematic" / "fe_core.spice").read_text())
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i",
                             str(ROOT / "sizing" / "attempts" / name)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (copy / "schematic" / "fe_core.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


@pytest.mark.parametrize("name", ["a5.patch", "a6.patch", "a8.patch"])
def test_patch_gives_units_that_attenuator_reads(name, tmp_path):
    assert len(attenuator.read_units(patched(name, tmp_path))) == 15


def test_attempt5_is_attempt3_with_the_gain_code_and_one_degeneration(tmp_path):
    attempt3 = subprocess.run(["git", "-C", str(ROOT), "show", "e50b2d0:schematic/fe_core.spice"],
                              capture_output=True, text=True)
    assert attempt3.returncode == 0, attempt3.stderr
    before = {name: line for name, line in devices(attempt3.stdout).items() if not re.match(r"XS(EG|W)\d", name)}
    after = devices(patched("a5.patch", tmp_path))
    units = {name: line for name, line in devices((ROOT / "schematic" / "fe_core.spice").read_text()).items()
             if re.match(r"XA(TT|SW|TB)\d", name) or name == "XDEG"}
    assert after == before | units


def test_attempt6_changes_only_bias_tails_and_loop(tmp_path):
    attempt5, attempt6 = devices(patched("a5.patch", tmp_path)), devices(patched("a6.patch", tmp_path / "6"))
    changed = {name for name in attempt5 if attempt5[name] != attempt6[name]}
    assert set(attempt5) == set(attempt6)
    assert changed == {"XCH", "XTAIL1", "XTAIL2", "XBN", "XBP", "XOTT", "XVBN", "XVBR", "XVBP", "XVBC"}


def test_attempt8_changes_only_the_tails_diode_feed(tmp_path):
    attempt7, attempt8 = devices((ROOT / "schematic" / "fe_core.spice").read_text()), devices(patched("a8.patch", tmp_path))
    changed = {name for name in attempt7 if attempt7[name] != attempt8[name]}
    assert set(attempt7) == set(attempt8)
    assert changed == {"XTAIL1", "XBN2", "XEN1"}


# FIGURES

def bench_lines(corner="typical", settle=None, loop=None):
    settle = settle or f"settle_db={min(SETTLE):.5g}, settle_code={SETTLE.index(min(SETTLE)) + 1}"
    loop = loop or "loop_gain_max=0.63575, loop_gain_code=15, loop_gain_freq_mhz=166.24"
    return [f"cint {corner} cpd=33f tbit=20n: c_int_eff_ff=3.3412, c_int_eff_code=15, supply_ua=237.6",
            f"settle {corner} cpd=33f tbit=20n: {settle}",
            f"loop {corner} cpd=33f: {loop}",
            f"cm {corner} cpd=33f: c_m_lowest_ff=10.5, c_m_highest_ff=121.6"]


def settle_log(values=SETTLE, order=None):
    lines = ["settle: electrons 200"]
    for code in order or range(1, 16):
        value = values[code - 1]
        lines.append(f"settle: code {code} full 0.0512 V, worst missing 0.001 V (lag) at 4.05 ns, {value} dB")
    return "\n".join(lines) + "\n"


def cm_table(c_m=C_M):
    lines = ["# code c_in_ff change_ff c_m_ff c_sh_ff a0_mag a0_deg a1_mag a1_deg", "# C1 18 fF at nc",
             "0 214.8 0 0 12.5 25.0 172.8 2.9e-05 -82.9"]
    for code, value in enumerate(c_m, 1):
        lines.append(f"{code} {214.8 - value - 12.5:.6g} {value + 12.5:.6g} {value:.6g} 12.5 25.0 173.0 0.2 179.0")
    return "\n".join(lines) + "\n"


def saved_run(folder, lines=None, settle=None, cm=None, corner="typical", spec=True):
    folder.mkdir(parents=True, exist_ok=True)
    lines = bench_lines(corner) if lines is None else lines
    if spec:
        lines = lines + [f"Not a sign-off. Schematic of fe_core; runs in {SPEC}"]
    (folder / "signoff.txt").write_text("\n".join(lines) + "\n")
    if settle is not None:
        path = folder / SPEC / "settle" / f"{corner}_cpd_33f_tbit_20n" / "post.log"
        path.parent.mkdir(parents=True)
        path.write_text(settle)
    if cm is not None:
        path = folder / SPEC / "cm" / f"{corner}_cpd_33f" / "cm_codes.txt"
        path.parent.mkdir(parents=True)
        path.write_text(cm)
    return folder


def read(folder, corner="typical"):
    result = subprocess.run(["tclsh", str(SCRIPT), "--read", "a9", corner, "signoff.txt"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    return dict(re.findall(rf"^attempt a9 {corner} ([^:]+): (.*)$", result.stdout, re.MULTILINE))


def test_known_run(tmp_path):
    record = read(saved_run(tmp_path, settle=settle_log(order=[15, *range(1, 15)]), cm=cm_table()))
    assert record["settle_db by code"] == " ".join(str(value) for value in SETTLE)
    assert record["settle_db least"] == "3.2 at code 3"
    assert record["c_int_eff_ff"] == "3.3412"
    assert record["supply_ua"] == "237.6"
    assert record["loop_gain_max"] == "0.63575"
    assert record["c_m_lowest_ff"] == "10.5"
    assert record["c_m_highest_ff"] == "121.6"
    assert record["|C_M| step"] == "least 7.7 fF (code 2 to 3), largest 8.4 fF (code 14 to 15)"


@pytest.mark.parametrize("c_m, expected", [
    ([10, 12, 20, 23, 30, 37, 44, 51, 58, 65, 72, 79, 86, 93, 100],
     "least 2 fF (code 1 to 2), largest 8 fF (code 2 to 3)"),
    ([10, 17, 24, 31, 38, 45, 52, 59, 66, 73, 80, 87, 95, 97, 100],
     "least 2 fF (code 13 to 14), largest 8 fF (code 12 to 13)"),
    ([-10, -17, -24, -31, -38, -45, -52, -59, -66, -73, -80, -87, -95, -97, -100],
     "least 2 fF (code 13 to 14), largest 8 fF (code 12 to 13)"),
    ([10, 17, 24, 31, 38, 45, 52, 59, 66, 73, 80, 87, 85, 97, 100],
     "least -2 fF (code 12 to 13), largest 12 fF (code 13 to 14)"),
], ids=["low", "high", "negative", "falling"])
def test_steps_either_order(tmp_path, c_m, expected):
    assert read(saved_run(tmp_path, settle=settle_log(), cm=cm_table(c_m)))["|C_M| step"] == expected


def test_settle_fault_keeps_codes_and_gives_no_least(tmp_path):
    lines = bench_lines(settle="settle.tcl failed: code 7: nothing is missing in the window; see run.log")
    values = SETTLE[:6]
    log = settle_log(order=range(1, 7))
    record = read(saved_run(tmp_path, lines, settle=log, cm=cm_table()))
    assert record["settle_db least"].startswith("no figure (settle.tcl failed")
    assert record["settle_db by code"] == " ".join([*(str(value) for value in values), *["none"] * 9])


def test_figure_none_is_no_figure(tmp_path):
    lines = bench_lines(loop="loop_gain_max=none, loop_gain_code=15")
    record = read(saved_run(tmp_path, lines, settle=settle_log(), cm=cm_table()))
    assert record["loop_gain_max"] == "no figure (loop_gain_max=none)"


def test_missing_bench_line_is_no_figure(tmp_path):
    lines = [line for line in bench_lines() if not line.startswith("loop ")]
    record = read(saved_run(tmp_path, lines, settle=settle_log(), cm=cm_table()))
    assert record["loop_gain_max"] == "no figure (signoff printed no loop line at typical)"
    assert record["c_int_eff_ff"] == "3.3412"


def test_another_corner_is_not_read(tmp_path):
    record = read(saved_run(tmp_path, bench_lines("slow"), settle=settle_log(), cm=cm_table(), corner="slow"))
    assert all(value.startswith("no figure") for value in record.values())
    assert len(record) == 8


def test_no_run_folder_is_no_figure(tmp_path):
    record = read(saved_run(tmp_path, settle=settle_log(), cm=cm_table(), spec=False))
    assert record["settle_db by code"] == "no figure (signoff named no run folder)"
    assert record["|C_M| step"] == "no figure (signoff named no run folder)"
    assert record["c_m_lowest_ff"] == "10.5"


@pytest.mark.parametrize("log, words", [
    (None, "no build/signoff"),
    (settle_log().replace("3.2 dB", "3.2x dB"), "cannot read 'settle: code 3 full"),
    (settle_log().replace("settle: code 4 ", "settle: code 16 "), "cannot read 'settle: code 16 full"),
    (settle_log() + "settle: code 4 full 0.05 V, worst missing 0.001 V (lag) at 4.05 ns, 9.0 dB\n", "code 4 twice"),
], ids=["missing", "garbled", "code16", "twice"])
def test_garbled_settle_log_is_no_figure(tmp_path, log, words):
    record = read(saved_run(tmp_path, settle=log, cm=cm_table()))
    assert record["settle_db by code"].startswith("no figure (")
    assert words in record["settle_db by code"]
    assert record["settle_db least"] == "3.2 at code 3"


@pytest.mark.parametrize("edit, words", [
    (lambda text: None, "no build/signoff"),
    (lambda text: text.replace("\n7 ", "\n#7 "), "no code 7"),
    (lambda text: text.replace("\n7 ", "\n6 "), "code 6 twice"),
    (lambda text: text.replace(" 65.3 ", " 65.3f "), "cannot read '8 "),
    (lambda text: text.replace(" 179.0\n", "\n", 1), "cannot read '1 "),
    (lambda text: text.replace("\n7 ", "\n16 "), "cannot read '16 "),
    (lambda text: text + "x 1 2 3 4 5 6 7 8\n", "cannot read 'x "),
], ids=["missing", "no_code", "twice", "garbled", "short", "code16", "not_code"])
def test_garbled_cm_table_is_no_figure(tmp_path, edit, words):
    record = read(saved_run(tmp_path, settle=settle_log(), cm=edit(cm_table())))
    assert record["|C_M| step"].startswith("no figure (")
    assert words in record["|C_M| step"]


def test_unreadable_saved_run_fails(tmp_path):
    result = subprocess.run(["tclsh", str(SCRIPT), "--read", "a9", "typical", "absent.txt"], cwd=tmp_path,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert "attempts: cannot read absent.txt" in result.stderr


@pytest.mark.parametrize("arguments", [["--read", "a9", "typical"], ["a9"]])
def test_bad_arguments_fail(tmp_path, arguments):
    result = subprocess.run(["tclsh", str(SCRIPT), *arguments], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert result.stderr.startswith("attempts: ")
    assert result.stdout == ""
