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

# Switches open during integration that the nodal model expects the substitution
# (benches/small_signal.tcl) to hold with a 1 H inductor across the channel
OPEN_SWITCHES = ("XRST", "XRG1", "XSG2", "XMID", "XOTG")
SUBSTITUTION = ROOT / "benches" / "small_signal.tcl"

CORNERS = {  # MOS, resistors, MIM, temperature, vdd, MIM area scale
    "typical": ("tt", "typ", "typ", 27, 1.2, 1.0),
    "slow": ("ss", "wcs", "wcs", 85, 1.08, 1.1),
    "fast": ("ff", "bcs", "bcs", -40, 1.32, 0.9),
}
MIM_AREA = 1.5e-15        # F/um2 at typical, cornerCAP.lib
MIM_PERIMETER = 0.04e-15  # F/um, cmim_core's CJSW
DIVIDER_LINE = re.compile(r"^XDIV nc mid in vss cap_divider c1_units=(\d+) c2_units=(\d+) unit=(\S+)u$", re.M)
FREQUENCY = 25e6
C_ATTENUATOR = 10e-15
SEGMENT_W = 0.5           # um, every degeneration segment
SHEET = 260.0             # ohm per square, rppd at typical
HEAD = 35.0               # ohm um per contact head, rppd
WIDTH_OFFSET = 0.012      # um, rppd effective width over drawn
SWITCH_OHM_UM = 3500.0    # PMOS on resistance at the sources' 0.9 V, typical, ngspice
SWITCH_SHARE = 0.05       # switch resistance against its segment
L_MIN = 0.5
SEGMENT_LINE = re.compile(r"^XSEG(\d+) s1 a\1 b\1 s2 vss rppd_pair w=(\S+)u l=(\S+)u$")
SWITCH_LINE = re.compile(r"^XSW(\d+) a\1 th\1 b\1 vdd lv_device_pmos w=(\S+)u l=0\.13u fingers=(\d+)$")


class SegmentError(Exception):
    pass


# SEGMENTS

def half_resistance(length):
    """One half of a segment: rppd_pair's four series pieces of w SEGMENT_W."""
    return 4 * (SHEET * length / (SEGMENT_W + WIDTH_OFFSET) + 2 * HEAD / SEGMENT_W)


def conductance(length, switch_w):
    return 1.0 / (2 * half_resistance(length) + SWITCH_OHM_UM / switch_w)


def segment_for(g):
    """Length and switch (width and an even finger count) of a segment of conductance g."""
    if g <= 0:
        raise SegmentError(f"segment conductance {g:.3g} S is not positive")
    total = 1.0 / g
    needed = SWITCH_OHM_UM / (SWITCH_SHARE * total)
    if needed <= 1.0:
        switch_w, fingers = 1.0, 2
    elif needed <= 2.0:
        switch_w, fingers = 2.0, 2
    else:
        fingers = 2 * math.ceil(needed / 2)
        switch_w = float(fingers)
    resistor = total - SWITCH_OHM_UM / switch_w
    length = (resistor / 8 - 2 * HEAD / SEGMENT_W) * (SEGMENT_W + WIDTH_OFFSET) / SHEET
    return max(round(length, 2), L_MIN), switch_w, fingers


def next_conductances(targets, measured, conductances):
    """Cumulative conductance per code that the measured curve maps onto the targets,
    interpolated in log conductance and extended with the end slopes."""
    measured = np.asarray(measured, float)
    if np.any(np.diff(measured) <= 0):
        raise SegmentError("measured C_M does not rise with the code")
    log_g = np.log(np.cumsum(conductances))
    wanted = np.interp(targets, measured, log_g)
    low = (log_g[1] - log_g[0]) / (measured[1] - measured[0])
    high = (log_g[-1] - log_g[-2]) / (measured[-1] - measured[-2])
    wanted = np.where(targets < measured[0], log_g[0] + (targets - measured[0]) * low, wanted)
    wanted = np.where(targets > measured[-1], log_g[-1] + (targets - measured[-1]) * high, wanted)
    cumulative = np.maximum.accumulate(np.exp(wanted))
    return np.diff(np.concatenate([[0.0], cumulative]))


