import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))

import crosscheck  # noqa: E402
import front_end  # noqa: E402
import report  # noqa: E402
import device_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def point():
    tables = device_tables.read_tables(ROOT / "sizing" / "tables")
    design, fe = crosscheck.model_point(tables, report.build(tables))
    return (crosscheck.model_figures(fe), crosscheck.deck_parameters(tables["typical"], design, fe),
            fe["vga"]["attenuator"], tables, design)


@pytest.fixture(scope="module")
def simulated(point, tmp_path_factory):
    return crosscheck.simulate(point[1], tmp_path_factory.mktemp("typical"), units=point[2])


def row(rows, name):
    return next(r for r in rows if r[0] == name)


# AGREEMENT

@pytest.mark.parametrize("name", ["c_int_eff", "missing", "a0"])
def test_figure_agrees_with_ngspice(point, simulated, name):
    _, model, result, difference, ok = row(crosscheck.compare(point[0], simulated), name)
    assert ok, f"{name}: model {model:.4g}, ngspice {result:.4g} ({difference * 100:+.1f} %)"


def test_charge_out_of_in_raises_tia(simulated):
    assert 0 < simulated["step_tia"] < 0.05
    assert simulated["step_in"] < 0


def test_deck_carries_the_source_nodes(point):
    deck = crosscheck.DECK.read_text()
    for element in ("Cc tia g1 {c_c}", "Sg1 g1 vb rst 0 hold", "Gpair1 s1 d1 s1 gate {gm}", "Cgs g1 s1 {c_gs}",
                    "Cs1 s1 0 {c_s1}", "Cs2 s2 0 {c_s2}", "Rdeg s1 s2 {r_degeneration}",
                    "Gcascode1 d1 nl1 d1 0 {gm_cascode}", "Rload1 nl1 0 {r_load}", ".include network.sp",
                    "Gfollower nc 0 nc nl1 {gm_follower}", "Cnc nc 0 {c_nc}"):
        assert element in deck
    assert "g_pair" not in deck
    parameters = point[1]
    assert parameters["gm"] * parameters["r_load"] > 2
    assert parameters["c_s1"] > parameters["c_s2"] > 0
    assert parameters["c_c"] > parameters["c_g1"] > 0


def test_network_holds_every_unit(point):
    units = point[2]
    lines = crosscheck.network(units).splitlines()
    split = sum(1 for unit in units if unit["split"])
    assert len(units) == 15 and 0 < split < 15
    assert sum(1 for line in lines if line.startswith("Ca") and line.split()[1] == "g1") == 15
    assert sum(1 for line in lines if line.startswith("Cw")) == split
    # code 15 opens every switch
    assert not any(line.startswith("Rsw") for line in lines)
    on = [dict(unit, g_switch=1e-3) for unit in units]
    switches = [line.split()[1:3] for line in crosscheck.network(on).splitlines() if line.startswith("Rsw")]
    assert len(switches) == 15
    assert all(far == (f"w{k}" if unit["split"] else "0")
               for k, ((_, far), unit) in enumerate(zip(switches, units), 1))


def test_follower_abstraction_drops_the_pair_gain_to_nc(point, tmp_path):
    parameters = dict(point[1], gm_follower=0.0)
    data = crosscheck.run_deck(parameters, tmp_path, units=point[2])
    cut = crosscheck.step_figures(data, parameters)
    assert not row(crosscheck.compare({"c_int_eff": point[0]["c_int_eff"]}, cut), "c_int_eff")[4]


# WRONG FIGURES

def test_doubled_c_int_eff_falls_outside(point, simulated):
    model = dict(point[0], c_int_eff=2 * point[0]["c_int_eff"])
    assert not row(crosscheck.compare(model, simulated), "c_int_eff")[4]


def test_closed_units_move_c_int_eff(point, tmp_path):
    # the code 0 network at the code 15 bias divides the coupling, so far less C_M is left
    tables, design = point[3], point[4]
    units = front_end.attenuator_network(tables["typical"], design, 0)
    figures = crosscheck.simulate(point[1], tmp_path, units=units)
    assert figures["c_int_eff"] > 2 * point[0]["c_int_eff"]
    assert not row(crosscheck.compare({"c_int_eff": point[0]["c_int_eff"]}, figures), "c_int_eff")[4]


def step_data(first, second):
    """Rows of time and six node voltages with nc's step at the two samples."""
    time = np.array([0.0, crosscheck.T_FIRST, crosscheck.T_SECOND, crosscheck.TIMING["t_stop"]])
    rows = np.zeros((4, 7))
    rows[:, 0] = time
    rows[:, 5] = [0.0, first, second, second]
    return rows


@pytest.mark.parametrize("first, missing", [(-0.9e-3, 0.1), (-1.2e-3, -0.2)])
def test_missing_part_is_taken_against_the_second_sample(first, missing):
    assert crosscheck.first_sample(step_data(first, -1e-3))["missing"] == pytest.approx(missing)


def test_no_step_at_nc_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="no step at nc"):
        crosscheck.first_sample(step_data(-1e-3, 0.0))


@pytest.mark.parametrize("model, simulated, close", [(0.10, 0.0799, False), (0.10, 0.0801, True),
                                                     (0.10, 0.1201, False), (0.10, 0.1199, True),
                                                     (0.10, -0.10, False)])
def test_tolerance_on_the_missing_part(model, simulated, close):
    assert row(crosscheck.compare({"missing": model}, {"missing": simulated}), "missing")[4] is close


def test_swapped_pair_sense_falls_outside(point, tmp_path):
    # The copy drives the pair from vb less g1. Negating gm instead makes the source node a
    # negative conductance against the 200 Ohm degeneration, and the transient fails.
    deck = crosscheck.DECK.read_text()
    assert deck.count("Egate gate 0 g1 vb 1\n") == 1
    (tmp_path / "swapped.sp").write_text(deck.replace("Egate gate 0 g1 vb 1\n", "Egate gate 0 vb g1 1\n"))
    data = crosscheck.run_deck(point[1], tmp_path / "run", tmp_path / "swapped.sp", point[2])
    swapped = crosscheck.step_figures(data, point[1])
    assert not row(crosscheck.compare({"c_int_eff": point[0]["c_int_eff"]}, swapped), "c_int_eff")[4]


# RUNS THAT CANNOT BE USED

def test_missing_ngspice_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "crosscheck.py"), "--rundir", str(tmp_path / "run")],
                            env=dict(os.environ, PATH=str(empty)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr


def test_deck_with_syntax_error_fails(point, tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="is not a valid capacitor instance line"):
        crosscheck.simulate(point[1], tmp_path, CASES / "crosscheck_broken.sp")


def test_deck_without_data_fails(point, tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="ngspice wrote no data"):
        crosscheck.simulate(point[1], tmp_path, CASES / "crosscheck_without_data.sp", point[2])


def test_used_run_folder_is_refused(point, tmp_path):
    (tmp_path / "notes.txt").write_text("kept\n")
    with pytest.raises(crosscheck.CrosscheckError, match="is not empty"):
        crosscheck.run_deck(point[1], tmp_path)
