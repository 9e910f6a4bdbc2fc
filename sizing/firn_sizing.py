import argparse
import math
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
Q = 1.602176634e-19
K_B = 1.380649e-23
HERE = Path(__file__).resolve().parent

LOCKED = ("typical", "slow", "fast")
CROSSINGS = ("slow_cold", "fast_hot")
CODES = range(1, 16)
MOS_FIELDS = ("vgs", "vds", "ids", "gm", "gds", "vth", "cgg", "cgd", "cgdol", "cgsol", "cjd", "sid", "sfl")
POSITIVE = ("ids", "gm", "gds", "sid", "sfl")
CMIM_10X10_TYPICAL = 1.516e-13   # the typical table's 10 um by 10 um cap_cmim

# Bit timing at 50 Mbit/s, in seconds
TBIT = 20e-9
T_RESET = 0.2 * TBIT
T_WINDOW = 13e-9
T_FIRST_SAMPLE = 2e-9

# Charges, in electrons
NOMINAL_ONE = 1200
OVERLOAD = 5000
LINEAR_CHECK = 1500

# Limits of the loop rules. C_int,eff is sized to 4.5 fF against the 5 fF row, the same
# room for extraction that 105 fF and 0.75 leave against 100 fF and 0.8.
RULES = {
    "c_m_top_min": 105e-15,
    "loop_gain_top_max": 0.75,
    "c_m_low_max": 16e-15,
    "c_m_step_max": 10e-15,
    "nc_room_fraction": 0.5,
    "tau_max": 0.55e-9,
    "reset_residual_max": 40e-6,
    "c_int_eff_max": 4.5e-15,
}


class TableError(Exception):
    pass


# PAPER EQUATIONS
# Highly-Sensitive Integrating Optical Receiver With Large PIN Photodiode,
# sections II and III. A0 is negative, A1 is the VGA's signed gain.

def eq2_c_int_eff(c_t, c_m, c_int, a0):
    return (c_t - c_m + c_int * (1 - a0)) / -a0


def eq4_current_noise_psd(f, gamma, c_t, c_int, c_m, gm, temp_k):
    return 4 * K_B * temp_k * gamma * (2 * np.pi * f) ** 2 * (c_t + c_int - c_m) ** 2 / gm


def eq5_c_m(c1, c2, a0, a1):
    kappa = c2 / c1
    return -c1 * (1 - a0 * a1 + kappa) / (2 + kappa)


def eq6_vga_gain(g_v, r_ds, c_l, s):
    return g_v * r_ds / (1 + s * r_ds * c_l)


def eq7_g_v(gm9, gds7):
    return gm9 / (1 + gm9 / (2 * gds7))


# PLAN FORMS

def divider(c1, c2):
    """Equivalent series capacitance and the shunt that the divider puts on in."""
    return c1 * c1 / (2 * c1 + c2), c1 * (c1 + c2) / (2 * c1 + c2)


def c_m_magnitude(c_eq, c_sh, a0_abs, a1_abs):
    return c_eq * a0_abs * a1_abs - c_sh


def c_total(c_t, c_int, a0_abs):
    return c_t + c_int * (1 + a0_abs)


def loop_gain(c_eq, a0_abs, a1_abs, total):
    return c_eq * a0_abs * a1_abs / total


def nc_swing_per_electron(loop, c_eq):
    return Q * loop / (c_eq * (1 - loop))


def c_m_by_bench(c_in_code0, c_in_code_k, c_sh):
    """The cm bench's definition: input capacitance at code 0 minus that at code k, less the shunt."""
    return c_in_code0 - c_in_code_k - c_sh


# TABLES

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vpa: float
    temp: float
    passives: str
    mos: dict = field(default_factory=dict)
    npn: np.ndarray = None
    passive: dict = field(default_factory=dict)
    cache: dict = field(default_factory=dict, repr=False)

    @property
    def temp_k(self):
        return self.temp + 273.15


def read_table(path):
    """Reads one corner's CSV from make_tables.tcl, refusing anything it cannot parse."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (run make tables)")
    header = {}
    mos, npn, passive = {}, [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith("# kit="):
            for item in line[2:].split():
                key, _, value = item.partition("=")
                header[key] = value
            continue
        if line.startswith("#") or line.startswith("table,") or not line.strip():
            continue
        fields = line.split(",")
        try:
            if fields[0] == "mos" and len(fields) == 4 + len(MOS_FIELDS):
                key = (fields[1], float(fields[2]), fields[3])
                mos.setdefault(key, []).append([float(x) for x in fields[4:]])
            elif fields[0] == "npn" and len(fields) == 5:
                npn.append([float(x) for x in fields[1:]])
            elif fields[0] == "passive" and len(fields) == 3:
                passive[fields[1]] = float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise TableError(f"{where}: cannot read '{line[:60]}'") from None
    if header.get("kit") != KIT:
        raise TableError(f"{path}: table is for kit '{header.get('kit')}', not {KIT}")
    for key in ("corner", "process", "vdd", "vpa", "temp", "passives"):
        if key not in header:
            raise TableError(f"{path}: header has no {key}")
    if not mos or not npn or set(passive) != {"rppd_1x10", "cmim_10x10"}:
        raise TableError(f"{path}: a section is missing (mos, npn or passive)")
    corner = Corner(header["corner"], header["process"], float(header["vdd"]), float(header["vpa"]),
                    float(header["temp"]), header["passives"])
    corner.mos = {key: np.array(rows) for key, rows in mos.items()}
    corner.npn = np.array(npn)
    corner.passive = passive
    for key, rows in corner.mos.items():
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise TableError(f"{path}: {key} sweep is not increasing in vgs")
    return corner


def read_tables(folder, names=LOCKED + CROSSINGS):
    return {name: read_table(Path(folder) / f"{name}.csv") for name in names}


# INTERPOLATION

def pchip_slopes(x, y):
    """Slopes of a monotone cubic through the points, so log currents do not overshoot."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slope = np.zeros_like(y)
    w1 = 2 * h[1:] + h[:-1]
    w2 = h[1:] + 2 * h[:-1]
    same = delta[:-1] * delta[1:] > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        inner = (w1 + w2) / (w1 / delta[:-1] + w2 / delta[1:])
    slope[1:-1] = np.where(same, inner, 0.0)
    slope[0], slope[-1] = delta[0], delta[-1]
    return slope


