import os
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import attenuator  # noqa: E402

SCHEMATIC = (ROOT / "schematic" / "fe_core.spice").read_text()
SMALLEST = attenuator.mim(attenuator.SIDE_MIN)


# UNITS

@pytest.mark.parametrize("capacitance", [SMALLEST, 25.0, 103.0, 400.0])
def test_side_keeps_the_capacitance_on_the_grid(capacitance):
    side = attenuator.side_for(capacitance)
    assert round(side * 100) == pytest.approx(side * 100, abs=1e-9)
    # half a grid step of side (5 nm) moves the least unit by 0.5 %
    assert attenuator.mim(side) == pytest.approx(capacitance, rel=0.006)


@pytest.mark.parametrize("capacitance", [0.0, -3.0])
def test_side_of_no_capacitance_is_refused(capacitance):
    with pytest.raises(attenuator.AttenuatorError, match="is not positive"):
        attenuator.side_for(capacitance)


def test_side_past_the_largest_mim_is_refused():
    with pytest.raises(attenuator.AttenuatorError, match="above 30 um"):
        attenuator.side_for(attenuator.mim(attenuator.SIDE_MAX) * 1.01)


@pytest.mark.parametrize("capacitance", [SMALLEST, 60.0])
def test_unit_at_or_above_the_smallest_mim_is_one_mim(capacitance):
    side, foot, switch_w = attenuator.unit_for(capacitance)
    assert foot is None
    assert attenuator.unit_capacitance((side, foot, switch_w)) == pytest.approx(capacitance, rel=0.006)
    assert switch_w >= attenuator.SWITCH_W_MIN
    assert round(switch_w * 100) == pytest.approx(switch_w * 100, abs=1e-9)


@pytest.mark.parametrize("capacitance", [0.999 * SMALLEST, 0.51 * SMALLEST])
def test_unit_below_the_smallest_mim_is_split_in_two(capacitance):
    side, foot, switch_w = attenuator.unit_for(capacitance)
    assert foot == side >= attenuator.SIDE_MIN
    assert attenuator.unit_capacitance((side, foot, switch_w)) == pytest.approx(capacitance, rel=0.006)
    assert switch_w == attenuator.SWITCH_W_MIN


def test_unit_below_half_the_smallest_mim_is_refused():
    with pytest.raises(attenuator.AttenuatorError, match="below half the smallest MIM"):
        attenuator.unit_for(0.499 * SMALLEST)


def test_switch_follows_the_unit():
    small, large = attenuator.unit_for(20.0), attenuator.unit_for(100.0)
    assert large[2] == pytest.approx(attenuator.SWITCH_W_PER_FF * 100.0)
    assert large[2] > small[2]


def test_split_unit_is_its_two_mims_in_series():
    one = attenuator.mim(2.5)
    assert attenuator.unit_capacitance((2.5, 2.5, 0.3)) == pytest.approx(one / 2)
    assert attenuator.unit_capacitance((2.5, None, 0.3)) == pytest.approx(one)


# ITERATION

def divider_curve(units, offset=0.004, slope=3e-4):
    """Change of input capacitance at codes 1 to 15 for a curve exactly 1 / (D + S_k)."""
    left = np.array([sum(units[k:]) for k in range(1, 16)])
    return 1 / (offset + slope * left)


def test_next_units_invert_an_exact_divider_curve():
    units = list(np.linspace(60.0, 5.0, 15))
    measured = divider_curve(units)
    targets = np.linspace(10.0, measured[-1], 15)
    new = attenuator.next_units(targets, measured, units)
    assert divider_curve(new) == pytest.approx(targets, rel=1e-9)
    assert new[0] == min(new[1:])


@pytest.mark.parametrize("measured", [
    [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 15, 14],
    [2, 1, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15],
])
def test_a_measured_curve_that_falls_anywhere_is_refused(measured):
    with pytest.raises(attenuator.AttenuatorError, match="does not rise"):
        attenuator.next_units(np.linspace(1, 15, 15), measured, [10.0] * 15)


@pytest.mark.parametrize("targets", [
    [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 15, 14],
    [2, 1, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15],
    [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14],
])
def test_targets_that_do_not_rise_from_a_positive_code_1_are_refused(targets):
    units = list(np.linspace(60.0, 5.0, 15))
    with pytest.raises(attenuator.AttenuatorError, match="the targets do not rise"):
        attenuator.next_units(targets, divider_curve(units), units)


