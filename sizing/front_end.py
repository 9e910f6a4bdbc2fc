import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from device_tables import LOCKED, TableError, mim_scale, mos, mos_range, rppd_scale, vgs_for_current
from schematic import SchematicError, sizes

Q = 1.602176634e-19
K_B = 1.380649e-23
CODES = range(1, 16)
SCHEMATIC = Path(__file__).resolve().parent.parent / "schematic" / "fe_core.spice"

# Bit timing at 50 Mbit/s, in seconds
TBIT = 20e-9
T_RESET = 0.2 * TBIT
T_FIRST_SAMPLE = 4e-9        # after rst falls, the default clamp_delay of the settle and cint benches
T_WINDOW = TBIT - T_RESET - T_FIRST_SAMPLE - 1e-9

# Probe charge of the settle bench: it starts two rst edges after rst starts to fall and lasts
# 100 ps, and the bench reads nc from the first sample to 1 ns before the bit ends, on a 50 ps
# grid, against the step at that last point.
CHARGE_START = 0.2e-9
CHARGE_WIDTH = 0.1e-9
T_FIRST_AFTER_CHARGE = T_FIRST_SAMPLE - CHARGE_START - CHARGE_WIDTH
T_SECOND_AFTER_CHARGE = TBIT - T_RESET - 1e-9 - CHARGE_START - CHARGE_WIDTH
WINDOW_GRID = 50e-12

# cm bench and sizing/attenuator.py measure the input capacitance at this frequency
BENCH_FREQUENCY = 25e6

# Charges, in electrons
NOMINAL_ONE = 1200
OVERLOAD = 5000
LINEAR_CHECK = 1500

# Limits of the loop rules. C_int,eff is sized to 4.5 fF against the 5 fF row, the same
# room for extraction that 105 fF and 0.75 leave against 100 fF and 0.8. The tails, the
# follower's source and the vb leg are held to 0.15 V, about the saturation voltage of the
# bias devices (0.154 V for the 1 um mirror unit, doc/primitives.md).
RULES = {
    "c_m_top_min": 105e-15,
    "loop_gain_top_max": 0.75,
    "c_m_low_max": 16e-15,
    "c_m_step_max": 10e-15,
    "nc_room_fraction": 0.5,
    "settle_db_min": 30.0,
    "reset_residual_max": 40e-6,
    "c_int_eff_max": 4.5e-15,
    "source_headroom_min": 0.15,
    "load_margin_min": 0.0,
}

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


# KIT AND LAYOUT FIGURES
# What the device tables do not hold. Each value names its source; only the MIM area and the
# rppd resistance follow the corner, through the tables' passive rows.
MIM_AREA = 1.5e-15           # F/um2, cmim_core in the kit's capacitors_mod.lib
MIM_EDGE = 0.04e-15          # F/um, same model
RPPD_SHEET = 260.0           # ohm, rsh_rppd at typical in the kit's cornerRES.lib
RPPD_HEAD = 35.0             # ohm um per contact head, the kit's rppd subcircuit
RPPD_DW = 0.012              # um of effective width, same subcircuit
RPPD_LHEAD = 0.86            # um, same subcircuit, for its parasitic
RPPD_AREA_CAP = 0.09e-15     # F/um2, same subcircuit
RPPD_EDGE_CAP = 0.025e-15    # F/um, same subcircuit

# The extracted default cap_divider (doc/primitives.md) holds 1 fF per unit above the drawn MIM,
# which does not follow the MIM corner, and 5.3 fF from nc and 3.0 fF from in to ground. With
# few C2 units, mid carries 5.2 fF plus 0.52 fF per C2 unit above C2's drawn MIM instead (same
# page, c2_units 2 to 8). The nc and in figures of the small arrays are not given there, so
# the default's are used. The same 1 fF is put on every other MIM of the layout estimate.
MIM_FRINGE = 1.0e-15
MID_FIXED = 5.2e-15
MID_PER_UNIT = 0.52e-15
DIVIDER_NC_SHUNT = 5.3e-15
DIVIDER_IN_SHUNT = 3.0e-15

# The tables sweep devices with the body on the source. A sqrt body law fitted to ngspice V_SG
# of sg13_lv_pmos (W 16 um, L 0.13 um, 30 uA, typical) at V_SB of 0.25 to 0.45 V stands in for
# the pair, cascodes and the vb replica, whose wells are on vdd. It is used at every corner.
PMOS_GAMMA = 0.28            # V^0.5
PMOS_PHI = 0.8               # V, 2 phi_F

# The follower's well sits on nc. A drawn well of lv_device pmos W 8 um in 4 fingers (23.7 um2,
# 19.5 um of edge) on the kit's ddnwpsub diode gives 12.6 fF at 0.8 V reverse (ngspice,
# typical); wider followers are scaled by their width.
WELL_CAP_PER_UM = 12.6e-15 / 8.0

# Junctions on the pair's sources, the attenuator switches and nc sit near their body's level,
# nearer the tables' linear sweep (V_DS 10 mV) than their saturated one (0.6 V), so the linear
# sweep's per-um drain junction stands for every strip there, source strips included.
JUNCTION_SWEEP = ("lin", 0.13, 0.6)

LOAD_PIECES = 4              # rppd_pair pieces in series on each side
REPLICA_PIECES = 8           # both sides of the vb replica's rppd_pair in series
DEGENERATION_PIECES = 4      # each side of the degeneration, both sides in parallel
ATTENUATOR_SWITCH_L = 0.13   # um, every unit's NMOS switch (sizing/attenuator.py)
LEAK = 1e-15                 # S on floating nodes, keeps the nodal matrix regular


# DESIGN

