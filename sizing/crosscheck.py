import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import front_end  # noqa: E402
import report  # noqa: E402
import device_tables  # noqa: E402

ROOT = HERE.parent
DECK = HERE / "crosscheck.sp"
RUNDIR = ROOT / "build" / "run" / "crosscheck"
OSDI = ("psp103.osdi", "r3_cmc.osdi")
VECTORS = ("in_light", "tia_light", "in_dark", "tia_dark", "nc_light", "nc_dark")
RUN_FILES = {".spiceinit", "deck.sp", "values.sp", "network.sp", "ngspice.out", "data.txt"}

CODE = 15
ELECTRONS = 200
TOLERANCE = 0.20

# Stimulus, in seconds, as the settle bench places its charge
RST_EDGE = 100e-12
TIMING = {
    "t_reset": front_end.T_RESET,
    "t_edge": RST_EDGE,
    "t_charge": front_end.T_RESET + front_end.CHARGE_START,
    "t_rise": 10e-12,
    "t_width": front_end.CHARGE_WIDTH,
    "t_step": 2e-12,
    "t_stop": front_end.TBIT,
}
T_FIRST = front_end.T_RESET + front_end.T_FIRST_SAMPLE
T_SECOND = front_end.TBIT - 1e-9

# ngspice lines that every run on the kit's models prints. The RF variant of
# the MOS model needs psp103_nqs.osdi, which is not loaded, and is dropped.
KIT_NOTICES = (
    re.compile(r"^Warning: m=xx on \.subckt line will override multiplier m hierarchy!$"),
    re.compile(r"^Unknown model type pspnqs103va - ignored$"),
)
KIT_MODEL_ISSUE = re.compile(r"^Warning: Model issue on line \d+ :$")
TROUBLE = re.compile(r"error|warning|ignored|could not|cannot|fatal|abort|too small|singular|unknown|not found",
                     re.IGNORECASE)


class CrosscheckError(Exception):
    pass


# KIT AND TOOLS

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_files():
    kit = pdk_root() / device_tables.KIT / "libs.tech" / "ngspice"
    return kit / "models" / "cornerMOSlv.lib", [kit / "osdi" / name for name in OSDI]


def require_tools():
    if shutil.which("ngspice") is None:
        raise CrosscheckError("ngspice is not on PATH")
    models, osdi = kit_files()
    for path in [models] + osdi:
        if not path.is_file():
            raise CrosscheckError(f"kit file {path} is missing (PDK_ROOT={pdk_root()})")


# MODEL SIDE

def model_point(tables, data):
    """The design and the code-15 front end at the typical corner, from a build() result."""
    typical = tables["typical"]
    if typical.process != "tt":
        raise CrosscheckError(f"the typical table is for process {typical.process}, the deck loads mos_tt")
    return data["design"], data["result"]["typical"][CODE]


def model_figures(fe):
    return {"c_int_eff": fe["c_int_eff"], "missing": fe["missing"], "a0": fe["a0"]}


def deck_parameters(typical, design, fe):
    """Values for the deck's .param lines, in SI units, all taken from the sizing model."""
    vga, nodes = fe["vga"], fe["nodes"]
    parameters = {
        "temp": typical.temp,
        "vdd": typical.vdd,
        "wn": design.wn * 1e-6,
        "wp": design.wp * 1e-6,
        "length": design.length * 1e-6,
        "switch_wn": design.switch_wn * 1e-6,
        "switch_wp": design.switch_wp * 1e-6,
        "switch_length": design.switch_length * 1e-6,
        "c_pd": design.c_pd,
        "c_wire_in": nodes["c_in"] - design.c_pd - fe["inverter"]["c_gate"] - fe["switch"]["c_side"],
        "c_wire_tia": design.c_wire_tia,
        "c_wire_int": design.c_wire_int,
        "c1": fe["c1"],
        "c2": fe["c2"],
        "c_c": nodes["c_c"],
        "c_g1": nodes["c_g1"],
        "c_gs": nodes["c_gs"],
        "c_gd": nodes["c_gd"],
        "v_b": vga["vb"],
        "gm": vga["gm"],
        "gmb": vga["gm"] * vga["eta"],
        "gds": vga["gds"],
        "gds_tail": vga["gds_tail"],
        "c_s1": nodes["c_s1"],
        "c_s2": nodes["c_s2"],
        "r_degeneration": 1 / vga["g_d"],
        "gm_cascode": vga["gm_cascode"] * (1 + vga["eta_cascode"]),
        "gds_cascode": vga["gds_cascode"],
        "c_d": nodes["c_d"],
        "r_load": vga["r_load"],
        "c_nl1": nodes["c_nl1"],
        "c_nl2": nodes["c_nl2"],
        "gm_follower": vga["gm_follower"],
        "r_out": 1 / vga["g_out"],
        "c_follower_gs": vga["c_follower_gs"],
        "c_nc": fe["c_nc"],
        "v_ref": fe["inverter"]["vsw"],
        "charge": ELECTRONS * front_end.Q,
    }
    parameters.update(TIMING)
    return parameters