def pchip(x, y, xq, slope=None):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if slope is None:
        slope = pchip_slopes(x, y)
    h = np.diff(x)
    xq = np.asarray(xq, float)
    k = np.clip(np.searchsorted(x, xq) - 1, 0, len(x) - 2)
    t = (xq - x[k]) / h[k]
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h[k] * slope[k]
            + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h[k] * slope[k + 1])


def mos(corner, device, length, mode, vgs, name):
    """A per-um quantity of a 1 um wide device at |vgs|."""
    key = (device, length, mode)
    if key not in corner.mos:
        raise TableError(f"corner {corner.name} has no {device} sweep at L = {length} um in {mode} mode")
    rows = corner.mos[key]
    x = rows[:, 0]
    if np.any(np.asarray(vgs) < x[0] - 1e-9) or np.any(np.asarray(vgs) > x[-1] + 1e-9):
        raise TableError(f"{device} {mode} at {vgs} V is outside the table ({x[0]} to {x[-1]} V)")
    memo = (key, name)
    if memo not in corner.cache:
        y = rows[:, MOS_FIELDS.index(name)]
        if name in POSITIVE:
            y = np.log(np.maximum(y, 1e-40))
        corner.cache[memo] = (y, pchip_slopes(x, y))
    y, slope = corner.cache[memo]
    value = pchip(x, y, vgs, slope)
    return np.exp(value) if name in POSITIVE else value


def vgs_for_current(corner, device, length, mode, current_per_um):
    memo = ("vgs", device, length, mode, current_per_um)
    if memo not in corner.cache:
        corner.cache[memo] = solve_vgs(corner, device, length, mode, current_per_um)
    return corner.cache[memo]


def solve_vgs(corner, device, length, mode, current_per_um):
    rows = corner.mos[(device, length, mode)]
    x = np.linspace(rows[0, 0], rows[-1, 0], 4001)
    return float(np.interp(np.log(current_per_um), np.log(mos(corner, device, length, mode, x, "ids")), x))


def npn_at_current(corner, current):
    """V_BE and gm of one npn13G2 (Nx 1) at a collector current."""
    vbe, ic, ib, gm = corner.npn.T
    if not ic[0] <= current <= ic[-1]:
        raise TableError(f"npn current {current:.3g} A is outside the table at {corner.name}")
    v = float(np.interp(np.log(current), np.log(ic), vbe))
    return v, float(np.interp(v, vbe, gm)), float(np.interp(v, vbe, ib))


def mim_scale(corner):
    return corner.passive["cmim_10x10"] / CMIM_10X10_TYPICAL


def rppd_scale(corner, typical):
    return corner.passive["rppd_1x10"] / typical.passive["rppd_1x10"]


# DESIGN

@dataclass(frozen=True)
class Design:
    wn: float = 3.0              # inverter, um
    wp: float = 6.0
    length: float = 0.25
    c1: float = 20e-15           # divider, at typical MIM
    c2: float = 100e-15
    c_pd: float = 33e-15
    c_wire_in: float = 4e-15
    c_wire_tia: float = 3e-15
    c_wire_int: float = 0.3e-15  # in to tia, from the inverter layout
    mid_bottom_plate: float = 0.05
    switch_wn: float = 2.0       # reset transmission gate, main devices
    switch_wp: float = 4.0
    switch_length: float = 0.13
    vga_w: float = 8.0           # input pair, each side
    vga_length: float = 0.25
    vga_tail: float = 30e-6      # each side
    vga_load_drop: float = 0.30  # I R_L at typical
    vga_a1_low: float = 0.4      # code 1 and code 15 at typical
    vga_a1_top: float = 1.8
    vga_switch_w: float = 4.0    # per unit
    vga_cascode: bool = True
    c_nc: float = 12e-15         # post-amplifier coupling, VGA drain, wiring
    dcloop_current: float = 10e-6
    pa_attenuation: float = 3.0
    pa_offset: float = 0.1       # bases restored to vpa minus this
    pa_tail: float = 40e-6
    pa_gain: float = 1.0         # from the bases to the differential output
    pa_tail_headroom: float = 0.15
    cmp_tail: float = 40e-6
    cmp_follower: float = 20e-6  # each follower
    cmp_gain: float = 6.0
    cmp_offset: float = 0.1      # preamplifier inputs at vpa minus this
    cmp_latch_average: float = 20e-6
    bias_current: float = 10e-6
    bias_legs: int = 6           # mirror reference legs of 10 uA
    pedestal_tia: float = 30e-3  # pedestal budget at tia


# INVERTER

def inverter(corner, design):
    memo = ("inverter", design.wn, design.wp, design.length, design.c_wire_int)
    if memo not in corner.cache:
        corner.cache[memo] = solve_inverter(corner, design)
    return corner.cache[memo]


def solve_inverter(corner, design):
    vdd, l = corner.vdd, design.length
    grid = np.linspace(0.25, vdd - 0.25, 4001)
    i_n = design.wn * mos(corner, "nmos", l, "diode", grid, "ids")
    i_p = design.wp * mos(corner, "pmos", l, "diode", vdd - grid, "ids")
    k = int(np.argmin(np.abs(np.log(i_n / i_p))))
    if k in (0, len(grid) - 1):
        raise TableError(f"no switching point for the inverter at {corner.name}")
    v = float(grid[k])

    def both(name):
        return (design.wn * mos(corner, "nmos", l, "diode", v, name)
                + design.wp * mos(corner, "pmos", l, "diode", vdd - v, name))

    gm, gds = float(both("gm")), float(both("gds"))
    c_f = float(both("cgdol") + both("cgd")) + design.c_wire_int
    c_gate = float(both("cgg") - both("cgd") + both("cgsol"))
    return {
        "vsw": v, "current": float(i_n[k]), "gm": gm, "gds": gds, "a0": gm / gds,
        "c_f": c_f, "c_gate": c_gate, "c_drain": float(both("cjd")),
        "sid": float(both("sid")), "sfl": float(both("sfl")),
    }


# RESET SWITCH