@dataclass(frozen=True)
class Design:
    # read from schematic/fe_core.spice (read_design), in um
    wn: float
    wp: float
    length: float
    inverter_fingers: int
    switch_wn: float             # reset transmission gate, main devices
    switch_wp: float
    switch_length: float
    c1_units: int                # cap_divider
    c2_units: int
    mim_unit: float
    mid_switch_wn: float         # transmission gate that clears mid
    mid_switch_wp: float
    mid_switch_length: float
    cc_units: int                # coupling from tia to g1
    cc_unit: float
    restore_wn: float            # restore switch on g1
    restore_wp: float
    restore_length: float
    vb_resistor_w: float         # vb replica: rppd_pair, both sides in series from vdd
    vb_resistor_l: float
    vb_w: float                  # its PMOS diode, well on vdd
    vb_length: float
    vb_leg_w: float              # NMOS leg on ibias that sinks the replica's current
    vb_leg_length: float
    vb_cap_units: int
    vb_cap_unit: float
    attenuator: tuple            # (side, foot or None, switch width) of units 1 to 15
    vga_w: float                 # PMOS input pair, each side
    vga_length: float
    vga_fingers: int
    cascode_w: float
    cascode_length: float
    cascode_fingers: int
    load_w: float                # rppd_pair, four pieces a side
    load_l: float
    tail_diode_w: float          # pbt, the reference unit of the side-1 tail mirror
    tail_diode_fingers: int
    tail_ratio: float
    tail_w: float                # each tail
    tail_length: float
    degeneration_w: float        # rppd_pair, both sides in parallel between the sources
    degeneration_l: float
    follower_w: float            # PMOS follower on nc, well on its source
    follower_length: float
    follower_source_ref_w: float     # pb diode of the mirror that feeds the follower
    follower_source_length: float
    follower_source_ratio: float
    follower_source_fingers: int
    hold_units: int              # g2 hold capacitor, to vss
    hold_unit: float
    ota_w: float                 # DC loop amplifier input, its gates on nl1 and nl2
    ota_length: float
    ota_mirror_w: float
    ota_mirror_length: float
    ota_tail_w: float            # on pb, cut outside rst
    ota_tail_length: float
    bias_ref_w: float            # ibias diode and the pb leg of its mirror
    bias_ref_length: float
    pb_ratio: float
    pbt_leg_w: float             # NMOS leg on ibias that feeds pbt
    # not drawn in fe_core
    c_pd: float = 33e-15
    c_wire_in: float = 4e-15
    c_wire_tia: float = 3e-15
    c_wire_int: float = 0.3e-15  # in to tia, from the inverter layout
    c_wire_g1: float = 3e-15     # g1 runs to the 15 attenuator units
    c_wire_source: float = 1e-15     # each pair source
    c_wire_nl1: float = 2e-15
    c_wire_nc: float = 3e-15
    c_attenuator: float = 10e-15     # post-amplifier input on nc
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
    bias_current: float = 10e-6  # ibias
    other_bias_legs: int = 4     # mirror legs of 10 uA for the rest of the chain
    pedestal_tia: float = 30e-3  # pedestal budget at tia
    layout: bool = True          # False drops what only the layout adds (schematic_level)


