import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "schematic"
CELLS = ("inverter", "reset_switch", "lv_device", "mirror", "lv_pair", "rppd_pair", "cap_divider", "mim_cap")
SUBSTITUTION = ROOT / "benches" / "small_signal.tcl"

CORNERS = {  # MOS, resistors, MIM, temperature, vdd
    "typical": ("tt", "typ", "typ", 27, 1.2),
    "slow": ("ss", "wcs", "wcs", 85, 1.08),
    "fast": ("ff", "bcs", "bcs", -40, 1.32),
}
FREQUENCY = 25e6          # the cm bench's frequency
INDUCTANCE = 1e9          # across each switch open during integration, as in the benches
C_ATTENUATOR = 10e-15     # post-amplifier attenuator on nc, as in the benches
MIM_AREA = 1.5            # fF/um2 at typical, cornerCAP.lib
MIM_PERIMETER = 0.04      # fF/um, cmim_core's CJSW
SIDE_MIN = 2.0            # um, the kit's Magic generator for cap_cmim
SIDE_MAX = 30.0
SWITCH_W_PER_FF = 0.047   # um of switch per fF of unit: R_on C about 30 ps at slow
SWITCH_W_MIN = 0.3        # um, two fingers of the kit's narrowest device
CODES = range(1, 16)

UNIT_LINE = re.compile(r"^XATT(\d+) g1 u\1 vss mim_cap units=1 unit=(\S+)u$")
SWITCH_LINE = re.compile(r"^XASW(\d+) u\1 th\1 (vss|w\1) vss lv_device w=(\S+)u l=0\.13u fingers=2$")
FOOT_LINE = re.compile(r"^XATB(\d+) w\1 vss vss mim_cap units=1 unit=(\S+)u$")
NUMBER = re.compile(r"^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$")


class AttenuatorError(Exception):
    pass


# UNITS

def mim(side):
    """Model capacitance in fF of a square cap_cmim of the given side in um, at typical."""
    return MIM_AREA * side * side + MIM_PERIMETER * 4 * side