def reset_switch(corner, design, node):
    """On conductance of the transmission gate at the inverter's switching point, and the
    capacitance it hangs on each side (main device plus the half-size dummy)."""
    vdd, l = corner.vdd, design.switch_length
    g_on = (design.switch_wn * mos(corner, "nmos", l, "lin", vdd - node, "gds")
            + design.switch_wp * mos(corner, "pmos", l, "lin", node, "gds"))
    per_um_n = mos(corner, "nmos", l, "sat", 0.2, "cjd") + mos(corner, "nmos", l, "sat", 0.2, "cgdol")
    per_um_p = mos(corner, "pmos", l, "sat", 0.2, "cjd") + mos(corner, "pmos", l, "sat", 0.2, "cgdol")
    c_side = 2 * (design.switch_wn * per_um_n + design.switch_wp * per_um_p)
    charge_n = design.switch_wn * mos(corner, "nmos", l, "lin", vdd - node, "cgg") * (
        vdd - node - mos(corner, "nmos", l, "lin", vdd - node, "vth"))
    charge_p = design.switch_wp * mos(corner, "pmos", l, "lin", node, "cgg") * (
        node - abs(mos(corner, "pmos", l, "lin", node, "vth")))
    return {"g_on": float(g_on), "c_side": float(c_side),
            "charge_n": float(charge_n), "charge_p": float(charge_p)}


# VGA

def vga_bias(corner, design, typical):
    """Input device gm, load, source node and unit switch resistance at one corner. The
    floor at nc keeps 0.1 V for the input device and 0.1 V for its cascode."""
    l = design.vga_length
    vgs = vgs_for_current(corner, "nmos", l, "sat", design.vga_tail / design.vga_w)
    gm = design.vga_w * float(mos(corner, "nmos", l, "sat", vgs, "gm"))
    r_load = design.vga_load_drop / design.vga_tail * rppd_scale(corner, typical)
    source = inverter(corner, design)["vsw"] - vgs
    overdrive = min(corner.vdd - source, corner.vdd - 0.2)
    r_switch = 1 / (design.vga_switch_w * float(mos(corner, "nmos", 0.13, "lin", overdrive, "gds")))
    floor = source + 0.1 + (0.1 if design.vga_cascode else 0.0)
    return {"gm": gm, "r_load": r_load, "vgs": vgs, "source": source, "r_switch": r_switch,
            "nc": corner.vdd - design.vga_tail * r_load, "floor": floor}


def vga_segments(design, typical):
    memo = ("segments", design)
    if memo not in typical.cache:
        typical.cache[memo] = solve_segments(design, typical)
    return typical.cache[memo]


def solve_segments(design, typical):
    """Fixed units n0 and the unit resistance that put the gain at a1_low for code 1 and
    a1_top for code 15 at typical. Each unit has its own switch (held on for the fixed
    part), so the degeneration conductance is (n0 + code) / (R_unit + R_switch)."""
    bias = vga_bias(typical, design, typical)
    conductance = []
    for target in (design.vga_a1_low, design.vga_a1_top):
        room = bias["r_load"] - 2 * target / bias["gm"]
        if room <= 0:
            raise ValueError(f"gain {target} is beyond the pair's gm R_L / 2 = "
                             f"{bias['gm'] * bias['r_load'] / 2:.2f}")
        conductance.append(target / room)
    unit = (conductance[1] - conductance[0]) / 14
    fixed = conductance[0] / unit - 1
    if fixed < 0:
        raise ValueError("code 1 and code 15 gains are more than 15 units apart")
    return fixed, 1 / unit - bias["r_switch"]


def vga(corner, design, typical, code):
    """Gain magnitude of the degenerated pair at a code; code 0 turns the tails off."""
    if code == 0:
        return {"a1": 0.0}
    bias = vga_bias(corner, design, typical)
    fixed, r_unit = vga_segments(design, typical)
    r_unit *= rppd_scale(corner, typical)
    g_d = (fixed + code) / (r_unit + bias["r_switch"])
    a1 = bias["r_load"] * g_d / (1 + 2 * g_d / bias["gm"])
    return dict(bias, a1=a1, r_unit=r_unit, fixed_units=fixed)


# FRONT END

def front_end(corner, design, typical, code):
    """Every figure of the TIA, divider and VGA at one code."""
    memo = ("front_end", design, code)
    if memo not in corner.cache:
        corner.cache[memo] = solve_front_end(corner, design, typical, code)
    return corner.cache[memo]


def solve_front_end(corner, design, typical, code):
    inv = inverter(corner, design)
    switch = reset_switch(corner, design, inv["vsw"])
    gain = vga(corner, design, typical, code)
    scale = mim_scale(corner)
    c1, c2 = design.c1 * scale, design.c2 * scale
    c2 = c2 + design.mid_bottom_plate * (2 * c1 + c2)
    c_eq, c_sh = divider(c1, c2)
    a0, a1 = inv["a0"], gain["a1"]
    c_in = design.c_pd + inv["c_gate"] + design.c_wire_in + switch["c_side"]
    c_t = c_in + c_sh
    c_f = inv["c_f"]
    total = c_total(c_t, c_f, a0)
    c_m = c_m_magnitude(c_eq, c_sh, a0, a1)
    c_o = inv["c_drain"] + switch["c_side"] + design.c_wire_tia + vga_input_capacitance(corner, design, a1)
    tau, c_eff_nodal = settling(corner, design, inv, c_in, c_o, c1, c2, gain)
    result = {
        "code": code, "a0": a0, "a1": a1, "c_eq": c_eq, "c_sh": c_sh, "c_in": c_in, "c_t": c_t,
        "c_f": c_f, "c_o": c_o, "c_total": total, "c_m": c_m,
        "loop_gain": loop_gain(c_eq, a0, a1, total),
        "c_int_eff": eq2_c_int_eff(c_in, c_m, c_f, -a0),
        "c_int_eff_nodal": c_eff_nodal, "tau": tau, "inverter": inv, "switch": switch, "vga": gain,
    }
    return result