# SCHEMATIC

def read_segments(text):
    segments = {}
    for line in text.splitlines():
        match = SEGMENT_LINE.match(line)
        if match:
            segments.setdefault(int(match.group(1)), {})["l"] = float(match.group(3))
        match = SWITCH_LINE.match(line)
        if match:
            entry = segments.setdefault(int(match.group(1)), {})
            entry["w"], entry["fingers"] = float(match.group(2)), int(match.group(3))
    if sorted(segments) != list(range(1, 16)) or any(len(entry) != 3 for entry in segments.values()):
        raise SegmentError("schematic/fe_core.spice does not hold XSEG1..15 and XSW1..15 in the expected form")
    return [(segments[k]["l"], segments[k]["w"], segments[k]["fingers"]) for k in range(1, 16)]


def write_segments(text, segments):
    for k, (length, switch_w, fingers) in enumerate(segments, 1):
        text, count = re.subn(rf"^XSEG{k} s1 a{k} b{k} s2 vss rppd_pair w=\S+u l=\S+u$",
                              f"XSEG{k} s1 a{k} b{k} s2 vss rppd_pair w={SEGMENT_W:g}u l={length:g}u", text, flags=re.M)
        text, count_switch = re.subn(rf"^XSW{k} a{k} th{k} b{k} vdd lv_device_pmos .*$",
                                     f"XSW{k} a{k} th{k} b{k} vdd lv_device_pmos w={switch_w:g}u l=0.13u "
                                     f"fingers={fingers}", text, flags=re.M)
        if count != 1 or count_switch != 1:
            raise SegmentError(f"segment {k} is not in the schematic once")
    return text