# SIMULATION

def network(units):
    """Element lines of the attenuator's units, as the nodal model has them. An open unit's
    nodes get the model's leak to ground, since ngspice needs a DC path."""
    lines = []
    for k, unit in enumerate(units, 1):
        lines += [f"Ca{k} g1 u{k} {unit['c_top']:.9g}", f"Cu{k} u{k} 0 {unit['c_u']:.9g}",
                  f"Ru{k} u{k} 0 {1 / front_end.LEAK:.9g}"]
        far = "0"
        if unit["split"]:
            far = f"w{k}"
            lines += [f"Cw{k} w{k} 0 {unit['c_w']:.9g}", f"Rw{k} w{k} 0 {1 / front_end.LEAK:.9g}"]
        if unit["g_switch"]:
            lines.append(f"Rsw{k} u{k} {far} {1 / unit['g_switch']:.9g}")
    return "\n".join(lines) + "\n"


def write_run_folder(rundir, deck, parameters, units=()):
    rundir = Path(rundir)
    if rundir.exists() and any(rundir.iterdir()):
        raise CrosscheckError(f"run folder {rundir} is not empty")
    rundir.mkdir(parents=True, exist_ok=True)
    _, osdi = kit_files()
    (rundir / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    lines = [f".temp {parameters['temp']:g}"]
    lines += [f".param {name}={value:.9g}" for name, value in parameters.items() if name != "temp"]
    (rundir / "values.sp").write_text("\n".join(lines) + "\n")
    (rundir / "network.sp").write_text(network(units))
    shutil.copyfile(deck, rundir / "deck.sp")


def check_log(log, where):
    lines = log.splitlines()
    for number, line in enumerate(lines):
        text = line.strip()
        if KIT_MODEL_ISSUE.match(text):
            following = " ".join(lines[number + 1:number + 3])
            if "pspnqs103va" in following:
                continue
        if any(pattern.match(text) for pattern in KIT_NOTICES):
            continue
        if TROUBLE.search(text):
            raise CrosscheckError(f"ngspice reported '{text}' (see {where})")


def read_data(path, t_stop):
    if not path.is_file() or path.stat().st_size == 0:
        raise CrosscheckError(f"ngspice wrote no data ({path} is missing or empty)")
    rows = path.read_text().splitlines()
    expected = ["time"] + [f"v({name})" for name in VECTORS]
    if rows[0].split() != expected:
        raise CrosscheckError(f"{path}: header is '{rows[0].strip()}', not '{' '.join(expected)}'")
    values = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        try:
            if len(fields) != len(expected):
                raise ValueError
            values.append([float(field) for field in fields])
        except ValueError:
            raise CrosscheckError(f"{path}:{number}: cannot read '{row.strip()[:60]}'") from None
    data = np.array(values)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise CrosscheckError(f"{path}: no usable rows")
    if abs(data[-1, 0] - t_stop) > 1e-3 * t_stop:
        raise CrosscheckError(f"{path}: the transient stops at {data[-1, 0]:.4g} s, not {t_stop:.4g} s")
    return data


def run_deck(parameters, rundir, deck=DECK, units=()):
    """Runs a deck once in its own folder and returns its time and six node voltages."""
    require_tools()
    rundir = Path(rundir)
    write_run_folder(rundir, deck, parameters, units)
    env = dict(os.environ, PDK_ROOT=str(pdk_root()))
    with open(rundir / "ngspice.out", "w") as out:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, env=env, stdin=subprocess.DEVNULL,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise CrosscheckError(f"ngspice exited with status {status} (see {rundir / 'ngspice.out'})")
    check_log((rundir / "ngspice.out").read_text(errors="replace"), rundir / "ngspice.out")
    return read_data(rundir / "data.txt", parameters["t_stop"])


def simulate(parameters, rundir, deck=DECK, units=()):
    data = run_deck(parameters, rundir, deck, units)
    figures = step_figures(data, parameters)
    figures.update(first_sample(data))
    return figures


def step_figures(data, parameters):
    """C_int,eff and A0 from the light-dark difference at the end of the bit."""
    _, in_light, tia_light, in_dark, tia_dark, _, _ = data.T
    step_tia = tia_light[-1] - tia_dark[-1]
    step_in = in_light[-1] - in_dark[-1]
    if step_tia == 0 or step_in == 0:
        raise CrosscheckError("the charge left no step on tia or in")
    return {"c_int_eff": parameters["charge"] / step_tia, "a0": -step_tia / step_in,
            "step_tia": step_tia, "step_in": step_in}


def first_sample(data):
    """The part of nc's step still missing at the first sample, as a fraction of the step at
    the second, negative for an overshoot, as the settle bench logs it."""
    time = data[:, 0]
    step = data[:, 5] - data[:, 6]
    first, second = np.interp([T_FIRST, T_SECOND], time, step)
    if second == 0:
        raise CrosscheckError("the charge leaves no step at nc")
    return {"missing": (second - first) / second, "step_nc": second}


# COMPARISON

def compare(model, simulated, tolerance=TOLERANCE):
    """Rows of (figure, model, simulated, relative difference, within tolerance)."""
    rows = []
    for name, value in model.items():
        difference = (simulated[name] - value) / abs(value)
        rows.append((name, value, simulated[name], difference, abs(difference) <= tolerance))
    return rows


UNITS = {"c_int_eff": ("C_int,eff", "fF", 1e15), "missing": ("part of nc's step missing at the first sample", "%", 100),
         "a0": ("abs(A0)", "", 1)}


def table(rows):
    lines = ["| Figure | Model | ngspice | Difference |", "|---|---|---|---|"]
    for name, model, simulated, difference, ok in rows:
        label, unit, scale = UNITS[name]
        unit = f" {unit}" if unit else ""
        lines.append(f"| {label} | {model * scale:.3f}{unit} | {simulated * scale:.3f}{unit} | "
                     f"{difference * 100:+.1f} %{'' if ok else ' OUTSIDE'} |")
    return "\n".join(lines)


# MAIN

def clear_rundir(rundir):
    """Removes an earlier run, refusing a folder that holds anything else."""
    if not rundir.exists():
        return
    strangers = [path.name for path in rundir.iterdir() if path.name not in RUN_FILES]
    if strangers:
        raise CrosscheckError(f"{rundir} holds {', '.join(sorted(strangers))}, not a crosscheck run")
    shutil.rmtree(rundir)


def main(argv=None):
    parser = argparse.ArgumentParser(description="C_int,eff, the first-sample settling and A0 of the hand sizing "
                                     "against ngspice at tt")
    parser.add_argument("--tables", default=str(HERE / "tables"))
    parser.add_argument("--rundir", default=str(RUNDIR))
    parser.add_argument("--deck", default=str(DECK))
    args = parser.parse_args(argv)
    try:
        require_tools()
        clear_rundir(Path(args.rundir))
        tables = device_tables.read_tables(args.tables)
        design, fe = model_point(tables, report.build(tables))
        simulated = simulate(deck_parameters(tables["typical"], design, fe), args.rundir, args.deck,
                             fe["vga"]["attenuator"])
    except (CrosscheckError, device_tables.TableError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2
    rows = compare(model_figures(fe), simulated)
    print(table(rows))
    outside = [row[0] for row in rows if not row[4]]
    if outside:
        print(f"crosscheck: outside {TOLERANCE * 100:g} %: {', '.join(outside)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