def vga_input_capacitance(corner, design, a1):
    """Input device gate as seen from tia: half its gate-source capacitance (the degenerated
    source follows), and its gate-drain overlap times the gain to the drain (about 1 under
    a cascode, A1 without)."""
    l, w = design.vga_length, design.vga_w
    vgs = vgs_for_current(corner, "nmos", l, "sat", design.vga_tail / w)
    c_gs = w * float(mos(corner, "nmos", l, "sat", vgs, "cgg") + mos(corner, "nmos", l, "sat", vgs, "cgsol"))
    c_gd = w * float(mos(corner, "nmos", l, "sat", vgs, "cgdol"))
    miller = 2.0 if design.vga_cascode else 1 + a1
    return 0.5 * c_gs + c_gd * miller


def settling(corner, design, inv, c_in, c_o, c1, c2, gain):
    """Nodal model of in, tia, nc and mid with the reset open. Returns the slowest time
    constant and the charge-to-voltage ratio at tia, which is C_int,eff by simulation."""
    nodes = 4  # in, tia, nc, mid
    cap = np.zeros((nodes, nodes))
    cond = np.zeros((nodes, nodes))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    branch(cap, 0, None, c_in)
    branch(cap, 0, 1, inv["c_f"])
    branch(cap, 1, None, c_o)
    branch(cap, 2, None, design.c_nc)
    branch(cap, 2, 3, c1)
    branch(cap, 3, 0, c1)
    branch(cap, 3, None, c2)
    cond[1, 0] += inv["gm"]
    branch(cond, 1, None, inv["gds"])
    if gain["a1"] > 0:
        branch(cond, 2, None, 1 / gain["r_load"])
        cond[2, 1] += gain["a1"] / gain["r_load"]
    else:
        branch(cond, 2, None, 1e-3)
    # mid has no DC path with the reset open; a tiny leak keeps the matrix regular
    branch(cond, 3, None, 1e-15)
    branch(cond, 0, None, 1e-15)
    poles = np.linalg.eigvals(-np.linalg.solve(cap, cond))
    if any(p.real > 1e3 for p in poles):
        return float("inf"), float("nan")
    signal = [p for p in poles if abs(p.real) > 1e3]
    tau = 1 / min(abs(p.real) for p in signal)

    # Final value of a charge step into in: s (G + sC)^-1 at an s far below the signal
    # poles and far above the leaks.
    s = 1e4
    charge = 1e-15
    final = s * np.linalg.solve(cond + s * cap, np.array([charge, 0, 0, 0]))
    return tau, charge / abs(final[1])


# RESET

def reset_residual(corner, design, typical, code=15):
    """Voltage left on in when reset has been closed for 0.2 tbit after an overload bit.
    During reset, mid is held, so in sees C1 as a plain capacitance and the negative
    capacitance is off. The inverter is taken small-signal, although tia starts far from
    its operating point."""
    fe = front_end(corner, design, typical, code)
    inv = fe["inverter"]
    headroom = corner.vdd - inv["vsw"] - 0.1
    charge = OVERLOAD * Q
    tia = min(charge / fe["c_int_eff"], headroom)
    overflow = max(0.0, charge - tia * fe["c_int_eff"])
    start = np.array([-tia / inv["a0"] - overflow / (fe["c_in"] + fe["c_f"] + fe["c_sh"]), tia])
    c1 = design.c1 * mim_scale(corner)
    c_in = fe["c_in"] + c1
    g_on = fe["switch"]["g_on"]
    cap = np.array([[c_in + fe["c_f"], -fe["c_f"]], [-fe["c_f"], fe["c_o"] + fe["c_f"]]])
    cond = np.array([[g_on, -g_on], [inv["gm"] - g_on, inv["gds"] + g_on]])
    state, tau = linear_response(cap, cond, start, T_RESET)
    return {"start_in": start[0], "start_tia": start[1], "residual": abs(state[0]),
            "r_on": 1 / g_on, "tau": tau}


def linear_response(cap, cond, start, time):
    """State of C dv/dt = -G v at a time from a start, and the slowest time constant."""
    values, vectors = np.linalg.eig(-np.linalg.solve(cap, cond))
    weights = np.linalg.solve(vectors, np.asarray(start, float))
    state = (vectors @ (weights * np.exp(values * time))).real
    decaying = [abs(v.real) for v in values if abs(v.real) > 1.0]
    return state, 1 / min(decaying)


def choose_switch(corner, design, typical, widths=np.arange(1.0, 12.01, 0.5)):
    """Smallest NMOS width (PMOS twice as wide) that meets the residual at this corner, or
    the widest tried, whose residual the reset table then shows."""
    for width in widths:
        trial = replace(design, switch_wn=float(width), switch_wp=float(2 * width))
        if reset_residual(corner, trial, typical)["residual"] <= RULES["reset_residual_max"]:
            return trial
    return replace(design, switch_wn=float(widths[-1]), switch_wp=float(2 * widths[-1]))


# NOISE

def cds_weight(f, tau, window=T_WINDOW):
    """CDS transfer squared times the single-pole bandwidth of the TIA."""
    return 4 * np.sin(np.pi * f * window) ** 2 / (1 + (2 * np.pi * f * tau) ** 2)


def enc_electrons(fe, corner, window=T_WINDOW):
    """Equation (4) with the CDS weighting, thermal and flicker of the inverter, in rms
    electrons. The charge is referred through 1/(2 pi f) of the integrator."""
    inv = fe["inverter"]
    c_noise = fe["c_in"] + fe["c_f"] - fe["c_m"]
    gamma = inv["sid"] / (4 * K_B * corner.temp_k * inv["gm"])
    f = np.logspace(3, 11.5, 4000)
    thermal_psd = eq4_current_noise_psd(f, gamma, fe["c_in"], fe["c_f"], fe["c_m"], inv["gm"], corner.temp_k)
    weight = cds_weight(f, fe["tau"], window) / (2 * np.pi * f) ** 2
    thermal = np.trapezoid(thermal_psd * weight, f)
    flicker_psd = inv["sfl"] / f * (2 * np.pi * f * c_noise / inv["gm"]) ** 2
    flicker = np.trapezoid(flicker_psd * weight, f)
    return {"thermal": math.sqrt(thermal) / Q, "flicker": math.sqrt(flicker) / Q, "gamma": gamma,
            "c_noise": c_noise}


# POST-AMPLIFIER

