import shutil

import pytest

from conftest import ROOT
from test_primitives import make


def add_ring_case(project, name):
    """Puts a test cell and a copy of the guard ring schematic under its name into the copy."""
    shutil.copy(ROOT / f"tests/cases/{name}.tcl", project / f"layout/primitives/{name}.tcl")
    text = (ROOT / "schematic/guard_ring.spice").read_text().replace("guard_ring", name)
    (project / f"schematic/{name}.spice").write_text(text)


def test_guard_ring_passes(project_copy):
    result = make(project_copy, "build/klvs/guard_ring.net")
    assert result.returncode == 0, result.stderr
    assert "ports vdd vss match" in result.stdout


def test_shorted_rings_fail(project_copy):
    add_ring_case(project_copy, "ring_shorted")
    result = make(project_copy, "build/klvs/ring_shorted.net")
    assert result.returncode != 0
    assert "differ from schematic ports" in result.stderr
    assert not (project_copy / "build/klvs/ring_shorted.net").exists()


def test_unlabelled_ring_fails(project_copy):
    add_ring_case(project_copy, "ring_unlabelled")
    result = make(project_copy, "build/klvs/ring_unlabelled.net")
    assert result.returncode != 0
    assert "differ from schematic ports" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("netcheck_extra_port", "differ from schematic ports"),
    ("netcheck_device", "holds a device (XD)"),
    ("netcheck_garbled", "cannot read '<<<<<<< ours'"),
])
def test_schematic_cases_fail(project_copy, case, message):
    shutil.copy(ROOT / f"tests/cases/{case}.spice", project_copy / "schematic/guard_ring.spice")
    result = make(project_copy, "build/klvs/guard_ring.net")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_schematic_fails(project_copy):
    (project_copy / "schematic/guard_ring.spice").unlink()
    result = make(project_copy, "build/klvs/guard_ring.net")
    assert result.returncode != 0


def test_missing_gds_fails(project_copy, tmp_path):
    import os
    import subprocess
    from conftest import MAGICRC
    env = dict(os.environ, NETCHECK_CELL="guard_ring", NETCHECK_GDS=str(tmp_path / "none.gds"),
               NETCHECK_SCHEMATIC=str(ROOT / "schematic/guard_ring.spice"), NETCHECK_DIR=str(tmp_path))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                             str(ROOT / "layout/netcheck.tcl")],
                            env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no GDS at" in result.stderr