def read_design(path=SCHEMATIC, **others):
    """The drawn fe_core as a Design; others set what the schematic does not draw."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    return Design(**sizes(path.read_text()), **others)


def schematic_level(design):
    """The design as the schematic benches see it: no MIM fringe, no extracted divider or well
    parasitic and no wiring."""
    return replace(design, layout=False, c_wire_in=0.0, c_wire_tia=0.0, c_wire_int=0.0, c_wire_g1=0.0,
                   c_wire_source=0.0, c_wire_nl1=0.0, c_wire_nc=0.0)


def bias_currents(design):
    """Currents of the fe_core mirrors from ibias, at their width ratios. The loop amplifier's
    tail is longer than the pb diode, so its figure is a W/L ratio and only an estimate."""
    ibias = design.bias_current
    pb = ibias * design.pb_ratio
    pbt = ibias * design.pbt_leg_w / design.bias_ref_w
    return {
        "ibias": ibias, "pb": pb, "pbt": pbt,
        "vb": ibias * design.vb_leg_w / design.bias_ref_w,
        "tail": pbt * design.tail_ratio,
        "follower": pb * design.follower_source_ratio,
        "dcloop": pb * (design.ota_tail_w / design.ota_tail_length)
        / (design.follower_source_ref_w / design.follower_source_length),
    }


# PASSIVES

def mim(corner, units, unit, layout=True):
    """A bank of square cap_cmim units, with the drawn fringe unless at schematic level."""
    drawn = MIM_AREA * unit * unit + MIM_EDGE * 4 * unit
    return units * (drawn * mim_scale(corner) + (MIM_FRINGE if layout else 0.0))


def rppd_piece(length, width):
    """One rppd piece at typical, ohms."""
    return RPPD_SHEET * length / (width + RPPD_DW) + 2 * RPPD_HEAD / width


def rppd_piece_cap(length, width):
    """Parasitic of one piece to the substrate, both ends together."""
    return (RPPD_AREA_CAP * (length + RPPD_LHEAD) * width
            + 2 * RPPD_EDGE_CAP * (length + RPPD_LHEAD + width))


def load_resistance(design):
    return LOAD_PIECES * rppd_piece(design.load_l, design.load_w)


def degeneration_resistance(design):
    return DEGENERATION_PIECES * rppd_piece(design.degeneration_l, design.degeneration_w) / 2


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


# SWITCHES

def transmission_gate(corner, wn, wp, length, node):
    memo = ("transmission_gate", wn, wp, length, node)
    if memo not in corner.cache:
        corner.cache[memo] = solve_transmission_gate(corner, wn, wp, length, node)
    return corner.cache[memo]


def solve_transmission_gate(corner, wn, wp, length, node):
    """On conductance of a transmission gate at a node voltage, and the capacitance it hangs
    on each side (main device plus the half-size dummy)."""
    vdd = corner.vdd
    # A PMOS below the sweep's least V_SG (vb at slow_cold) is taken at that least value, which
    # adds well under 1 % to the NMOS.
    p_vsg = max(node, mos_range(corner, "pmos", length, "lin")[0])
    g_on = (wn * mos(corner, "nmos", length, "lin", vdd - node, "gds")
            + wp * mos(corner, "pmos", length, "lin", p_vsg, "gds"))
    c_side = switch_side(corner, wn, wp, length)
    charge_n = wn * mos(corner, "nmos", length, "lin", vdd - node, "cgg") * (
        vdd - node - mos(corner, "nmos", length, "lin", vdd - node, "vth"))
    charge_p = wp * mos(corner, "pmos", length, "lin", p_vsg, "cgg") * max(
        node - abs(mos(corner, "pmos", length, "lin", p_vsg, "vth")), 0.0)
    return {"g_on": float(g_on), "c_side": float(c_side),
            "charge_n": float(charge_n), "charge_p": float(charge_p)}


def switch_side(corner, wn, wp, length):
    """Capacitance an open transmission gate with half-size dummies hangs on each side."""
    per_um_n = mos(corner, "nmos", length, "sat", 0.2, "cjd") + mos(corner, "nmos", length, "sat", 0.2, "cgdol")
    per_um_p = mos(corner, "pmos", length, "sat", 0.2, "cjd") + mos(corner, "pmos", length, "sat", 0.2, "cgdol")
    return float(2 * (wn * per_um_n + wp * per_um_p))


def reset_switch(corner, design, node):
    return transmission_gate(corner, design.switch_wn, design.switch_wp, design.switch_length, node)

# VGA

def body_shift(v_sb):
    """Rise of the PMOS threshold magnitude with its source below the well."""
    return PMOS_GAMMA * (math.sqrt(PMOS_PHI + max(v_sb, 0.0)) - math.sqrt(PMOS_PHI))


def body_ratio(v_sb):
    """g_mb / g_m of a PMOS with its source below the well."""
    return PMOS_GAMMA / (2 * math.sqrt(PMOS_PHI + max(v_sb, 0.0)))


def pmos_source_below_well(corner, length, current_per_um, gate, mode="sat"):
    """Source voltage of a PMOS with its well on vdd, and its V_SG without the body effect
    (the table's own bias)."""
    vsg = vgs_for_current(corner, "pmos", length, mode, current_per_um)
    source = gate + vsg
    for _ in range(40):
        source = gate + vsg + body_shift(corner.vdd - source)
    return source, vsg


def junction(corner, device="pmos"):
    """Drain junction per um of width at a small reverse bias."""
    mode, length, vgs = JUNCTION_SWEEP
    return float(mos(corner, device, length, mode, vgs, "cjd"))


def pmos_at(corner, width, length, current):
    """gds, overlap per um and V_SG of a PMOS in saturation with its source on its well."""
    vsg = vgs_for_current(corner, "pmos", length, "sat", current / width)
    return {"gds": width * float(mos(corner, "pmos", length, "sat", vsg, "gds")),
            "gm": width * float(mos(corner, "pmos", length, "sat", vsg, "gm")),
            "overlap": float(mos(corner, "pmos", length, "sat", vsg, "cgdol")), "vsg": vsg}


def vga_bias(corner, design, typical):
    # The attenuator does not move the bias, so designs that differ only there share it.
    memo = ("vga_bias", replace(design, attenuator=()))
    if memo not in corner.cache:
        corner.cache[memo] = solve_vga_bias(corner, design, typical)
    return corner.cache[memo]


def replica(corner, design, typical):
    """vb from its replica: the tail's drop on rppd below vdd, then a PMOS diode at about the
    pair's current density with the same source-to-well voltage."""
    vdd = corner.vdd
    current = bias_currents(design)["vb"]
    r_replica = REPLICA_PIECES * rppd_piece(design.vb_resistor_l, design.vb_resistor_w) * rppd_scale(corner, typical)
    top = vdd - current * r_replica
    vsg = vgs_for_current(corner, "pmos", design.vb_length, "diode", current / design.vb_w)
    return {"vb": top - vsg - body_shift(vdd - top), "replica_top": top, "r_replica": r_replica,
            "current": current}


def solve_vga_bias(corner, design, typical):
    """Operating point of the PMOS pair, its tails, cascodes and load, and the follower on nc,
    with the inputs restored to vb and the pair balanced by the DC loop."""
    vdd = corner.vdd
    currents = bias_currents(design)
    tail = currents["tail"]
    rep = replica(corner, design, typical)
    vb = rep["vb"]
    cj = junction(corner)

    # pair
    l, w = design.vga_length, design.vga_w
    source, vsg = pmos_source_below_well(corner, l, tail / w, vb)

    def pair(name):
        return w * float(mos(corner, "pmos", l, "sat", vsg, name))

    gm = pair("gm")
    c_gs = pair("cgg") - pair("cgd") + pair("cgsol")
    c_gd = pair("cgd") + pair("cgdol")
    # Both end dummies of lv_pair_pmos have their strips on s1, gates on vdd.
    pair_dummies = 2 * 2 * w / design.vga_fingers * (cj + pair("cgdol") / w)

    # tails, gates on pbt; the side-1 mirror's two dummies have both strips on s1
    tails = pmos_at(corner, design.tail_w, design.tail_length, tail)
    tail_side = design.tail_w * (cj + tails["overlap"])
    tail_dummies = 2 * 2 * design.tail_diode_w / design.tail_diode_fingers * (cj + tails["overlap"])

    # degeneration, both sides of an rppd_pair in parallel, its parasitic split between the ends
    r_degeneration = degeneration_resistance(design) * rppd_scale(corner, typical)
    c_degeneration = 2 * DEGENERATION_PIECES * rppd_piece_cap(design.degeneration_l, design.degeneration_w)
    c_s2 = tail_side + w * cj + design.c_wire_source + c_degeneration / 2
    c_s1 = c_s2 + tail_dummies + pair_dummies

    # cascodes, gates on vss; between them and the pair sit the pair's drains and the
    # cascodes' end dummies
    lc = design.cascode_length
    drain, vsg_cascode = pmos_source_below_well(corner, lc, tail / design.cascode_w, 0.0)

    def cascode(name):
        return design.cascode_w * float(mos(corner, "pmos", lc, "sat", vsg_cascode, name))

    gm_cascode = cascode("gm")
    c_cascode = cascode("cjd") + cascode("cgdol") + cascode("cgd")
    cascode_dummies = 2 * 2 * design.cascode_w / design.cascode_fingers * (cj + cascode("cgdol") / design.cascode_w)
    c_drain = (pair("cjd") + cascode("cjd") + cascode("cgg") - cascode("cgd") + cascode("cgsol")
               + cascode_dummies)

    # load
    r_load = load_resistance(design) * rppd_scale(corner, typical)
    c_load = LOAD_PIECES * rppd_piece_cap(design.load_l, design.load_w)
    nl = tail * r_load

    # follower and its source, a mirror output whose two dummies sit on nc
    lf, wf, follower_current = design.follower_length, design.follower_w, currents["follower"]
    vsg_follower = vgs_for_current(corner, "pmos", lf, "sat", follower_current / wf)

    def follower(name):
        return wf * float(mos(corner, "pmos", lf, "sat", vsg_follower, name))

    gm_follower, gds_follower = follower("gm"), follower("gds")
    c_follower_gs = follower("cgg") - follower("cgd") + follower("cgsol")
    c_follower_gd = follower("cgd") + follower("cgdol")
    c_follower_well = (WELL_CAP_PER_UM * wf if design.layout else 0.0) + follower("cjd")
    feed_w = design.follower_source_ref_w * design.follower_source_ratio
    feed = pmos_at(corner, feed_w, design.follower_source_length, follower_current)
    feed_strips = feed_w + 2 * 2 * design.follower_source_ref_w / design.follower_source_fingers
    c_source = feed_strips * (cj + feed["overlap"])
    g_out = gds_follower + feed["gds"]
    nc = nl + vsg_follower

    # loop amplifier input on each load node; its tail is cut during integration
    lo = design.ota_length
    c_ota = design.ota_w * float(mos(corner, "pmos", lo, "sat", 0.2, "cgg")
                                 + mos(corner, "pmos", lo, "sat", 0.2, "cgsol")
                                 + mos(corner, "pmos", lo, "sat", 0.2, "cgdol"))

    # g1
    restore = transmission_gate(corner, design.restore_wn, design.restore_wp, design.restore_length, vb)
    c_c = mim(corner, design.cc_units, design.cc_unit, design.layout)

    bias = {
        "vb": vb, "replica_top": rep["replica_top"], "r_replica": rep["r_replica"], "tail_current": tail,
        "source": source, "vsg": source - vb, "eta": body_ratio(vdd - source), "gm": gm,
        "gds": pair("gds"), "gds_tail": tails["gds"], "vdsat": 2 * tail / gm, "c_gs": c_gs, "c_gd": c_gd,
        "c_s1": c_s1, "c_s2": c_s2, "c_tail": tail_side, "c_pair_source": w * cj,
        "r_degeneration": r_degeneration, "c_degeneration": c_degeneration,
        "drain": drain, "gm_cascode": gm_cascode, "eta_cascode": body_ratio(vdd - drain), "gds_cascode": cascode("gds"),
        "vdsat_cascode": 2 * tail / gm_cascode, "c_cascode": c_cascode, "c_drain": c_drain,
        "r_load": r_load, "c_load": c_load, "nl": nl,
        "vsg_follower": vsg_follower, "gm_follower": gm_follower, "g_out": g_out,
        "a_follower": gm_follower / (gm_follower + g_out), "nc": nc,
        "c_follower_gs": c_follower_gs, "c_follower_gd": c_follower_gd, "c_follower_well": c_follower_well,
        "c_source": c_source, "c_ota": c_ota,
        "c_restore": restore["c_side"], "c_c": c_c,
        "tail_vsd": vdd - source, "source_vsd": vdd - nc, "vb_leg": vb,
        "room": tail * r_load * gm_follower / (gm_follower + g_out),
    }
    bias["dc"] = vga_dc(bias)
    return bias


def vga_stamps(gain):
    """Small-signal conductances of the pair, its tails, cascodes and loads as (row, column,
    value) by node name. Each PMOS has its well on vdd and carries g_m, g_mb and g_ds from its
    source to its drain. g2 and the cascode gates are AC ground, and so is a gate given as None."""
    stamps = []

    def device(gate, source, drain, gm, eta, gds):
        for node, sign in ((source, 1), (drain, -1)):
            stamps.append((node, source, sign * (gm * (1 + eta) + gds)))
            stamps.append((node, drain, -sign * gds))
            if gate:
                stamps.append((node, gate, -sign * gm))

    device("g1", "s1", "d1", gain["gm"], gain["eta"], gain.get("gds", 0.0))
    device(None, "s2", "d2", gain["gm"], gain["eta"], gain.get("gds", 0.0))
    for side in ("1", "2"):
        device(None, "d" + side, "nl" + side, gain["gm_cascode"], gain.get("eta_cascode", 0.0),
               gain.get("gds_cascode", 0.0))
        stamps.append(("s" + side, "s" + side, gain.get("gds_tail", 0.0)))
        stamps.append(("nl" + side, "nl" + side, 1 / gain["r_load"]))
    return stamps


VGA_NODES = ("s1", "s2", "d1", "d2", "nl1", "nl2")


def vga_dc(bias):
    """DC solution of the VGA's nodes for 1 V on g1 with no degeneration, and their response
    to 1 A from s2 into s1."""
    index = {name: k for k, name in enumerate(VGA_NODES)}
    cond = np.zeros((len(VGA_NODES), len(VGA_NODES)))
    drive = np.zeros(len(VGA_NODES))
    for row, column, value in vga_stamps(bias):
        if column == "g1":
            drive[index[row]] -= value
        else:
            cond[index[row], index[column]] += value
    across = np.zeros(len(VGA_NODES))
    across[index["s1"]], across[index["s2"]] = 1.0, -1.0
    return np.linalg.solve(cond, drive), np.linalg.solve(cond, across)


def pair_gain(bias, design, g_d, c_attenuator=0.0):
    """Transconductance of the degenerated pair from g1 into nl1, the capacitance on g1 and
    the coupling from tia, from the DC solution of the VGA's nodes with g1 at 1 V. The sources
    follow g1 in part and the pair's drains move against it, so the gate-source capacitance
    loads g1 by what the sources leave and the gate-drain capacitance by the Miller factor.
    c_attenuator is what the gain code hangs on g1 at low frequency."""
    index = {name: k for k, name in enumerate(VGA_NODES)}
    base, across = bias["dc"] if "dc" in bias else vga_dc(bias)
    # g_d between the sources is a rank-one change of the undegenerated solution
    s1, s2 = index["s1"], index["s2"]
    v = base - g_d * (base[s1] - base[s2]) / (1 + g_d * (across[s1] - across[s2])) * across
    follow, miller, a_pair = float(v[index["s1"]]), float(v[index["d1"]]), -float(v[index["nl1"]])
    c_g1 = (bias["c_gs"] * (1 - follow) + bias["c_gd"] * (1 - miller) + bias["c_restore"]
            + design.c_wire_g1 + c_attenuator)
    c_c = bias["c_c"]
    a_cc = c_c / (c_c + c_g1)
    a1 = a_cc * a_pair * bias["a_follower"]
    return {"g_pair": a_pair / bias["r_load"], "follow": follow, "miller": miller, "c_g1": c_g1, "c_c": c_c,
            "a_cc": a_cc, "a_pair": a_pair, "a1": a1}


# GAIN-CODE ATTENUATOR

def attenuator_switch(corner):
    """Per-um figures of the units' NMOS switches: on conductance and half the channel with the
    gate at vdd, and a drain or source strip (junction and overlap). The tables stop below
    vdd at slow and fast and start at 0.2 V, so the on switch is read at the table's top and the
    off strip's overlap at its least V_GS."""
    memo = ("attenuator_switch",)
    if memo not in corner.cache:
        low, high = mos_range(corner, "nmos", ATTENUATOR_SWITCH_L, "lin")
        on = min(corner.vdd, high)

        def lin(vgs, name):
            return float(mos(corner, "nmos", ATTENUATOR_SWITCH_L, "lin", vgs, name))

        corner.cache[memo] = {"g_on": lin(on, "gds"), "channel": lin(on, "cgg") / 2,
                              "strip": junction(corner, "nmos") + lin(low, "cgdol"), "vgs_on": on}
    return corner.cache[memo]


def attenuator_network(corner, design, code):
    """Each unit as its MIM from g1 to u, the switch from u to vss (or to w for a unit split in
    two MIMs, whose second MIM runs from w to vss), and the strips on u and w. Code k takes
    units 1 to k off g1, so their switches are open. The split units' end dummies have both
    strips on w."""
    switch = attenuator_switch(corner)
    network = []
    for k, (side, foot, switch_w) in enumerate(design.attenuator, 1):
        on = k > code
        channel = switch_w * switch["channel"] if on else 0.0
        unit = {"c_top": mim(corner, 1, side, design.layout), "c_u": switch_w * switch["strip"] + channel,
                "g_switch": switch_w * switch["g_on"] if on else 0.0, "split": foot is not None, "c_w": 0.0}
        if foot is not None:
            unit["c_w"] = mim(corner, 1, foot, design.layout) + 3 * switch_w * switch["strip"] + channel
        network.append(unit)
    return network


def series(a, b):
    return a * b / (a + b)


def attenuator_load(network):
    """Capacitance the units hang on g1 at low frequency, where a closed switch is a short."""
    total = 0.0
    for unit in network:
        if not unit["g_switch"]:
            total += series(unit["c_top"], unit["c_u"])
        elif unit["split"]:
            total += series(unit["c_top"], unit["c_u"] + unit["c_w"])
        else:
            total += unit["c_top"]
    return total


def vga(corner, design, typical, code):
    """Gain magnitude from tia to nc at a code, the attenuator's network and the degeneration;
    code 0 turns the tails off."""
    bias = vga_bias(corner, design, typical)
    network = attenuator_network(corner, design, code)
    c_units = attenuator_load(network)
    g_d = 1 / bias["r_degeneration"]
    if code == 0:
        gain = {"a1": 0.0, "g_pair": 0.0, "c_g1": bias["c_restore"] + design.c_wire_g1 + c_units, "a_cc": 0.0}
    else:
        gain = pair_gain(bias, design, g_d, c_units)
    return dict(bias, g_d=g_d, attenuator=network, c_units=c_units, **gain)


# FRONT END

def divider_figures(corner, design):
    """C1, C2 with the mid switch, and the plan's C_eq and C_sh."""
    memo = ("divider", design.c1_units, design.c2_units, design.mim_unit, design.mid_switch_wn,
            design.mid_switch_wp, design.mid_switch_length, design.layout)
    if memo not in corner.cache:
        corner.cache[memo] = solve_divider(corner, design)
    return dict(corner.cache[memo])


def solve_divider(corner, design):
    c1 = mim(corner, design.c1_units, design.mim_unit, design.layout)
    drawn_c2 = mim(corner, design.c2_units, design.mim_unit, layout=False)
    c_mid_switch = switch_side(corner, design.mid_switch_wn, design.mid_switch_wp, design.mid_switch_length)
    c_mid = MID_FIXED + MID_PER_UNIT * design.c2_units if design.layout else 0.0
    c2 = drawn_c2 + c_mid + c_mid_switch
    c_eq, c_sh = divider(c1, c2)
    return {"c1": c1, "c2": c2, "c2_drawn": drawn_c2, "c_mid_switch": c_mid_switch, "c_eq": c_eq, "c_sh": c_sh}


def front_end(corner, design, typical, code):
    """Every figure of the TIA, divider and VGA at one code, settling included."""
    memo = ("front_end", design, code)
    if memo not in corner.cache:
        result = dict(figures(corner, design, typical, code))
        result.update(settling(result["inverter"], result["vga"], result["nodes"]))
        corner.cache[memo] = result
    return corner.cache[memo]


def figures(corner, design, typical, code):
    """The figures of one code that need no time response."""
    memo = ("figures", design, code)
    if memo not in corner.cache:
        corner.cache[memo] = solve_front_end(corner, design, typical, code)
    return corner.cache[memo]


def solve_front_end(corner, design, typical, code):
    inv = inverter(corner, design)
    switch = reset_switch(corner, design, inv["vsw"])
    gain = vga(corner, design, typical, code)
    div = divider_figures(corner, design)
    c_eq, c_sh = div["c_eq"], div["c_sh"]
    a0, a1 = inv["a0"], gain["a1"]
    # the divider's terminal shunts come with the layout only
    in_shunt, nc_shunt = (DIVIDER_IN_SHUNT, DIVIDER_NC_SHUNT) if design.layout else (0.0, 0.0)
    c_in = design.c_pd + inv["c_gate"] + design.c_wire_in + switch["c_side"] + in_shunt
    c_t = c_in + c_sh
    c_f = inv["c_f"]
    total = c_total(c_t, c_f, a0)
    c_m = c_m_magnitude(c_eq, c_sh, a0, a1)
    c_o = inv["c_drain"] + switch["c_side"] + design.c_wire_tia
    c_nl2 = gain["c_cascode"] + gain["c_ota"] + gain["c_load"] / 3 + design.c_wire_nl1
    c_nl1 = c_nl2 + gain["c_follower_gd"]
    c_nc = nc_shunt + design.c_attenuator + gain["c_follower_well"] + gain["c_source"] + design.c_wire_nc
    nodes = {"c_in": c_in, "c_f": c_f, "c_o": c_o, "c1": div["c1"], "c2": div["c2"],
             "c_c": gain["c_c"], "c_g1": gain["c_restore"] + design.c_wire_g1, "c_gs": gain["c_gs"],
             "c_gd": gain["c_gd"], "c_s1": gain["c_s1"], "c_s2": gain["c_s2"], "c_d": gain["c_drain"],
             "c_nl1": c_nl1, "c_nl2": c_nl2,
             "c_follower_gs": gain["c_follower_gs"], "c_nc": c_nc}
    result = {
        "code": code, "a0": a0, "a1": a1, "c_eq": c_eq, "c_sh": c_sh, "c_in": c_in, "c_t": c_t,
        "c_f": c_f, "c_o": c_o, "c_c": nodes["c_c"], "c_g1": gain["c_g1"], "c_nl1": c_nl1, "c_nc": c_nc,
        "c1": div["c1"], "c2": div["c2"], "c_total": total, "c_m": c_m,
        "loop_gain": loop_gain(c_eq, a0, a1, total),
        "c_int_eff": eq2_c_int_eff(c_in, c_m, c_f, -a0),
        "inverter": inv, "switch": switch, "vga": gain, "nodes": nodes,
    }
    result["headroom"] = vga_headroom(corner, gain, result)
    return result


def vga_headroom(corner, gain, fe):
    """Source-drain voltages of the VGA at the peak of a nominal one. tia rises, so g1 and the
    pair's sources rise and the tails lose room, while the side-2 load node rises towards
    its cascode. The pair and cascodes are judged against their saturation voltage (2 I / gm),
    the vb leg by its drain at vb."""
    g1 = gain["a_cc"] * NOMINAL_ONE * Q / fe["c_int_eff"] if fe["a1"] else 0.0
    tail = gain["tail_vsd"] - gain.get("follow", 0.0) * g1
    pair = gain["source"] - gain["drain"] - gain["vdsat"]
    cascode = gain["drain"] - (gain["nl"] + gain.get("a_pair", 0.0) * g1) - gain["vdsat_cascode"]
    return {"tail": tail, "follower_source": gain["source_vsd"], "vb_leg": gain["vb_leg"], "pair": pair,
            "cascode": cascode, "least_source": min(tail, gain["source_vsd"], gain["vb_leg"]),
            "load": min(pair, cascode)}


# SETTLING

NODES = ("in", "tia", "g1", "nc", "mid") + VGA_NODES


def nodal_network(inv, gain, nodes):
    """Capacitance and conductance matrices of in, tia, g1, nc, mid and the VGA's nodes with
    the reset open, followed by the attenuator's unit nodes (u, and w of a split unit). The
    follower is a transconductance from nl1 into nc."""
    index = {name: k for k, name in enumerate(NODES)}
    IN, TIA, G1, NC, MID = range(5)
    S1, S2, D1, D2, NL1, NL2 = (index[name] for name in VGA_NODES)
    units = gain["attenuator"]
    size = len(NODES) + sum(2 if unit["split"] else 1 for unit in units)
    cap = np.zeros((size, size))
    cond = np.zeros((size, size))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    branch(cap, IN, None, nodes["c_in"])
    branch(cap, IN, TIA, nodes["c_f"])
    branch(cap, TIA, None, nodes["c_o"])
    branch(cap, TIA, G1, nodes["c_c"])
    branch(cap, G1, None, nodes["c_g1"])
    branch(cap, G1, S1, nodes["c_gs"])
    branch(cap, G1, D1, nodes["c_gd"])
    branch(cap, S1, None, nodes["c_s1"])
    branch(cap, S2, None, nodes["c_s2"])
    branch(cap, D1, None, nodes["c_d"])
    branch(cap, D2, None, nodes["c_d"] + nodes["c_gd"])
    branch(cap, NL1, None, nodes["c_nl1"])
    branch(cap, NL2, None, nodes["c_nl2"])
    branch(cap, NL1, NC, nodes["c_follower_gs"])
    branch(cap, NC, None, nodes["c_nc"])
    branch(cap, NC, MID, nodes["c1"])
    branch(cap, MID, IN, nodes["c1"])
    branch(cap, MID, None, nodes["c2"])
    cond[TIA, IN] += inv["gm"]
    branch(cond, TIA, None, inv["gds"])

    # pair with its tails off at code 0
    if gain.get("g_pair"):
        for row, column, value in vga_stamps(gain):
            cond[index[row], index[column]] += value
    else:
        for node in (NL1, NL2):
            branch(cond, node, None, 1 / gain["r_load"])
    branch(cond, S1, S2, gain["g_d"])

    floating = [IN, G1, MID, S1, S2, D1, D2]
    node = len(NODES)
    for unit in units:
        u = node
        branch(cap, G1, u, unit["c_top"])
        branch(cap, u, None, unit["c_u"])
        if unit["split"]:
            w = node + 1
            branch(cap, w, None, unit["c_w"])
            branch(cond, u, w, unit["g_switch"])
            floating += [u, w]
            node += 2
        else:
            branch(cond, u, None, unit["g_switch"])
            floating.append(u)
            node += 1

    cond[NC, NC] += gain["gm_follower"] + gain["g_out"]
    cond[NC, NL1] -= gain["gm_follower"]
    # in, g1, mid and the open units have no DC path with the switches open, nor have the
    # sources and drains with the tails off
    for node in floating:
        branch(cond, node, None, LEAK)
    return cap, cond


def settling(inv, gain, nodes):
    """The settle bench's figures from the nodal model's response at nc to its probe charge:
    the part of the step still missing at the first sample and the largest part missing on
    the bench's grid up to the second, each as a fraction of the step at the second (negative
    for an overshoot), and that largest part in dB. Also the slowest pole (its time constant,
    real and imaginary parts and quality factor), the slowest complex pair and the
    charge-to-voltage ratio at tia, which is C_int,eff by simulation."""
    IN, TIA, NC = NODES.index("in"), NODES.index("tia"), NODES.index("nc")
    cap, cond = nodal_network(inv, gain, nodes)
    modes = charge_response(cap, cond, IN, NC)
    values = modes[0]
    if any(p.real > 1e3 for p in values):
        nan = float("nan")
        return {"missing": nan, "window_missing": nan, "window_time": nan, "settle_db": nan,
                "pole_tau": float("inf"), "pole_real": nan, "pole_imag": nan, "pole_q": nan,
                "ring_real": nan, "ring_q": nan, "c_int_eff_nodal": nan, "modes": None}
    signal = [p for p in values if abs(p.real) > 1e3]
    slowest = min(signal, key=lambda p: abs(p.real))
    pairs = [p for p in signal if p.imag > 1e-6 * abs(p)]
    ring = min(pairs, key=lambda p: abs(p.real)) if pairs else None

    # Final value of a charge step into in: s (G + sC)^-1 at an s far below the signal
    # poles and far above the leaks.
    s = 1e4
    step = np.zeros(len(cap))
    step[IN] = 1e-15
    final = s * np.linalg.solve(cond + s * cap, step)
    result = {"pole_tau": 1 / abs(slowest.real), "pole_real": float(slowest.real),
              "pole_imag": abs(float(slowest.imag)), "pole_q": quality(slowest),
              "ring_real": float(ring.real) if ring is not None else float("nan"),
              "ring_q": quality(ring) if ring is not None else float("nan"),
              "c_int_eff_nodal": 1e-15 / abs(final[TIA]), "modes": modes}
    result.update(window(modes))
    return result


def charge_response(cap, cond, source, probe, width=CHARGE_WIDTH):
    """Poles and the weight of each at the probe node after a unit charge has left the source
    node at a steady rate over the width: the probe is the sum of weight times exp(pole t),
    with t counted from the end of the charge."""
    values, vectors = np.linalg.eig(-np.linalg.solve(cap, cond))
    charge = np.zeros(len(cap))
    charge[source] = -1.0 / width
    weights = np.linalg.solve(vectors, np.linalg.solve(cap, charge))
    exponent = values * width
    small = np.abs(exponent) < 1e-9
    pulse = np.where(small, width, (np.exp(exponent) - 1) / np.where(small, 1.0, values))
    return values, vectors[probe, :] * weights * pulse


def nc_after_charge(modes, time):
    """The probe node at times after the end of the charge."""
    values, weights = modes
    times = np.atleast_1d(np.asarray(time, float))
    samples = np.real(np.exp(np.outer(times, values)) @ weights)
    return float(samples[0]) if np.ndim(time) == 0 else samples


def window(modes, first=T_FIRST_AFTER_CHARGE, second=T_SECOND_AFTER_CHARGE, grid=WINDOW_GRID):
    """The settle bench's reading of a response: the step at the second sample, the part still
    missing at the first, and the largest part missing on the grid from the first sample to
    the second, with its time after the charge and in dB. Missing parts are fractions of the
    step, negative for an overshoot; nothing missing anywhere reads inf dB."""
    times = first + grid * np.arange(int(math.floor((second - first) / grid + 1e-6)) + 1)
    full = nc_after_charge(modes, second)
    if full == 0:
        nan = float("nan")
        return {"full": 0.0, "missing": nan, "window_missing": nan, "window_time": nan, "settle_db": nan}
    left = (full - nc_after_charge(modes, times)) / full
    worst = int(np.argmax(np.abs(left)))
    settle_db = -20 * math.log10(abs(left[worst])) if left[worst] else float("inf")
    return {"full": full, "missing": float(left[0]), "window_missing": float(left[worst]),
            "window_time": float(times[worst]), "settle_db": settle_db}


def input_capacitance(fe, frequency=BENCH_FREQUENCY):
    """Capacitance into in at a frequency with the reset open, from the nodal model, as the
    cm bench and sizing/attenuator.py measure it."""
    cap, cond = nodal_network(fe["inverter"], fe["vga"], fe["nodes"])
    drive = np.zeros(len(cap))
    drive[NODES.index("in")] = 1.0
    omega = 2 * math.pi * frequency
    v = np.linalg.solve(cond + 1j * omega * cap, drive)[NODES.index("in")]
    return float((1 / v).imag / omega)


def c_m_at_frequency(corner, design, typical, code, frequency=BENCH_FREQUENCY):
    """abs(C_M) by the cm bench's definition: input capacitance at code 0 less that at the
    code, less the divider's shunt."""
    off = input_capacitance(figures(corner, design, typical, 0), frequency)
    on = input_capacitance(figures(corner, design, typical, code), frequency)
    return c_m_by_bench(off, on, divider_figures(corner, design)["c_sh"])


def quality(pole):
    """Quality factor of a complex pole pair; a real pole has none."""
    if abs(pole.imag) <= 1e-6 * abs(pole):
        return float("nan")
    return abs(pole) / (2 * abs(pole.real))


def overshoot(q):
    """Peak overshoot of a second-order step with the given quality factor."""
    if not (math.isfinite(q) and q > 0.5):
        return 0.0
    return math.exp(-math.pi / math.sqrt(4 * q * q - 1))


def delay_for_rejection(fe, rejection_db=30.0, step=10e-12):
    """Delay after rst falls from which the part of the charge still missing at nc stays below
    the stated rejection until the second sample, or inf if it never does."""
    if fe["modes"] is None:
        return float("inf")
    times = np.arange(0.0, T_SECOND_AFTER_CHARGE + step / 2, step)
    full = nc_after_charge(fe["modes"], T_SECOND_AFTER_CHARGE)
    left = np.abs(full - nc_after_charge(fe["modes"], times)) / abs(full)
    above = np.nonzero(left > 10 ** (-rejection_db / 20))[0]
    if len(above) and above[-1] == len(times) - 1:
        return float("inf")
    after = times[above[-1] + 1] if len(above) else 0.0
    return CHARGE_START + CHARGE_WIDTH + after


# RESET

def reset_residual(corner, design, typical, code=15):
    """Voltage left on in when reset has been closed for 0.2 tbit after an overload bit.
    During reset, mid is held, so in sees C1 as a plain capacitance and the negative
    capacitance is off, and the restore switch pulls g1, which followed tia through Cc, back
    to vb. The inverter is taken small-signal, although tia starts far from its operating
    point."""
    fe = front_end(corner, design, typical, code)
    inv = fe["inverter"]
    headroom = corner.vdd - inv["vsw"] - 0.1
    charge = OVERLOAD * Q
    tia = min(charge / fe["c_int_eff"], headroom)
    overflow = max(0.0, charge - tia * fe["c_int_eff"])
    start = np.array([-tia / inv["a0"] - overflow / (fe["c_in"] + fe["c_f"] + fe["c_sh"]), tia,
                      fe["vga"]["a_cc"] * tia])
    c_in = fe["c_in"] + fe["c1"]
    g_on = fe["switch"]["g_on"]
    g_restore = transmission_gate(corner, design.restore_wn, design.restore_wp, design.restore_length,
                                  fe["vga"]["vb"])["g_on"]
    c_f, c_c = fe["c_f"], fe["c_c"]
    cap = np.array([[c_in + c_f, -c_f, 0.0],
                    [-c_f, fe["c_o"] + c_f + c_c, -c_c],
                    [0.0, -c_c, c_c + fe["c_g1"]]])
    cond = np.array([[g_on, -g_on, 0.0],
                     [inv["gm"] - g_on, inv["gds"] + g_on, 0.0],
                     [0.0, 0.0, g_restore]])
    state, tau = linear_response(cap, cond, start, T_RESET)
    return {"start_in": start[0], "start_tia": start[1], "residual": abs(state[0]),
            "r_on": 1 / g_on, "r_restore": 1 / g_restore, "tau": tau}


def linear_response(cap, cond, start, time):
    """State of C dv/dt = -G v at a time from a start, and the slowest time constant."""
    values, vectors = np.linalg.eig(-np.linalg.solve(cap, cond))
    weights = np.linalg.solve(vectors, np.asarray(start, float))
    state = (vectors @ (weights * np.exp(values * time))).real
    decaying = [abs(v.real) for v in values if abs(v.real) > 1.0]
    return state, 1 / min(decaying)


def choose_switch(corner, design, typical, widths=np.arange(0.5, 12.01, 0.5)):
    """Smallest NMOS width (PMOS twice as wide) that meets the residual at this corner, or
    the widest tried, whose residual the reset table then shows."""
    for width in widths:
        trial = replace(design, switch_wn=float(width), switch_wp=float(2 * width))
        if reset_residual(corner, trial, typical)["residual"] <= RULES["reset_residual_max"]:
            return trial
    return replace(design, switch_wn=float(widths[-1]), switch_wp=float(2 * widths[-1]))


# NOISE

def cds_weight(f, tau, window=T_WINDOW):
    """CDS transfer squared times a single-pole bandwidth, the TIA's slowest pole."""
    return 4 * np.sin(np.pi * f * window) ** 2 / (1 + (2 * np.pi * f * tau) ** 2)


def enc_electrons(fe, corner, window=T_WINDOW):
    """Equation (4) with the CDS weighting, thermal and flicker of the inverter, in rms
    electrons. The charge is referred through 1/(2 pi f) of the integrator."""
    inv = fe["inverter"]
    c_noise = fe["c_in"] + fe["c_f"] - fe["c_m"]
    gamma = inv["sid"] / (4 * K_B * corner.temp_k * inv["gm"])
    f = np.logspace(3, 11.5, 4000)
    thermal_psd = eq4_current_noise_psd(f, gamma, fe["c_in"], fe["c_f"], fe["c_m"], inv["gm"], corner.temp_k)
    weight = cds_weight(f, fe["pole_tau"], window) / (2 * np.pi * f) ** 2
    thermal = np.trapezoid(thermal_psd * weight, f)
    flicker_psd = inv["sfl"] / f * (2 * np.pi * f * c_noise / inv["gm"]) ** 2
    flicker = np.trapezoid(flicker_psd * weight, f)
    return {"thermal": math.sqrt(thermal) / Q, "flicker": math.sqrt(flicker) / Q, "gamma": gamma,
            "c_noise": c_noise}


# RULES

def unreadable(value):
    return isinstance(value, float) and math.isnan(value)


def weakest(values):
    """Corner with the least value, for rules with a lower bound. A value the model cannot give
    (nan) counts as the least."""
    return min(values.items(), key=lambda item: (not unreadable(item[1]), item[1]))


def strongest(values):
    """Corner with the greatest value, for rules with an upper bound, nan counting as the
    greatest."""
    return max(values.items(), key=lambda item: (unreadable(item[1]), item[1]))


def least(values):
    values = list(values)
    return float("nan") if any(unreadable(value) for value in values) else min(values)


def holds(value, limit, bound):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        return False
    return value >= limit if bound == "min" else value <= limit


def loop_rules(by_corner, steps=tuple((k, k + 1) for k in range(1, 15)), settle=True):
    """The sizing rules of the loop over a set of corners. by_corner maps a corner to
    {code: front_end result}. Returns rows of (rule, corner, value, limit, bound, holds); the
    settling rule is left out for results without a time response. A settle figure that the
    model cannot give (nan) is least, so it is the one picked and it fails."""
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
    if settle:
        add("settle figure from the first sample to the second, every code", weakest,
            {c: least(x["settle_db"] for x in r.values()) for c, r in by_corner.items()},
            RULES["settle_db_min"], "min")
    add("VGA tail, follower source and vb leg headroom, every code", weakest,
        {c: min(x["headroom"]["least_source"] for x in r.values()) for c, r in by_corner.items()},
        RULES["source_headroom_min"], "min")
    add("VGA pair and cascode margin over saturation, every code", weakest,
        {c: min(x["headroom"]["load"] for x in r.values()) for c, r in by_corner.items()},
        RULES["load_margin_min"], "min")
    return rows


def nc_swing(fe):
    """Swing of a nominal one at nc against the room the load node has, which is the whole
    tail current steered off side 1."""
    swing = NOMINAL_ONE * nc_swing_per_electron(fe["loop_gain"], fe["c_eq"])
    room = fe["vga"]["room"]
    return {"swing": swing, "room": room, "fraction": swing / room if room > 0 else float("inf")}


def evaluate(tables, design, corners=LOCKED, codes=CODES, settle=True):
    typical = tables["typical"]
    solve = front_end if settle else figures
    return {c: {k: solve(tables[c], design, typical, k) for k in codes} for c in corners}