def pair_transfer(v_in, tail, r_e, temp_k):
    """Current steering of an emitter-degenerated npn pair, exponential devices."""
    vt = K_B * temp_k / Q
    split = []
    for v in np.atleast_1d(v_in):
        low, high = -1.0, 1.0
        for _ in range(80):
            x = (low + high) / 2
            i1, i2 = tail * (1 + x) / 2, tail * (1 - x) / 2
            error = vt * math.log(i1 / i2) + r_e * (i1 - i2) - v
            low, high = (low, x) if error > 0 else (x, high)
        split.append(tail * x)
    return np.array(split)


def linear_range(tail, r_e, temp_k, compression=0.05):
    """Largest input step whose incremental gain stays within the compression of the gain
    at balance."""
    v = np.linspace(0, tail * r_e * 1.2, 600)
    i = pair_transfer(v, tail, r_e, temp_k)
    gain = np.gradient(i, v)
    inside = np.nonzero(gain >= (1 - compression) * gain[0])[0]
    return float(v[inside[-1]])


def post_amp_emitter_resistor(design, fe_top, typical):
    """R_E that keeps twice the pedestal plus 1,500 electrons inside the linear range at
    the bases, at the corner with the largest swing."""
    needed = 2 * post_amp_input_swing(design, fe_top)
    for r_e in np.arange(1e3, 60e3, 250.0):
        if linear_range(design.pa_tail, r_e, typical.temp_k) >= needed:
            return float(r_e)
    raise ValueError("no emitter resistor up to 60 kOhm keeps the post-amplifier linear")


def post_amp_input_swing(design, fe):
    nc = fe["a1"] * (LINEAR_CHECK * Q / fe["c_int_eff"] + design.pedestal_tia)
    return nc / design.pa_attenuation


def post_amp(corner, design, typical, r_e_typical, fe):
    r_e = r_e_typical * rppd_scale(corner, typical)
    vbe, gm, _ = npn_at_current(corner, design.pa_tail / 2)
    vbe_full, _, _ = npn_at_current(corner, design.pa_tail)
    _, gm_typical, _ = npn_at_current(typical, design.pa_tail / 2)
    r_c = design.pa_gain * (r_e_typical + 1 / gm_typical) * rppd_scale(corner, typical)
    base = corner.vpa - design.pa_offset
    emitter = base - vbe
    swing_in = post_amp_input_swing(design, fe)
    tail_node = emitter - design.pa_tail / 2 * r_e - swing_in
    gain = r_c / (r_e + 1 / gm)
    collector = corner.vpa - design.pa_tail / 2 * r_c
    return {
        "r_e": r_e, "r_c": r_c, "vbe": vbe, "base": base, "emitter": emitter, "tail_node": tail_node,
        "gain": gain, "overall": gain / design.pa_attenuation, "collector": collector,
        "linear": linear_range(design.pa_tail, r_e, corner.temp_k), "swing_in": swing_in,
        "vce_off": design.pa_offset + vbe_full + design.pa_tail * r_e,
        "vce_on_min": collector - gain * 2 * swing_in - emitter,
    }


def post_amp_misses(pa, design):
    misses = []
    if pa["tail_node"] < design.pa_tail_headroom:
        misses.append("tail headroom")
    if pa["vce_off"] > 1.4:
        misses.append("off-side V_CE")
    if pa["vce_on_min"] < 0.3:
        misses.append("on-side saturation")
    if pa["linear"] < 2 * pa["swing_in"]:
        misses.append("linear range")
    return misses


# COMPARATOR

def comparator_levels(corner, design):
    """Preamplifier collector and follower output level at balance."""
    vt = K_B * corner.temp_k / Q
    drop = design.cmp_gain * vt   # I R_L per side for a differential gain of gm R_L
    collector = corner.vpa - drop
    vbe, _, _ = npn_at_current(corner, design.cmp_follower)
    return {"collector": collector, "follower": collector - vbe, "follower_vbe": vbe}


# CURRENTS

BUDGET = {"TIA": 0.35e-3, "VGA and DC loop": 0.40e-3, "post-amplifier": 0.35e-3,
          "CDS sampler": 0.05e-3, "comparator with followers": 0.45e-3,
          "bias distribution and ibias": 0.15e-3}


def currents(corner, design):
    inv = inverter(corner, design)
    return {
        "TIA": inv["current"],
        "VGA and DC loop": 2 * design.vga_tail + design.dcloop_current,
        "post-amplifier": design.pa_tail,
        "CDS sampler": 0.0,
        "comparator with followers": design.cmp_tail + 2 * design.cmp_follower + design.cmp_latch_average,
        "bias distribution and ibias": design.bias_current * (1 + design.bias_legs),
    }


# RULES

def weakest(values):
    """Corner with the least value, for rules with a lower bound."""
    return min(values.items(), key=lambda item: item[1])


def strongest(values):
    """Corner with the greatest value, for rules with an upper bound."""
    return max(values.items(), key=lambda item: item[1])


def holds(value, limit, bound):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        return False
    return value >= limit if bound == "min" else value <= limit


def loop_rules(by_corner, steps=tuple((k, k + 1) for k in range(1, 15))):
    """The sizing rules of the loop over a set of corners. by_corner maps a corner to
    {code: front_end result}. Returns rows of (rule, corner, value, limit, bound, holds)."""
    rows = []

    def add(rule, pick, values, limit, bound):
        corner, value = pick(values)
        rows.append((rule, corner, value, limit, bound, holds(value, limit, bound)))

    add("C_M magnitude at code 15", weakest, {c: r[15]["c_m"] for c, r in by_corner.items()},
        RULES["c_m_top_min"], "min")
    add("T at code 15", strongest, {c: r[15]["loop_gain"] for c, r in by_corner.items()},
        RULES["loop_gain_top_max"], "max")
    add("C_M magnitude at code 1", strongest, {c: r[1]["c_m"] for c, r in by_corner.items()},
        RULES["c_m_low_max"], "max")
    add("largest step between adjacent codes", strongest,
        {c: max(r[b]["c_m"] - r[a]["c_m"] for a, b in steps) for c, r in by_corner.items()},
        RULES["c_m_step_max"], "max")
    add("C_int,eff at the best code", strongest,
        {c: min(x["c_int_eff"] for x in r.values()) for c, r in by_corner.items()},
        RULES["c_int_eff_max"], "max")
    add("nc swing of a nominal one over its room", strongest,
        {c: nc_swing(r[15])["fraction"] for c, r in by_corner.items()},
        RULES["nc_room_fraction"], "max")
    add("settling time constant, every code", strongest,
        {c: max(x["tau"] for x in r.values()) for c, r in by_corner.items()},
        RULES["tau_max"], "max")
    return rows