def side_for(capacitance):
    """Side in um, on the 0.01 um grid, of a square cap_cmim of the given capacitance in fF."""
    if capacitance <= 0:
        raise AttenuatorError(f"unit capacitance {capacitance:.3g} fF is not positive")
    side = (-4 * MIM_PERIMETER + math.sqrt((4 * MIM_PERIMETER) ** 2 + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)
    if side > SIDE_MAX:
        raise AttenuatorError(f"a unit of {capacitance:.1f} fF needs a side of {side:.2f} um, above {SIDE_MAX:g} um")
    return round(side, 2)


def unit_for(capacitance):
    """One unit as (side of the MIM on g1, side of the MIM under the switch or None, switch width).
    A unit below the smallest MIM is two equal MIMs in series with the switch between them."""
    smallest = mim(SIDE_MIN)
    if capacitance >= smallest:
        side, foot = side_for(capacitance), None
    elif 2 * capacitance >= smallest:
        side = foot = side_for(2 * capacitance)
    else:
        raise AttenuatorError(f"a unit of {capacitance:.2f} fF is below half the smallest MIM ({smallest / 2:.2f} fF)")
    switch_w = max(SWITCH_W_MIN, round(SWITCH_W_PER_FF * capacitance, 2))
    return side, foot, switch_w


def unit_capacitance(unit):
    side, foot, _ = unit
    if foot is None:
        return mim(side)
    return mim(side) * mim(foot) / (mim(side) + mim(foot))


def next_units(targets, measured, units):
    """Units 1 to 15 (fF) for which C_M rises to the targets. The change of input capacitance
    at code k goes as 1 / (D + S_k), with S_k the units k + 1 to 15 left on g1 and D what g1
    carries at code 15; D and the scale are fitted to the measured curve."""
    measured = np.asarray(measured, float)
    targets = np.asarray(targets, float)
    if measured.shape != (15,) or targets.shape != (15,) or len(units) != 15:
        raise AttenuatorError("15 codes are needed")
    if np.any(np.diff(measured) <= 0):
        raise AttenuatorError("measured C_M does not rise with the code")
    if np.any(np.diff(targets) <= 0) or targets[0] <= 0:
        raise AttenuatorError("the targets do not rise from a positive code 1")
    left = np.array([sum(units[k:]) for k in range(1, 16)])
    design = np.vstack([np.ones(15), left]).T
    (offset, slope), *_ = np.linalg.lstsq(design, 1 / measured, rcond=None)
    if slope <= 0 or offset <= 0:
        raise AttenuatorError("the measured curve does not follow the capacitive divider at g1")
    wanted = 1 / (targets * slope) - offset / slope
    if np.any(np.diff(wanted) >= 0):
        raise AttenuatorError("the targets ask for capacitance that does not fall with the code")
    new = [0.0] * 15
    for k in range(1, 15):
        new[k] = wanted[k - 1] - wanted[k]
    new[0] = min(new[1:])
    return new


# SCHEMATIC

def read_units(text):
    units = {}
    for line in text.splitlines():
        for kind, pattern in (("side", UNIT_LINE), ("switch", SWITCH_LINE), ("foot", FOOT_LINE)):
            match = pattern.match(line)
            if not match:
                continue
            entry = units.setdefault(int(match.group(1)), {})
            if kind in entry:
                raise AttenuatorError(f"unit {match.group(1)} has a second {kind} line")
            number = match.group(3 if kind == "switch" else 2)
            if not NUMBER.match(number) or float(number) <= 0:
                raise AttenuatorError(f"unit {match.group(1)}: cannot read '{number}u'")
            entry[kind] = float(number)
            if kind == "switch":
                entry["split"] = match.group(2) != "vss"
    if sorted(units) != list(CODES):
        raise AttenuatorError("schematic/fe_core.spice does not hold units 1 to 15 in the expected form")
    result = []
    for k in CODES:
        entry = units[k]
        if "side" not in entry or "switch" not in entry or entry["split"] != ("foot" in entry):
            raise AttenuatorError(f"unit {k} is not a MIM, a switch and, when split, a second MIM")
        result.append((entry["side"], entry.get("foot"), entry["switch"]))
    return result


def write_units(text, units):
    lines = text.splitlines()
    for k, (side, foot, switch_w) in enumerate(units, 1):
        found = [i for i, line in enumerate(lines) if re.match(rf"^XA(TT|SW|TB){k} ", line)]
        if not found or found != list(range(found[0], found[0] + len(found))):
            raise AttenuatorError(f"unit {k} is not in the schematic as adjacent lines")
        block = [f"XATT{k} g1 u{k} vss mim_cap units=1 unit={side:g}u"]
        if foot is None:
            block.append(f"XASW{k} u{k} th{k} vss vss lv_device w={switch_w:g}u l=0.13u fingers=2")
        else:
            block.append(f"XASW{k} u{k} th{k} w{k} vss lv_device w={switch_w:g}u l=0.13u fingers=2")
            block.append(f"XATB{k} w{k} vss vss mim_cap units=1 unit={foot:g}u")
        lines[found[0]:found[-1] + 1] = block
    return "\n".join(lines) + "\n"


def small_signal(text):
    with tempfile.TemporaryDirectory(prefix="attenuator.") as work:
        source, switched = Path(work) / "fe_core.spice", Path(work) / "switched.spice"
        source.write_text(text)
        command = ["tclsh", str(SUBSTITUTION), "-inductance", f"{INDUCTANCE:g}"]
        for cell in CELLS:
            command += ["-library", str(SCHEMATIC / f"{cell}.spice")]
        try:
            result = subprocess.run(command + [str(source), str(switched)], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise AttenuatorError("tclsh is not on PATH") from None
        if result.returncode != 0 or not switched.is_file():
            raise AttenuatorError(result.stderr.strip() or "the switch substitution wrote nothing")
        return switched.read_text()


# SIMULATION

def kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models").is_dir():
        raise AttenuatorError(f"no kit models under {root}")
    return root


def deck(fe_core, code, corner):
    models = kit() / "models"
    mos, res, cap, temp, vdd = CORNERS[corner]
    th = " ".join(f"th{k}" for k in CODES)
    sources = "\n".join(f"Vth{k} th{k} 0 {0 if k <= code else '{vdd}'}" for k in CODES)
    includes = "\n".join(f".include {SCHEMATIC / cell}.spice" for cell in CELLS)
    return f"""* fe_core input capacitance at code {code}
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
.param vdd={vdd}
{includes}
.include {fe_core}
.option rshunt=1e12
Vdd vdd 0 {{vdd}}
Ven nc_en 0 {'{vdd}' if code else 0}
{sources}
Vrst rst 0 0
Vrst_b rst_b 0 {{vdd}}
Ibias vdd ibias 10u
X1 in tia nc rst rst_b {th} nc_en ibias vdd 0 fe_core
Cpd in 0 33f
Catt nc 0 {C_ATTENUATOR:g}
Vac drive 0 dc 0 ac 1
Cdrive drive in 1n
.control
op
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_in_ff = 1e-9 * (real(v(in)) / mag(v(in))^2 - 1) * 1e15
echo "attenuator: c_in_ff $&c_in_ff"
.endc
.end
"""


def ngspice(run, text, timeout=None):
    """Runs ngspice on TEXT in a new run folder with the kit's compiled models and one thread."""
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi '{kit() / 'osdi' / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    (run / "deck.sp").write_text(text)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=timeout)


def input_capacitance(folder, fe_core, code, corner):
    run = folder / f"code{code}"
    result = ngspice(run, deck(fe_core, code, corner))
    found = re.findall(r"^attenuator: c_in_ff (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise AttenuatorError(f"ngspice failed at code {code} (see {run})")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise AttenuatorError(f"cannot read the input capacitance '{found[0]}' at code {code} (see {run})")
    return value


def measure(text, folder, cores, corner="typical"):
    """Input capacitance at code 0 less that at each code 1 to 15, in fF."""
    folder.mkdir(parents=True)
    fe_core = folder / "fe_core.spice"
    fe_core.write_text(small_signal(text))
    with ThreadPoolExecutor(cores) as pool:
        values = list(pool.map(lambda code: input_capacitance(folder, fe_core, code, corner), range(16)))
    return [values[0] - value for value in values[1:]]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain-code units of fe_core for equal C_M steps at typical")
    parser.add_argument("lowest", type=float, nargs="?",
                        help="code 1 target, change of input capacitance from code 0 in fF")
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--apply", action="store_true", help="write the units into schematic/fe_core.spice")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="only measure the schematic at a corner")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("attenuator: ngspice is not on PATH", file=sys.stderr)
        return 1
    if not args.corner and args.lowest is None:
        parser.error("give the code 1 target, or --corner")
    path = SCHEMATIC / "fe_core.spice"
    (ROOT / "build").mkdir(exist_ok=True)
    try:
        text = path.read_text()
        units = read_units(text)
        if args.corner:
            with tempfile.TemporaryDirectory(prefix="attenuator.", dir=ROOT / "build") as work:
                measured = measure(text, Path(work) / args.corner, args.cores, args.corner)
            print(f"attenuator: {args.corner} change of C_in", " ".join(f"{value:.1f}" for value in measured))
            return 0
        with tempfile.TemporaryDirectory(prefix="attenuator.", dir=ROOT / "build") as work:
            for round_number in range(args.rounds):
                measured = measure(write_units(text, units), Path(work) / f"round{round_number}", args.cores)
                print("attenuator: round", round_number, " ".join(f"{value:.1f}" for value in measured))
                targets = np.linspace(args.lowest, measured[-1], 15)
                wanted = next_units(targets, measured, [unit_capacitance(unit) for unit in units])
                units = [unit_for(capacitance) for capacitance in wanted]
            measured = measure(write_units(text, units), Path(work) / "final", args.cores)
    except AttenuatorError as error:
        print(f"attenuator: {error}", file=sys.stderr)
        return 1
    print("attenuator: final", " ".join(f"{value:.1f}" for value in measured))
    for k, (side, foot, switch_w) in enumerate(units, 1):
        split = "" if foot is None else f" over {foot:g} um"
        print(f"attenuator: {k} {side:g} um{split}, switch {switch_w:g} um")
    if args.apply:
        path.write_text(write_units(path.read_text(), units))
    return 0


if __name__ == "__main__":
    sys.exit(main())
