import re
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "schematic"
SUBSTITUTION = ROOT / "benches" / "small_signal.tcl"
FE_CORE_SWITCHES = {("LRST", "in", "tia"), ("LMID", "mid", "vss"), ("LRG1", "g1", "vb"), ("LOTG", "so", "st"),
                    ("LSG2", "g2", "ota")}


def substitute(netlist, tmp_path, *options, libraries=()):
    output = tmp_path / "switched.spice"
    command = ["tclsh", str(SUBSTITUTION), *options]
    for library in libraries:
        command += ["-library", str(library)]
    result = subprocess.run(command + [str(netlist), str(output)], capture_output=True, text=True, timeout=60)
    return result, output


def switched(netlist, tmp_path, *options, libraries=()):
    result, output = substitute(netlist, tmp_path, *options, libraries=libraries)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def refused(netlist, tmp_path, words, *options, libraries=()):
    result, output = substitute(netlist, tmp_path, *options, libraries=libraries)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("small_signal: "), lines[0]
    assert words in lines[0], lines[0]
    assert not output.exists()


def primitives():
    return [path for path in sorted(SCHEMATIC.glob("*.spice")) if path.name != "fe_core.spice"]


def inductors(text):
    return {(name, first, second) for name, first, second in re.findall(r"^(L\w+) (\S+) (\S+) \S+$", text, re.M)}


def element(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, found
    return found[0]


# WHAT IS HELD OPEN

def test_schematic_switches_on_rst_are_held_and_the_rest_kept(tmp_path):
    text = switched(SCHEMATIC / "fe_core.spice", tmp_path, libraries=primitives())
    assert inductors(text) == FE_CORE_SWITCHES
    # the switches stay in beside their inductors; nothing else changes
    original = (SCHEMATIC / "fe_core.spice").read_text()
    assert [line for line in text.splitlines() if not line.startswith("L")] == original.splitlines()


def test_flat_netlist_holds_each_channel_once(tmp_path):
    # X0 and X1 are one transmission gate; X2 and X3 are dummies; X5 and X7 are gated by th1 and nc_en
    text = switched(CASES / "substitute_flat.spice", tmp_path, "-inductance", "1e9")
    assert inductors(text) == {("L0", "in", "tia"), ("L4", "mid", "vss"), ("L6", "so", "st")}
    assert "\nL0 in tia 1e9\n" in text
    for name in ("X2", "X3", "X5", "X7"):
        assert element(text, name) == element((CASES / "substitute_flat.spice").read_text(), name)


def test_switch_on_another_net_is_not_held(tmp_path):
    # the gate of XSW3 moved from th3 to nc_en: still no inductor
    schematic = (SCHEMATIC / "fe_core.spice").read_text().replace("XSW3 a3 th3 b3", "XSW3 a3 nc_en b3")
    (tmp_path / "fe_core.spice").write_text(schematic)
    text = switched(tmp_path / "fe_core.spice", tmp_path, libraries=primitives())
    assert inductors(text) == FE_CORE_SWITCHES


def test_tail_switch_moved_to_rst_b_is_held(tmp_path):
    # a PMOS gated by rst_b is open while rst is low, whatever its instance is called
    schematic = (SCHEMATIC / "fe_core.spice").read_text().replace("XEN2 pbt nc_en vdd vdd", "XEN2 pbt rst_b vdd vdd")
    (tmp_path / "fe_core.spice").write_text(schematic)
    text = switched(tmp_path / "fe_core.spice", tmp_path, libraries=primitives())
    assert inductors(text) == FE_CORE_SWITCHES | {("LEN2", "pbt", "vdd")}


# WHAT IS REFUSED

def test_switch_that_conducts_during_integration_is_refused(tmp_path):
    refused(CASES / "substitute_closed_switch.spice", tmp_path,
            "X1 is on rst or rst_b but is not one of the switches open during integration: "
            "X1, an NMOS gated by rst_b, conducts while rst is low")


def test_switch_of_unknown_kind_is_refused(tmp_path):
    refused(CASES / "substitute_unknown.spice", tmp_path, "XQ is a 'mystery_switch', whose channel terminals are not known")


def test_channel_inside_a_subcircuit_is_refused(tmp_path):
    refused(CASES / "substitute_inner_channel.spice", tmp_path,
            "XSER.XM1 switches net n1 inside XSER, which fe_core cannot reach, so no inductor can hold it")


def test_empty_netlist_is_refused(tmp_path):
    (tmp_path / "empty.spice").write_text("\n\n")
    refused(tmp_path / "empty.spice", tmp_path, "empty.spice is empty")


@pytest.mark.parametrize("case, words", [
    ("substitute_garbled", "subcircuit fe_core has no .ends"),
    ("substitute_garbled_line", "cannot read the element '%#@!'"),
    ("substitute_wrong_ports", "XP connects 3 nets to pass, which has 4 ports"),
])
def test_garbled_netlist_is_refused(tmp_path, case, words):
    refused(CASES / f"{case}.spice", tmp_path, words)


def test_netlist_without_the_core_is_refused(tmp_path):
    refused(SCHEMATIC / "reset_switch.spice", tmp_path, "holds no subcircuit fe_core")


def test_missing_netlist_is_refused(tmp_path):
    refused(tmp_path / "absent.spice", tmp_path, "cannot read netlist")


@pytest.mark.parametrize("value", ["0", "-1", "big"])
def test_inductance_that_is_no_positive_number_is_refused(tmp_path, value):
    refused(CASES / "substitute_flat.spice", tmp_path, f"inductance '{value}' is not a positive number",
            "-inductance", value)


# SPLIT OF NC

def test_split_moves_the_divider_instance(tmp_path):
    text = switched(SCHEMATIC / "fe_core.spice", tmp_path, "-split", libraries=primitives())
    assert element(text, "XDIV") == "XDIV nc_c1 mid in vss cap_divider c1_units=2 c2_units=2 unit=2.4u"
    header = element(text, ".subckt").split()
    assert header[2:] == (["in", "tia", "nc", "rst", "rst_b"] + [f"th{k}" for k in range(1, 16)]
                          + ["nc_en", "ibias", "vdd", "vss", "nc_c1"])
    # the follower and the bias mirror stay on nc
    assert " nc " in element(text, "XFOL") and " nc " in element(text, "XBP")


def test_split_moves_the_flat_capacitor_and_its_parasitic(tmp_path):
    text = switched(CASES / "substitute_flat.spice", tmp_path, "-split")
    assert element(text, "X8") == "X8 nc_c1 mid cap_cmim w=2.4u l=2.4u"
    assert element(text, "Cw0") == "Cw0 nc_c1 mid 0.4f"
    assert element(text, "Cw1") == "Cw1 nc vss 2f"
    assert element(text, ".subckt fe_core".split()[0]).split()[-1] == "nc_c1"


def test_split_without_a_capacitor_on_nc_is_refused(tmp_path):
    text = (CASES / "substitute_flat.spice").read_text().replace("X8 nc mid", "X8 tia mid")
    (tmp_path / "flat.spice").write_text(text)
    refused(tmp_path / "flat.spice", tmp_path, "fe_core has no MIM capacitor on nc to split", "-split")


def test_split_of_an_instance_that_also_drives_nc_is_refused(tmp_path):
    refused(CASES / "substitute_mixed_nc.spice", tmp_path,
            "XDL reaches nc through XDL.XM1 as well as its MIM capacitor", "-split")