def nc_swing(fe):
    """Swing of a nominal one at nc against the room down to the pair's saturation."""
    swing = NOMINAL_ONE * nc_swing_per_electron(fe["loop_gain"], fe["c_eq"])
    room = fe["vga"]["nc"] - fe["vga"]["floor"]
    return {"swing": swing, "room": room, "fraction": swing / room if room > 0 else float("inf")}


# SELECTION

# Rules that keep a binding row of the specification in reach after extraction.
GUARDS_BINDING_ROW = ("C_M magnitude at code 15", "T at code 15", "C_M magnitude at code 1", "C_int,eff at the best code")


def evaluate(tables, design, corners=LOCKED, codes=CODES):
    typical = tables["typical"]
    return {c: {k: front_end(tables[c], design, typical, k) for k in codes} for c in corners}


def choose_front_end(tables, base):
    """Inverter width, VGA pair width, load drop and top-code gain. Candidates are ranked by
    the number of missed rules that guard a binding row, then by the other missed rules
    (the settling rule aside), then by the worst settling time constant at code 15, then by
    the inverter current. The step rule is judged on the codes 1 to 2 and 14 to 15 here,
    where the steps are largest and smallest."""
    candidates = []
    grid = [(wn, vga_w, drop, round(float(a1_top), 2))
            for wn in (2.0, 3.0, 4.0) for vga_w in (4.0, 8.0, 12.0, 16.0)
            for drop in (0.30, 0.35, 0.40) for a1_top in np.arange(1.5, 2.51, 0.1)]
    for wn, vga_w, drop, a1_top in grid:
        design = replace(base, wn=wn, wp=2 * wn, vga_w=vga_w, vga_load_drop=drop, vga_a1_top=a1_top)
        try:
            result = evaluate(tables, design, codes=(1, 2, 14, 15))
        except ValueError:
            continue
        rules = loop_rules(result, steps=((1, 2), (14, 15)))
        guarding = sum(1 for row in rules if not row[5] and row[0] in GUARDS_BINDING_ROW)
        other = sum(1 for row in rules if not row[5] and row[0] not in GUARDS_BINDING_ROW
                    and not row[0].startswith("settling"))
        tau = max(result[c][15]["tau"] for c in LOCKED)
        current = max(inverter(tables[c], design)["current"] for c in LOCKED)
        candidates.append((guarding, other, tau, current, design, rules))
    if not candidates:
        raise ValueError("no front-end candidate could be evaluated")
    candidates.sort(key=lambda item: item[:4])
    best = {}
    for guarding, _, _, _, _, rules in candidates:
        if guarding:
            continue
        for name, _, value, _, bound, _ in rules:
            if name in GUARDS_BINDING_ROW:
                continue
            if name not in best or (value < best[name] if bound == "max" else value > best[name]):
                best[name] = value
    return {"design": candidates[0][4], "tried": len(candidates),
            "guarded": sum(1 for c in candidates if c[0] == 0), "best": best}


def sample_delay_for_rejection(fe, rejection_db=30.0):
    """Delay after rst falls that leaves the stated fraction of a charge step unsettled."""
    return fe["tau"] * math.log(10 ** (rejection_db / 20))


# REPORT

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=HERE, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "sizing", ":!sizing/report.md"], cwd=HERE,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes in sizing/" if dirty else "")


def fmt(value, scale=1.0, digits=2):
    if not math.isfinite(value):
        return "unstable"
    return f"{value * scale:.{digits}f}"


def build(tables):
    """Every choice and figure of the report, as data."""
    typical = tables["typical"]
    base = choose_switch(tables["slow_cold"], Design(), typical)
    choice = choose_front_end(tables, base)
    design = choose_switch(tables["slow_cold"], choice["design"], typical)
    if design != choice["design"]:
        choice = choose_front_end(tables, design)
        design = choice["design"]
    names = LOCKED + CROSSINGS
    result = evaluate(tables, design, names)
    top = max((result[c][15] for c in LOCKED), key=lambda fe: post_amp_input_swing(design, fe))
    r_e = post_amp_emitter_resistor(design, top, typical)
    return {
        "design": design, "choice": choice, "result": result,
        "rules_locked": loop_rules({c: result[c] for c in LOCKED}),
        "rules_crossing": loop_rules({c: result[c] for c in CROSSINGS}),
        "reset": {c: reset_residual(tables[c], design, typical) for c in names},
        "switch_fast": result["fast"][15]["switch"],
        "noise": {c: enc_electrons(result[c][15], tables[c]) for c in names},
        "post_amp": {c: post_amp(tables[c], design, typical, r_e, result[c][15]) for c in names},
        "comparator": {c: comparator_levels(tables[c], design) for c in names},
        "currents": {c: currents(tables[c], design) for c in names},
        "vga_segments": vga_segments(design, typical),
        "r_e": r_e, "tables": tables,
    }