def test_fourteen_codes_are_refused():
    with pytest.raises(attenuator.AttenuatorError, match="15 codes are needed"):
        attenuator.next_units(np.linspace(1, 14, 14), np.linspace(1, 14, 14), [10.0] * 14)


# SCHEMATIC

def test_units_read_and_written_back():
    units = attenuator.read_units(SCHEMATIC)
    assert len(units) == 15
    assert attenuator.write_units(SCHEMATIC, units) == SCHEMATIC


def test_written_units_are_read_again():
    units = [attenuator.unit_for(c) for c in np.linspace(4.0, 90.0, 15)]
    assert attenuator.read_units(attenuator.write_units(SCHEMATIC, units)) == units


def without(prefix):
    return "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith(prefix)) + "\n"


@pytest.mark.parametrize("prefix", ["XASW7 ", "XATT7 ", "XATB13 "])
def test_missing_unit_line_is_refused(prefix):
    with pytest.raises(attenuator.AttenuatorError, match="is not a MIM, a switch and, when split, a second MIM"):
        attenuator.read_units(without(prefix))


def test_missing_unit_is_refused():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith(("XATT9 ", "XASW9 ")))
    with pytest.raises(attenuator.AttenuatorError, match="does not hold units 1 to 15"):
        attenuator.read_units(text)


@pytest.mark.parametrize("old, new, words", [
    ("XATT7 g1 u7 vss mim_cap units=1 unit=3.27u", "XATT7 g1 u7 vss mim_cap units=1 unit=3.2x7u",
     "unit 7: cannot read '3.2x7u'"),
    ("XASW4 u4 th4 vss vss lv_device w=1.89u l=0.13u", "XASW4 u4 th4 vss vss lv_device w=nanu l=0.13u",
     "unit 4: cannot read 'nanu'"),
    ("XATT7 g1 u7 vss mim_cap units=1 unit=3.27u", "XATT7 g1 u7 vss mim_cap units=1 unit=3.27",
     "unit 7 is not a MIM"),
])
def test_garbled_unit_line_is_refused(old, new, words):
    assert old in SCHEMATIC
    with pytest.raises(attenuator.AttenuatorError, match=words):
        attenuator.read_units(SCHEMATIC.replace(old, new))


def test_unit_line_twice_is_refused():
    line = next(line for line in SCHEMATIC.splitlines() if line.startswith("XATT5 "))
    with pytest.raises(attenuator.AttenuatorError, match="unit 5 has a second side line"):
        attenuator.read_units(SCHEMATIC.replace(line, line + "\n" + line))


def test_units_apart_are_not_written():
    line = next(line for line in SCHEMATIC.splitlines() if line.startswith("XATT5 "))
    text = SCHEMATIC.replace(line + "\n", "").replace(".ends", line + "\n.ends")
    with pytest.raises(attenuator.AttenuatorError, match="unit 5 is not in the schematic as adjacent lines"):
        attenuator.write_units(text, attenuator.read_units(SCHEMATIC))


# TOOLS

def stand_in(tmp_path, monkeypatch, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text(script)
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "work").mkdir()
    return tmp_path / "work"


def test_ngspice_without_a_figure_fails(tmp_path, monkeypatch):
    work = stand_in(tmp_path, monkeypatch, "#!/bin/sh\necho 'attenuator: c_in_ff nan-ish'\n")
    with pytest.raises(attenuator.AttenuatorError, match="cannot read the input capacitance 'nan-ish' at code 3"):
        attenuator.input_capacitance(work, tmp_path / "fe_core.spice", 3, "typical")


def test_ngspice_that_fails_is_reported(tmp_path, monkeypatch):
    work = stand_in(tmp_path, monkeypatch, "#!/bin/sh\necho 'attenuator: c_in_ff 80.1'\nexit 1\n")
    with pytest.raises(attenuator.AttenuatorError, match="ngspice failed at code 0"):
        attenuator.input_capacitance(work, tmp_path / "fe_core.spice", 0, "typical")


def test_missing_ngspice_is_reported(monkeypatch, capsys):
    monkeypatch.setattr(attenuator.shutil, "which", lambda name: None)
    assert attenuator.main(["--corner", "typical"]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_missing_tclsh_is_reported(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(attenuator.AttenuatorError, match="tclsh is not on PATH"):
        attenuator.small_signal(SCHEMATIC)


def test_small_signal_copy_holds_the_open_switches():
    text = attenuator.small_signal(SCHEMATIC)
    assert "\nLRST in tia 1e+09\n" in text and "\nLRG1 g1 vb 1e+09\n" in text
    assert all(f"\nXASW{k} " in text for k in range(1, 16))