def small_signal(text):
    with tempfile.TemporaryDirectory(prefix="segments.") as work:
        source, switched = Path(work) / "fe_core.spice", Path(work) / "switched.spice"
        source.write_text(text)
        command = ["tclsh", str(SUBSTITUTION)]
        for cell in CELLS:
            command += ["-library", str(SCHEMATIC / f"{cell}.spice")]
        try:
            result = subprocess.run(command + [str(source), str(switched)], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SegmentError("tclsh is not on PATH") from None
        if result.returncode != 0 or not switched.is_file():
            raise SegmentError(result.stderr.strip() or "the switch substitution wrote nothing")
        text = switched.read_text()
    for name in OPEN_SWITCHES:
        if not re.search(rf"^L{name[1:]} \S+ \S+ 1$", text, flags=re.M):
            raise SegmentError(f"switch {name} is not in the schematic once")
    return text


# SIMULATION

def kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models").is_dir():
        raise SegmentError(f"no kit models under {root}")
    return root


def divider_shunt(text, corner):
    """C_sh = C1 (C1 + C2) / (2 C1 + C2) of the schematic's divider at a corner, in fF."""
    match = DIVIDER_LINE.search(text)
    if not match:
        raise SegmentError("schematic/fe_core.spice has no XDIV line in the expected form")
    c1_units, c2_units, unit = int(match.group(1)), int(match.group(2)), float(match.group(3))
    scale = CORNERS[corner][5]
    per_unit = (MIM_AREA * scale * unit * unit + MIM_PERIMETER * 4 * unit) * 1e15
    c1, c2 = c1_units * per_unit, c2_units * per_unit
    return c1 * (c1 + c2) / (2 * c1 + c2)


def deck(fe_core, code, corner="typical"):
    models = kit() / "models"
    mos, res, cap, temp, vdd, _ = CORNERS[corner]
    th = " ".join(f"th{k}" for k in range(1, 16))
    sources = "\n".join(f"Vth{k} th{k} 0 {0 if k <= code else '{vdd}'}" for k in range(1, 16))
    includes = "\n".join(f".include {SCHEMATIC / cell}.spice" for cell in CELLS)
    return f"""* fe_core input capacitance at code {code}
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
.param vdd={vdd}
{includes}
.include {fe_core}
Vdd vdd 0 {{vdd}}
Ven nc_en 0 {'{vdd}' if code else 0}
{sources}
Vrst rst 0 0
Vrst_b rst_b 0 {{vdd}}
Ibias vdd ibias 10u
X1 in tia nc rst rst_b {th} nc_en ibias vdd 0 fe_core
Catt nc 0 {C_ATTENUATOR:g}
Vac drive 0 dc 0 ac 1
Cdrive drive in 1n
.control
op
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_in_ff = -imag(i(vac)) / (2 * pi * {FREQUENCY:g}) * 1e15
echo "segments: c_in_ff $&c_in_ff"
.endc
.end
"""


def input_capacitance(folder, fe_core, code, corner="typical"):
    run = folder / f"code{code}"
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi '{kit() / 'osdi' / name}'\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    (run / "deck.sp").write_text(deck(fe_core, code, corner))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    found = re.findall(r"^segments: c_in_ff (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise SegmentError(f"ngspice failed at code {code} (see {run})")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SegmentError(f"cannot read the input capacitance '{found[0]}' at code {code} (see {run})")
    return value


def measure(segments, folder, cores, corner="typical"):
    """|C_M| plus the divider shunt at each code 1 to 15: input capacitance at code 0 less that at the code."""
    folder.mkdir(parents=True)
    fe_core = folder / "fe_core.spice"
    fe_core.write_text(small_signal(write_segments((SCHEMATIC / "fe_core.spice").read_text(), segments)))
    with ThreadPoolExecutor(cores) as pool:
        values = list(pool.map(lambda code: input_capacitance(folder, fe_core, code, corner), range(16)))
    return [values[0] - value for value in values[1:]]


def report_corner(segments, corner, cores):
    shunt = divider_shunt((SCHEMATIC / "fe_core.spice").read_text(), corner)
    with tempfile.TemporaryDirectory(prefix="segments.", dir=ROOT / "build") as work:
        measured = measure(segments, Path(work) / corner, cores, corner)
    c_m = [value - shunt for value in measured]
    steps = np.diff(c_m)
    print(f"segments: {corner} C_sh {shunt:.2f} fF")
    print(f"segments: {corner} |C_M| " + " ".join(f"{value:.1f}" for value in c_m))
    print(f"segments: {corner} steps {steps.min():.1f} to {steps.max():.1f} fF")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Degeneration segments of fe_core for equal C_M steps at typical")
    parser.add_argument("lowest", type=float, nargs="?", help="code 1 target, input capacitance change in fF")
    parser.add_argument("highest", type=float, nargs="?", help="code 15 target, input capacitance change in fF")
    parser.add_argument("--rounds", type=int, default=4)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--apply", action="store_true", help="write the segments into schematic/fe_core.spice")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="only measure |C_M| of the schematic at a corner")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("segments: ngspice is not on PATH", file=sys.stderr)
        return 1
    if not args.corner and (args.lowest is None or args.highest is None):
        parser.error("give the code 1 and code 15 targets, or --corner")
    try:
        segments = read_segments((SCHEMATIC / "fe_core.spice").read_text())
        if args.corner:
            return report_corner(segments, args.corner, args.cores)
        targets = np.linspace(args.lowest, args.highest, 15)
        with tempfile.TemporaryDirectory(prefix="segments.", dir=ROOT / "build") as work:
            for round_number in range(args.rounds):
                measured = measure(segments, Path(work) / f"round{round_number}", args.cores)
                print("segments: round", round_number, " ".join(f"{value:.1f}" for value in measured))
                conductances = [conductance(length, switch_w) for length, switch_w, _ in segments]
                segments = [segment_for(g) for g in next_conductances(targets, measured, conductances)]
            measured = measure(segments, Path(work) / "final", args.cores)
    except SegmentError as error:
        print(f"segments: {error}", file=sys.stderr)
        return 1
    print("segments: final", " ".join(f"{value:.1f}" for value in measured))
    for k, (length, switch_w, fingers) in enumerate(segments, 1):
        print(f"segments: {k} l {length:g} um, switch {switch_w:g} um in {fingers} fingers")
    if args.apply:
        path = SCHEMATIC / "fe_core.spice"
        path.write_text(write_segments(path.read_text(), segments))
    return 0


if __name__ == "__main__":
    sys.exit(main())
