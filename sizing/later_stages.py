import math

import numpy as np

from front_end import K_B, LINEAR_CHECK, Q, bias_currents, inverter
from device_tables import npn_at_current, rppd_scale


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
    bias = bias_currents(design)
    return {
        "TIA": inv["current"],
        "VGA and DC loop": 2 * bias["tail"] + bias["follower"] + bias["dcloop"] + bias["vb"],
        "post-amplifier": design.pa_tail,
        "CDS sampler": 0.0,
        "comparator with followers": design.cmp_tail + 2 * design.cmp_follower + design.cmp_latch_average,
        "bias distribution and ibias": (bias["ibias"] + bias["pb"] + bias["pbt"]
                                        + design.other_bias_legs * design.bias_current),
    }


def fe_core_supply(corner, design):
    """What one fe_core draws from vdd with its ibias, as the cint bench measures it."""
    bias = bias_currents(design)
    return (inverter(corner, design)["current"] + 2 * bias["tail"] + bias["follower"] + bias["dcloop"]
            + bias["vb"] + bias["ibias"] + bias["pb"] + bias["pbt"])
