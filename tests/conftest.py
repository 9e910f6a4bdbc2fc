import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
TYPICAL_HEADER = f""".lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param cpd=33f
"""


def draw(cell, params, workdir):
    """Runs the layout driver on one cell in its own folder."""
    gds = Path(workdir) / f"{cell}.gds"
    env = dict(os.environ, FIRN_CELL=cell, FIRN_GDS=str(gds), FIRN_PARAMS=params)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(ROOT / "layout/build.tcl")],
        cwd=workdir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    return result, gds


@pytest.fixture
def project_copy(tmp_path):
    """A copy of the sources, without build output, for tests that add files."""
    copy = tmp_path / "firn"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return copy


def centroid(cell, gds, workdir, rails=("vss", "vdd", "b")):
    """Flattens and extracts a drawn cell in Magic, then runs the common-centroid check on it."""
    workdir = Path(workdir) / "centroid"
    workdir.mkdir(exist_ok=True)
    env = dict(os.environ, FLATEXT_CELL=cell, FLATEXT_GDS=str(gds), FLATEXT_DIR=str(workdir))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(ROOT / "layout/flatext.tcl")],
        cwd=workdir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        return result
    command = ["tclsh", str(ROOT / "layout/centroid.tcl"), cell, str(workdir / f"{cell}_flat.ext"), *rails]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def refuse_drawing(cell, params, message, workdir):
    """Draws a cell with garbled parameters and checks that it stops with the message and no GDS."""
    result, gds = draw(cell, params, workdir)
    assert result.returncode != 0
    assert f"{cell}: {message}" in result.stderr
    assert not gds.exists()


def figures(result):
    """The NAME = VALUE lines of a bench script that passed."""
    assert result.returncode == 0, result.stderr
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


def assert_refused(result, bench, words):
    """A bench script that failed with one line naming the bench and holding the words, and
    printed no figure."""
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{bench}: "), lines[0]
    assert words in lines[0], lines[0]
    assert " = " not in result.stdout
