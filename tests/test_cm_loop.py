import os
import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT, TYPICAL_HEADER, assert_refused, figures

CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/firn.toml"
SENSITIVITY_MAX = 0.01
HAND_TOLERANCE = 0.15
EQUATION_5_TOLERANCE = 0.05
MID_AGREEMENT = 0.01
MIM_AREA = 1.5        # fF/um2 at typical, cornerCAP.lib
MIM_PERIMETER = 0.04  # fF/um, cmim_core's CJSW


# BENCH WITHOUT SIGNOFF

def schematic_netlist(folder):
    """Every schematic in one file, as signoff hands the benches the cells."""
    path = folder / "cells.spice"
    path.write_text("\n".join(p.read_text() for p in sorted((ROOT / "schematic").glob("*.spice"))))
    return path


def stand_in_ngspice(folder, script):
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    stand_in = bin_dir / "ngspice"
    stand_in.write_text("#!/bin/sh\n" + script)
    stand_in.chmod(0o755)
    return bin_dir


def run_bench(bench, folder, netlist=None, bin_dir=None, header=TYPICAL_HEADER, **settings):
    run = folder / "run"
    run.mkdir()
    (folder / "header.spice").write_text(header)
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_CPD="33f",
                       SIGNOFF_NETLIST=str(netlist or schematic_netlist(folder)), **settings)
    if bin_dir is not None:
        environment["PATH"] = f"{bin_dir}{os.pathsep}{os.environ['PATH']}"
    return subprocess.run(["tclsh", str(ROOT / "benches" / f"{bench}.tcl")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def cm_on_case(case, tmp_path, netlist=None):
    return run_bench("cm", tmp_path, netlist=netlist, bin_dir=stand_in_ngspice(tmp_path, f"cat '{CASES / case}'\n"))


def edited_netlist(folder, old, new):
    """Every schematic in one file, with one piece of fe_core's text replaced."""
    path = schematic_netlist(folder)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


def spice_value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", word.lower())
    assert match, f"'{word}' is not a SPICE number"
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def loop_on_case(case, tmp_path):
    script = f"cp '{CASES / case}' loop.data\necho 'No. of Data Rows : 6'\n"
    return run_bench("loop", tmp_path, bin_dir=stand_in_ngspice(tmp_path, script))


# CM MEASUREMENT

def test_cm_known_values(tmp_path):
    # C1 = 18 fF; C2 = 18 fF is 14 fF of MIM and 4 fF of the mid switch's four devices on mid,
    # so C_sh = 12 fF; |C_M| is 7.5 fF at code 1 and 123 fF at code 15
    result = figures(cm_on_case("cm_known.out", tmp_path))
    assert result == {"c_m_lowest_ff": "7.5", "c_m_highest_ff": "123"}
    table = np.loadtxt(tmp_path / "run" / "cm_codes.txt")
    assert table[:, 0].tolist() == list(range(16))
    assert table[1:, 3] == pytest.approx([7.5 + 8.25 * (k - 1) for k in range(1, 16)], abs=1e-9)
    assert np.all(table[:, 4] == 12)
    header = (tmp_path / "run" / "cm_codes.txt").read_text().splitlines()[1:4]
    assert header == [
        "# C1 18 fF at nc, 18 fF at in, C2 18 fF, C_eq 6 fF",
        "# C2 parts: MIM 14 fF, capacitor elements 0 fF, devices 4 fF",
        "# devices on mid: XMID.XMN 1.5 fF, XMID.XMP 1.25 fF, XMID.XDNA 0.75 fF, XMID.XDPA 0.5 fF"]


def test_cm_picks_codes_by_number_not_by_order(tmp_path):
    # the same lines with the codes from 15 down to 0
    assert figures(cm_on_case("cm_reversed.out", tmp_path)) == {"c_m_lowest_ff": "7.5", "c_m_highest_ff": "123"}


def test_cm_just_past_the_low_limit(tmp_path):
    result = figures(cm_on_case("cm_low_past_limit.out", tmp_path))
    assert result["c_m_lowest_ff"] == "20.01" and float(result["c_m_lowest_ff"]) > 20


def test_cm_just_past_the_high_limit(tmp_path):
    result = figures(cm_on_case("cm_high_past_limit.out", tmp_path))
    assert result["c_m_highest_ff"] == "99.99" and float(result["c_m_highest_ff"]) < 100


def test_cm_deck_sizes_the_divider_from_the_instance_parameters(tmp_path):
    # XDIV is c1_units=2 c2_units=2 unit=2.4u; the capacitors are measured alone at the corner
    figures(cm_on_case("cm_known.out", tmp_path))
    deck = (tmp_path / "run" / "cm.sp").read_text()
    for index, group in enumerate(("c1_nc", "c1_in", "c2"), 1):
        assert f"\nXmim{index} mim_{group} 0 cap_cmim w=2.4e-6 l=2.4e-6 m=2.0\n" in deck


def test_cm_deck_measures_each_device_on_mid(tmp_path):
    # XMID's switch pair and its dummies on the mid side; the dummies on vss stay out
    figures(cm_on_case("cm_known.out", tmp_path))
    deck = (tmp_path / "run" / "cm.sp").read_text()
    copies = [
        "Xmid_device1 mid_device1 rst 0 0 sg13_lv_nmos w=1e-6 l=1.3e-7 ng=2.0",
        "Xmid_device2 mid_device2 rst_b 0 vdd sg13_lv_pmos w=2e-6 l=1.3e-7 ng=2.0",
        "Xmid_device3 mid_device3 rst_b mid_device3 0 sg13_lv_nmos w=5e-7 l=1.3e-7 ng=1.0",
        "Xmid_device4 mid_device4 rst mid_device4 vdd sg13_lv_pmos w=1e-6 l=1.3e-7 ng=1.0"]
    assert re.findall(r"^Xmid_device\d+ .*$", deck, re.M) == copies
    for index in range(1, 5):
        assert f"\nVmid_device{index} mid_device{index} 0 DC 0 AC 1\n" in deck
        assert f"let c_device{index} = -imag(i(vmid_device{index})) / omega * 1e15" in deck


def test_cm_deck_analyses_at_25_mhz(tmp_path):
    figures(cm_on_case("cm_known.out", tmp_path))
    deck = (tmp_path / "run" / "cm.sp").read_text()
    sweeps = re.findall(r"^\s*ac lin 1 (\S+) (\S+)$", deck, re.M)
    assert len(sweeps) == 1
    assert [spice_value(word) for word in sweeps[0]] == [25e6, 25e6]
    omega = re.findall(r"^let omega = 2 \* pi \* (\S+)$", deck, re.M)
    assert len(omega) == 1 and spice_value(omega[0]) == 25e6


@pytest.mark.parametrize("case, words", [
    ("cm_missing_code.out", "ngspice printed no input capacitance for code 9"),
    ("cm_garbled.out", "'15S.75' is not a number"),
    ("cm_duplicate_code.out", "code 7 appears twice"),
    ("cm_no_mim.out", "ngspice printed no c2 capacitance"),
    ("cm_truncated.out", "cannot read 'cm: code 12 c_in_ff'"),
    ("cm_missing_device.out", "ngspice printed no capacitance for device 3 on mid, XMID.XDNA"),
    ("cm_duplicate_device.out", "device 2 appears twice"),
    ("cm_extra_device.out", "'5' is not one of the 4 devices on mid"),
    ("cm_garbled_device.out", "'1.2S5' is not a number"),
])
def test_cm_broken_output_fails(tmp_path, case, words):
    assert_refused(cm_on_case(case, tmp_path), "cm", words)


@pytest.mark.parametrize("net", ["in", "nc", "tia", "g1"])
def test_cm_refuses_device_on_mid_reaching_a_signal(tmp_path, net):
    netlist = edited_netlist(tmp_path, "XMID mid vss rst", f"XMID mid {net} rst")
    assert_refused(cm_on_case("cm_known.out", tmp_path, netlist), "cm",
                   f"XMID.XMN on mid reaches {net}, which is not a supply or phase of the bench")


def test_cm_refuses_device_on_mid_reaching_inside_a_subcircuit(tmp_path):
    stray = (".subckt stray a vss\nXM1 a inner vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
             "XM2 inner vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n")
    netlist = edited_netlist(tmp_path, "XDIV nc mid in vss", "XSTRAY mid vss stray\nXDIV nc mid in vss")
    netlist.write_text(netlist.read_text() + stray)
    assert_refused(cm_on_case("cm_known.out", tmp_path, netlist), "cm",
                   "XSTRAY.XM1 on mid reaches net inner inside XSTRAY, which the bench cannot drive")


def test_cm_refuses_resistor_on_mid(tmp_path):
    netlist = edited_netlist(tmp_path, "XDIV nc mid in vss", "Rstray mid vss 1meg\nXDIV nc mid in vss")
    assert_refused(cm_on_case("cm_known.out", tmp_path, netlist), "cm",
                   "Rstray on mid is no capacitor or transistor")


def test_cm_refuses_device_on_mid_of_unknown_size(tmp_path):
    netlist = edited_netlist(tmp_path, "XMID mid vss rst rst_b vdd vss reset_switch wn=1u",
                             "XMID mid vss rst rst_b vdd vss reset_switch wn=width")
    assert_refused(cm_on_case("cm_known.out", tmp_path, netlist), "cm", "cannot evaluate parameter w of XMID.XMN")


# LOOP MEASUREMENT

def tian(rows_v, rows_i):
    vx, ix = rows_v[:, 1] + 1j * rows_v[:, 2], rows_v[:, 3] + 1j * rows_v[:, 4]
    vy, iy = rows_i[:, 1] + 1j * rows_i[:, 2], rows_i[:, 3] + 1j * rows_i[:, 4]
    k = 2 * (ix * vy - vx * iy) + vx + iy
    return k / (1 - k)


def test_loop_known_values(tmp_path):
    # every code peaks at 100 MHz, code k at 0.3 + 0.02 k; the case's four quantities are random
    # around that T, so every term of the formula counts
    result = figures(loop_on_case("loop_known.data", tmp_path))
    assert result == {"loop_gain_max": "0.6", "loop_gain_code": "15", "loop_gain_freq_mhz": "100"}
    rows = np.array([[float(word) for word in line.split()]
                     for line in (CASES / "loop_known.data").read_text().splitlines()
                     if line.split() and line.split()[0] != "frequency"])
    written = np.loadtxt(tmp_path / "run" / "loop_t.txt")
    for code in range(1, 16):
        mine = rows[rows[:, 5] == code]
        expected = tian(mine[mine[:, 7] == 0], mine[mine[:, 7] == 1])
        found = written[written[:, 0] == code]
        assert found[:, 2] + 1j * found[:, 3] == pytest.approx(expected, rel=1e-5, abs=1e-9)
        assert np.abs(expected).max() == pytest.approx(0.3 + 0.02 * code, rel=1e-6)


@pytest.mark.parametrize("case, code, frequency", [
    ("loop_largest_code4.data", "4", "10"), ("loop_largest_code11.data", "11", "1000")])
def test_loop_largest_in_both_orders(tmp_path, case, code, frequency):
    # codes 4 and 11 peak at 0.75 and 0.70, swapped between the cases, at 10 MHz and 1 GHz; the rest at 0.6
    result = figures(loop_on_case(case, tmp_path))
    assert result["loop_gain_code"] == code
    assert result["loop_gain_freq_mhz"] == frequency
    assert float(result["loop_gain_max"]) == pytest.approx(0.75, rel=1e-6)


def test_loop_just_past_the_limit(tmp_path):
    result = figures(loop_on_case("loop_past_limit.data", tmp_path))
    assert result["loop_gain_max"] == "0.8001" and result["loop_gain_code"] == "9"


@pytest.mark.parametrize("case, words", [
    ("loop_missing_run.data", "loop.data has no current-injection run for code 7"),
    ("loop_garbled.data", "loop.data line 41: '-8.37088065e-0x1' is not a number"),
    ("loop_columns.data", "loop.data line 31: 8 columns where 9 are expected"),
    ("loop_mismatch.data", "code 3: the two runs do not share one rising frequency sweep at 1e+07 Hz"),
    ("loop_bad_code.data", "is not a gain code from 1 to 15"),
])
def test_loop_broken_output_fails(tmp_path, case, words):
    assert_refused(loop_on_case(case, tmp_path), "loop", words)


def test_loop_without_data_fails(tmp_path):
    result = run_bench("loop", tmp_path, bin_dir=stand_in_ngspice(tmp_path, "echo 'No. of Data Rows : 6'\n"))
    assert_refused(result, "loop", "ngspice wrote no loop.data")


@pytest.mark.parametrize("bench", ["cm", "loop"])
def test_ngspice_that_fails_is_reported(tmp_path, bench):
    result = run_bench(bench, tmp_path, bin_dir=stand_in_ngspice(tmp_path, "exit 1\n"))
    assert_refused(result, bench, "ngspice failed; see")


@pytest.mark.parametrize("bench", ["cm", "loop"])
def test_ngspice_error_is_reported(tmp_path, bench):
    script = "echo 'Error: no such vector v(nc_c1)'\n"
    result = run_bench(bench, tmp_path, bin_dir=stand_in_ngspice(tmp_path, script))
    assert_refused(result, bench, "ngspice reported 'Error: no such vector v(nc_c1)'")


@pytest.mark.parametrize("bench", ["cm", "loop"])
def test_bench_outside_signoff_fails(bench):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run(["tclsh", str(ROOT / "benches" / f"{bench}.tcl")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_refused(result, bench, "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("bench", ["cm", "loop"])
def test_garbled_netlist_fails(tmp_path, bench):
    (tmp_path / "garbled.spice").write_text((CASES / "substitute_garbled.spice").read_text())
    result = run_bench(bench, tmp_path, netlist=tmp_path / "garbled.spice")
    assert_refused(result, bench, "subcircuit fe_core has no .ends")


# TOY LOOP

def toy_loop_gain(frequency, gain):
    """T of tests/cases/loop_toy.spice with the bench's 10 fF on nc, in the bench's convention."""
    omega = 2 * np.pi * frequency
    c1 = (MIM_AREA * 10 * 10 + MIM_PERIMETER * 40) * 1e-15
    z_c1 = 1 / (1j * omega * c1)
    z_x = 1 / (1 / 20e3 + 1j * omega * 50e-15)
    z_nc = 1 / (1j * omega * 10e-15)
    r_out = 5e3
    z_source = r_out * z_nc / (r_out + z_nc)
    return -gain * z_nc / (r_out + z_nc) * z_x / (z_source + z_c1 + z_x)


def test_toy_loop_of_known_gain(tmp_path):
    # positive feedback of gain 1 at code 15 and 0.8 below, through a MIM into an RC node
    result = run_bench("loop", tmp_path, netlist=CASES / "loop_toy.spice")
    found = figures(result)
    written = np.loadtxt(tmp_path / "run" / "loop_t.txt")
    for code in range(1, 16):
        rows = written[written[:, 0] == code]
        expected = toy_loop_gain(rows[:, 1], 1.0 if code == 15 else 0.8)
        assert rows[:, 2] + 1j * rows[:, 3] == pytest.approx(expected, rel=1e-3)
    peak = np.abs(toy_loop_gain(written[written[:, 0] == 15][:, 1], 1.0))
    assert found["loop_gain_code"] == "15"
    assert float(found["loop_gain_max"]) == pytest.approx(peak.max(), rel=1e-3)
    # positive feedback gives a negative real part in band
    at_peak = written[written[:, 0] == 15][np.argmax(peak)]
    assert at_peak[2] < 0 and abs(at_peak[3]) < 0.05 * abs(at_peak[2])


# ON THE SCHEMATIC AT TYPICAL

def signoff_runs(folder, *at):
    command = ["signoff", "sim", CONFIG, "cm", "loop", "--schematic", "--corner", "typical", "-j", "2",
               "--out", str(folder), *at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    runs = {}
    for bench in ("cm", "loop"):
        found = list((folder / "spec" / bench).glob("typical_*"))
        assert len(found) == 1, result.stdout + result.stderr
        log = (found[0] / "command.log").read_text()
        assert "Error" not in log and re.search(r"^\w+ = ", log, re.M), result.stdout + log
        runs[bench] = found[0], log, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    return runs


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return signoff_runs(tmp_path_factory.mktemp("small_signal"))


@pytest.fixture(scope="module")
def typical_ten_times(tmp_path_factory):
    return signoff_runs(tmp_path_factory.mktemp("small_signal_10"), "--at", "inductance=1e10")


@pytest.mark.slow
def test_inductance_ten_times_moves_figures_little(typical, typical_ten_times):
    for bench, names in (("cm", ["c_m_lowest_ff", "c_m_highest_ff"]), ("loop", ["loop_gain_max", "loop_gain_freq_mhz"])):
        assert f"{bench}: 1e+09 H across" in typical[bench][1]
        assert f"{bench}: 1e+10 H across" in typical_ten_times[bench][1]
        for name in names:
            base, raised = typical[bench][2][name], typical_ten_times[bench][2][name]
            assert abs(raised / base - 1) < SENSITIVITY_MAX, f"{name}: {base} at 1 GH, {raised} at 10 GH"
        assert typical[bench][2].get("loop_gain_code") == typical_ten_times[bench][2].get("loop_gain_code")


def divider():
    """C1 and C2 of the schematic's XDIV at typical, from the kit's MIM figures, in fF."""
    text = (ROOT / "schematic" / "fe_core.spice").read_text()
    match = re.search(r"^XDIV nc mid in vss cap_divider c1_units=(\d+) c2_units=(\d+) unit=(\S+)u$", text, re.M)
    assert match, "no XDIV line in the expected form"
    unit = float(match.group(3))
    per_unit = MIM_AREA * unit * unit + MIM_PERIMETER * 4 * unit
    return int(match.group(1)) * per_unit, int(match.group(2)) * per_unit


def code_row(folder, code):
    table = np.loadtxt(folder / "cm_codes.txt")
    return dict(zip(["code", "c_in_ff", "change_ff", "c_m_ff", "c_sh_ff", "a0_mag", "a0_deg", "a1_mag", "a1_deg"],
                    table[table[:, 0] == code][0]))


@pytest.fixture(scope="module")
def divider_alone(tmp_path_factory):
    """C1 and C2 in fF at typical from the cint hand check, which measures the divider with the
    mid switch on its own."""
    folder = tmp_path_factory.mktemp("divider_alone") / "run"
    result = subprocess.run(["tclsh", str(ROOT / "benches" / "cint_hand.tcl"), str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    c1 = re.findall(r"^C1 +(\S+) fF$", result.stdout, re.M)
    c2 = re.findall(r"^C2 with the mid switch held open +(\S+) fF$", result.stdout, re.M)
    assert len(c1) == 1 and len(c2) == 1, result.stdout
    return float(c1[0]), float(c2[0])


def cm_divider(folder):
    """C1 at nc, C1 at in and C2 in fF from the header of cm_codes.txt."""
    header = (folder / "cm_codes.txt").read_text().splitlines()[1]
    match = re.fullmatch(r"# C1 (\S+) fF at nc, (\S+) fF at in, C2 (\S+) fF, C_eq \S+ fF", header)
    assert match, header
    return tuple(float(value) for value in match.groups())


@pytest.mark.slow
def test_cm_mid_capacitance_against_divider_alone(typical, divider_alone):
    c1_nc, c1_in, c2 = cm_divider(typical["cm"][0])
    c1_hand, c2_hand = divider_alone
    assert c1_nc == pytest.approx(c1_hand, rel=MID_AGREEMENT) and c1_in == pytest.approx(c1_hand, rel=MID_AGREEMENT)
    assert c2 == pytest.approx(c2_hand, rel=MID_AGREEMENT), f"cm C2 {c2:.3f} fF, divider alone {c2_hand:.3f} fF"


@pytest.mark.slow
def test_cm_against_equation_5(typical, divider_alone):
    # C_M = -C1 (1 - A0 A1 + k) / (2 + k), k = C2 / C1, from A0 and A1 of the same run at code 15
    # and the divider's C1 and C2, mid switch included, measured apart from the core
    folder, _, found = typical["cm"]
    row = code_row(folder, 15)
    c1, c2 = divider_alone
    k = c2 / c1
    product = (row["a0_mag"] * np.exp(1j * np.radians(row["a0_deg"]))
               * row["a1_mag"] * np.exp(1j * np.radians(row["a1_deg"]))).real
    equation = -c1 * (1 - product + k) / (2 + k)
    measured = found["c_m_highest_ff"]
    assert equation > 0 and measured > 0
    assert abs(measured / equation - 1) <= EQUATION_5_TOLERANCE, f"bench {measured:.2f} fF, equation (5) {equation:.2f} fF"


@pytest.mark.slow
def test_loop_against_capacitance_ratio(typical):
    # T = C_eq |A0| A1 / C_total at code 15 and 25 MHz, where the cm bench measures A0 and A1;
    # C_total is the input capacitance at code 0, where nc carries no signal
    row, row0 = code_row(typical["cm"][0], 15), code_row(typical["cm"][0], 0)
    c1, c2 = divider()
    hand = c1 * c1 / (2 * c1 + c2) * row["a0_mag"] * row["a1_mag"] / row0["c_in_ff"]
    written = np.loadtxt(typical["loop"][0] / "loop_t.txt")
    rows = written[written[:, 0] == 15]
    position = np.log10(25e6)
    t = np.interp(position, np.log10(rows[:, 1]), rows[:, 2]) + 1j * np.interp(position, np.log10(rows[:, 1]), rows[:, 3])
    assert t.real < 0 and abs(t.imag) < 0.2 * abs(t.real), f"T at 25 MHz is {t:.3f}"
    assert abs(abs(t) / hand - 1) <= HAND_TOLERANCE, f"loop |T| {abs(t):.3f}, C_eq |A0| A1 / C_total {hand:.3f}"