def report(data):
    d, result, tables = data["design"], data["result"], data["tables"]
    names = LOCKED + CROSSINGS
    lines = []
    add = lines.append
    add("# Hand sizing report")
    add("")
    add(f"Written by sizing/firn_sizing.py from the tables in sizing/tables, at commit {commit()}.")
    add("The tables come from ngspice sweeps of the kit's devices. Every figure here is computed from them "
        "with the equations and nodal models of the sizing code, not from a circuit simulation. Crossing corners "
        "are printed, not held to the rules.")
    add("")

    add("## Sizes")
    add("")
    fixed, r_unit = data["vga_segments"]
    add("| Part | Choice |")
    add("|---|---|")
    add(f"| inverter | Wn {d.wn:g} um, Wp {d.wp:g} um, L {d.length:g} um |")
    add(f"| divider | C1 {d.c1 * 1e15:g} fF, C2 {d.c2 * 1e15:g} fF at typical MIM |")
    add(f"| reset switch | NMOS {d.switch_wn:g} um, PMOS {d.switch_wp:g} um, L {d.switch_length:g} um, "
        f"dummies half of each |")
    add(f"| VGA pair | W {d.vga_w:g} um, L {d.vga_length:g} um, {d.vga_tail * 1e6:g} uA per side, "
        f"{'cascoded' if d.vga_cascode else 'no cascode'} |")
    add(f"| VGA load | {d.vga_load_drop / d.vga_tail / 1e3:.2f} kOhm rppd ({d.vga_load_drop:g} V at typical) |")
    add(f"| VGA degeneration | unit {r_unit / 1e3:.2f} kOhm rppd with a {d.vga_switch_w:g} um switch, "
        f"{fixed:.2f} units always on, codes switch 1, 2, 4 and 8 units |")
    add(f"| post-amplifier | attenuation {d.pa_attenuation:g} before the bases, bases at vpa - {d.pa_offset:g} V, "
        f"tail {d.pa_tail * 1e6:g} uA, R_E {data['r_e'] / 1e3:.2f} kOhm, "
        f"R_C {data['post_amp']['typical']['r_c'] / 1e3:.2f} kOhm |")
    add("")

    add("## Front end per corner")
    add("")
    add("| Corner | vsw (V) | current (uA) | gm (mS) | abs(A0) | C_f (fF) | C_in (fF) | C_o (fF) | "
        "C_total (fF) | C_eq (fF) | C_sh (fF) |")
    add("|---|---|---|---|---|---|---|---|---|---|---|")
    for c in names:
        fe = result[c][15]
        inv = fe["inverter"]
        add(f"| {c} | {inv['vsw']:.3f} | {inv['current'] * 1e6:.1f} | {inv['gm'] * 1e3:.3f} | "
            f"{fe['a0']:.1f} | {fe['c_f'] * 1e15:.2f} | {fe['c_in'] * 1e15:.1f} | {fe['c_o'] * 1e15:.1f} | "
            f"{fe['c_total'] * 1e15:.0f} | {fe['c_eq'] * 1e15:.2f} | {fe['c_sh'] * 1e15:.1f} |")
    add("")

    for title, key, scale, digits in (("A1 per code", "a1", 1, 2), ("abs(C_M) per code (fF)", "c_m", 1e15, 1),
                                      ("Loop gain T per code", "loop_gain", 1, 3),
                                      ("C_int,eff per code (fF)", "c_int_eff", 1e15, 2),
                                      ("Settling time constant per code (ns)", "tau", 1e9, 2)):
        add(f"### {title}")
        add("")
        add("| Corner | " + " | ".join(str(k) for k in CODES) + " |")
        add("|---|" + "---|" * len(CODES))
        for c in names:
            add(f"| {c} | " + " | ".join(fmt(result[c][k][key], scale, digits) for k in CODES) + " |")
        add("")

    add("## Loop rules")
    add("")
    choice = data["choice"]
    add(f"The inverter width, VGA pair width, load drop and top-code gain were chosen from {choice['tried']} "
        f"candidates, of which {choice['guarded']} meet every rule that guards a binding row (the first four). "
        "Among those, the one with the least settling time constant at code 15 was taken. The best figure any "
        "of them reaches on the other rules is:")
    add("")
    for name, value in choice["best"].items():
        scale, unit = (1e15, " fF") if "C_M" in name or "step" in name else ((1e9, " ns") if "settling" in name else (1, ""))
        add(f"- {name}: {fmt(value, scale)}{unit}")
    add("")
    add("The step rule is judged here on codes 1 to 2 and 14 to 15 only; the tables below judge every step.")
    add("")
    for title, rows in (("Locked corners", data["rules_locked"]), ("Crossing corners (printed only)", data["rules_crossing"])):
        add(f"### {title}")
        add("")
        add("| Rule | Worst corner | Value | Limit | Result |")
        add("|---|---|---|---|---|")
        for rule, corner, value, limit, bound, ok in rows:
            unit, scale = ("fF", 1e15) if limit < 1e-12 and limit > 1e-16 else (("ns", 1e9) if limit < 1e-6 else ("", 1))
            sign = ">=" if bound == "min" else "<="
            add(f"| {rule} | {corner} | {fmt(value, scale)} {unit} | {sign} {fmt(limit, scale)} {unit} | "
                f"{'holds' if ok else 'MISSED'} |")
        add("")

    add("## TIA settling and the first sample")
    add("")
    add("The slowest pole of the nodal model (in, tia, nc and mid, reset open) sets how much of a charge "
        "placed just after rst falls is still to arrive at the first sample.")
    add("")
    add("| Corner | tau at code 15 (ns) | left at 2 ns | rejection at 2 ns (dB) | delay for 30 dB (ns) |")
    add("|---|---|---|---|---|")
    for c in names:
        fe = result[c][15]
        left = math.exp(-T_FIRST_SAMPLE / fe["tau"]) if math.isfinite(fe["tau"]) else 1.0
        add(f"| {c} | {fmt(fe['tau'], 1e9)} | {left * 100:.1f} % | {-20 * math.log10(left):.1f} | "
            f"{fmt(sample_delay_for_rejection(fe), 1e9, 1)} |")
    add("")

    add("## Reset")
    add("")
    add(f"Reset closed for {T_RESET * 1e9:g} ns after a {OVERLOAD:,}-electron bit at code 15; the limit on in is "
        f"{RULES['reset_residual_max'] * 1e6:g} uV.")
    add("")
    add("| Corner | R_on (kOhm) | start on in (mV) | start on tia (mV) | slowest tau (ns) | residual on in (uV) |")
    add("|---|---|---|---|---|---|")
    for c in names:
        r = data["reset"][c]
        add(f"| {c} | {r['r_on'] / 1e3:.2f} | {r['start_in'] * 1e3:.2f} | {r['start_tia'] * 1e3:.1f} | "
            f"{r['tau'] * 1e9:.3f} | {r['residual'] * 1e6:.2f} |")
    add("")
    sw = data["switch_fast"]
    c_eff = result["fast"][15]["c_int_eff"]
    net = sw["charge_n"] - sw["charge_p"]
    add(f"Channel charge at the fast corner, released half to each side when reset opens: NMOS "
        f"{sw['charge_n'] / 2 / Q:,.0f} electrons and PMOS {sw['charge_p'] / 2 / Q:,.0f} holes per side. The dummies "
        f"take up these halves to first order. Without them the net half-charge of "
        f"{abs(net) / 2 / Q:,.0f} electrons would step tia by {abs(net) / 2 / c_eff * 1e3:.0f} mV at code 15, "
        f"against the {d.pedestal_tia * 1e3:g} mV pedestal budget.")
    add("")

    add("## Noise")
    add("")
    add(f"Equation (4) with the CDS weighting over a {T_WINDOW * 1e9:g} ns window and the TIA's own bandwidth, "
        "at code 15. Only the inverter is counted; the other entries of the budget are carried as budgeted.")
    add("")
    add("| Corner | Gamma | C noise (fF) | thermal (e) | flicker (e) | with the rest of the budget (e) |")
    add("|---|---|---|---|---|---|")
    for c in names:
        n = data["noise"][c]
        total = math.sqrt(n["thermal"] ** 2 + n["flicker"] ** 2 + 20 ** 2 + 10 ** 2 + 30 ** 2)
        add(f"| {c} | {n['gamma']:.2f} | {n['c_noise'] * 1e15:.1f} | {n['thermal']:.0f} | {n['flicker']:.0f} | "
            f"{total:.0f} |")
    add("")
    add("Budget: TIA thermal 70, TIA flicker 30, VGA 20, reset 10, post-amplifier and later 30, 85 in quadrature.")
    add("")

    add("## Swing at code 15")
    add("")
    add("| Corner | tia DC (V) | tia swing (mV) | tia room (mV) | nc DC (V) | nc swing (mV) | nc room (mV) | "
        "base DC (V) | base swing (mV) | base linear (mV) | output DC (V) | output swing (mV) | follower (V) |")
    add("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for c in names:
        fe = result[c][15]
        pa = data["post_amp"][c]
        tia_swing = NOMINAL_ONE * Q / fe["c_int_eff"]
        nc = nc_swing(fe)
        base_swing = nc["swing"] / d.pa_attenuation
        add(f"| {c} | {fe['inverter']['vsw']:.3f} | {tia_swing * 1e3:.0f} | "
            f"{(tables[c].vdd - fe['inverter']['vsw'] - 0.1) * 1e3:.0f} | {fe['vga']['nc']:.3f} | "
            f"{nc['swing'] * 1e3:.0f} | {nc['room'] * 1e3:.0f} | {pa['base']:.3f} | {base_swing * 1e3:.0f} | "
            f"{pa['linear'] * 1e3:.0f} | {pa['collector']:.3f} | {pa['gain'] * base_swing * 1e3:.0f} | "
            f"{data['comparator'][c]['follower']:.3f} |")
    add("")

    add("## Post-amplifier")
    add("")
    add("| Corner | V_BE (V) | emitters (V) | tail node, lowest (V) | gain from bases | nc to output | "
        "off-side V_CE (V) | on-side V_CE, least (V) | Result |")
    add("|---|---|---|---|---|---|---|---|---|")
    for c in names:
        pa = data["post_amp"][c]
        add(f"| {c} | {pa['vbe']:.3f} | {pa['emitter']:.3f} | {pa['tail_node']:.3f} | {pa['gain']:.2f} | "
            f"{pa['overall']:.2f} | {pa['vce_off']:.2f} | {pa['vce_on_min']:.2f} | "
            f"{', '.join(post_amp_misses(pa, d)) or 'holds'} |")
    add("")
    add(f"The tail mirror needs {d.pa_tail_headroom:g} V at the lowest tail node, reached with twice the pedestal "
        "plus 1,500 electrons on the bases. The off-side V_CE is the overload case, with the other side carrying "
        "the whole tail, against the 1.4 V row. The on side must keep 0.3 V out of saturation.")
    add("")

    add("## Current")
    add("")
    add("| Block | Budget (mA) | " + " | ".join(names) + " |")
    add("|---|---|" + "---|" * len(names))
    for block, budget in BUDGET.items():
        add(f"| {block} | {budget * 1e3:.2f} | " + " | ".join(
            f"{data['currents'][c][block] * 1e3:.3f}" for c in names) + " |")
    add("| total | 1.75 | " + " | ".join(f"{sum(data['currents'][c].values()) * 1e3:.3f}" for c in names) + " |")
    add("")
    add("The inverter current follows the corner. Every other block is fed from the 10 uA ibias through mirrors "
        "and is given at its design current.")
    add("")

    add("## Model limits")
    add("")
    add("- Per-um device figures come from devices of two 1 um fingers in the tables. Drawn devices with other "
        "finger widths differ by a few percent in gm.")
    add("- The VGA is a transconductance into a resistive load with one pole. Its DC loop is not modelled, and "
        "the room at nc keeps 0.1 V for the input device and 0.1 V for its cascode.")
    add("- The reset model takes the inverter small-signal, although tia starts hundreds of millivolts from "
        "its operating point. The recovery bench, not this model, measures the recovery row.")
    add("- The noise counts the inverter only. At code 15 the negative capacitance over-compensates the input "
        "capacitance, so the capacitance of equation (4) is negative and the estimate is small there. The VGA, "
        "reset and later stages are carried at their budgets.")
    add("- The comparator follower level is the preamplifier collector at balance less one V_BE, with no "
        "load on the follower.")
    add("")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="FIRN hand sizing")
    parser.add_argument("--tables", default=str(HERE / "tables"))
    parser.add_argument("--report", default=str(HERE / "report.md"))
    args = parser.parse_args(argv)
    try:
        tables = read_tables(args.tables)
    except TableError as error:
        print(f"firn_sizing: {error}", file=sys.stderr)
        return 1
    data = build(tables)
    Path(args.report).write_text(report(data))
    missed = [row for row in data["rules_locked"] if not row[5]]
    for rule, corner, value, limit, bound, ok in missed:
        print(f"firn_sizing: missed at {corner}: {rule} = {value:.4g} against {limit:.4g}", file=sys.stderr)
    print(f"firn_sizing: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
