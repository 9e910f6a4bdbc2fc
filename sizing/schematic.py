import re

from attenuator import AttenuatorError, read_units

CARD = re.compile(r"^(X\w+)((?: [\w.]+)+?) (\w+)((?: \w+=\S+)+)$")
NUMBER = re.compile(r"^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$")
LENGTHS = ("w", "l", "wn", "wp", "unit")

# Instances the model reads: subcircuit, nodes, and the parameters it needs.
INSTANCES = {
    "XINV": ("inverter", "in tia vdd vss", ("wn", "wp", "l", "fingers")),
    "XRST": ("reset_switch", "in tia rst rst_b vdd vss", ("wn", "wp", "l")),
    "XDIV": ("cap_divider", "nc mid in vss", ("c1_units", "c2_units", "unit")),
    "XMID": ("reset_switch", "mid vss rst rst_b vdd vss", ("wn", "wp", "l")),
    "XCC": ("mim_cap", "tia g1 vss", ("units", "unit")),
    "XRG1": ("reset_switch", "g1 vb rst rst_b vdd vss", ("wn", "wp", "l")),
    "XVBR": ("rppd_pair", "vdd vm vm vr vss", ("w", "l")),
    "XVBP": ("lv_device_pmos", "vb vb vr vdd", ("w", "l", "fingers")),
    "XVBN": ("lv_device", "vb ibias vss vss", ("w", "l", "fingers")),
    "XVBC": ("mim_cap", "vb vss vss", ("units", "unit")),
    "XPAIR": ("lv_pair_pmos", "dc1 dc2 g1 g2 s1 s2 vdd", ("w", "l", "fingers")),
    "XCAS1": ("lv_device_pmos", "nl1 vss dc1 vdd", ("w", "l", "fingers")),
    "XCAS2": ("lv_device_pmos", "nl2 vss dc2 vdd", ("w", "l", "fingers")),
    "XLOAD": ("rppd_pair", "nl1 vss nl2 vss vss", ("w", "l")),
    "XTAIL1": ("mirror_pmos", "pbt s1 vdd", ("w", "l", "ratio", "fingers")),
    "XTAIL2": ("lv_device_pmos", "s2 pbt vdd vdd", ("w", "l", "fingers")),
    "XDEG": ("rppd_pair", "s1 s2 s1 s2 vss", ("w", "l")),
    "XFOL": ("lv_device_pmos", "vss nl1 nc nc", ("w", "l", "fingers")),
    "XBP": ("mirror_pmos", "pb nc vdd", ("w", "l", "ratio", "fingers")),
    "XCH": ("mim_cap", "g2 vss vss", ("units", "unit")),
    "XOTA": ("lv_pair_pmos", "oa ota nl2 nl1 so so vdd", ("w", "l", "fingers")),
    "XOTM": ("mirror", "oa ota vss", ("w", "l")),
    "XOTT": ("lv_device_pmos", "st pb vdd vdd", ("w", "l")),
    "XBN": ("mirror", "ibias pb vss", ("w", "l", "ratio")),
    "XBN2": ("lv_device", "xen ibias vss vss", ("w", "l")),
}


class SchematicError(Exception):
    pass


def cards(text):
    """Lines of the fe_core subcircuit with their continuations joined."""
    joined = []
    inside = False
    for line in text.splitlines():
        if line.startswith(".subckt fe_core "):
            inside = True
        elif line.startswith(".ends"):
            if inside:
                return joined
        elif inside and line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif inside and line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    raise SchematicError("the schematic holds no complete fe_core subcircuit")


def value(name, key, word):
    """A size in um, which must carry the u suffix, or a count, which must not."""
    length = key in LENGTHS
    number = word[:-1] if length and word.endswith("u") else None if length else word
    if number is None or not NUMBER.match(number):
        raise SchematicError(f"{name}: cannot read {key}={word}")
    return float(number)


def instances(text):
    """Subcircuit, nodes and parameters of every instance the model reads."""
    found = {}
    for card in cards(text):
        name = card.split()[0]
        if name not in INSTANCES:
            continue
        if name in found:
            raise SchematicError(f"{name} appears twice in fe_core")
        subcircuit, nodes, needed = INSTANCES[name]
        match = CARD.match(card)
        if not match or match.group(3) != subcircuit or match.group(2).strip() != nodes:
            raise SchematicError(f"{name} is not '{name} {nodes} {subcircuit} ...': '{card[:80]}'")
        parameters = dict(word.split("=", 1) for word in match.group(4).split())
        missing = [key for key in needed if key not in parameters]
        if missing:
            raise SchematicError(f"{name} gives no {', '.join(missing)}")
        found[name] = {key: value(name, key, parameters[key]) for key in needed}
    absent = [name for name in INSTANCES if name not in found]
    if absent:
        raise SchematicError(f"fe_core has no {', '.join(absent)} in the expected form")
    return found


def sizes(text):
    """Keyword arguments of front_end.Design for the drawn fe_core."""
    parts = instances(text)
    try:
        units = tuple(read_units(text))
    except AttenuatorError as error:
        raise SchematicError(str(error)) from None

    # Mirrors are taken at their width ratio, so legs of one mirror must share its length.
    for leg in ("XBN2", "XVBN"):
        if parts[leg]["l"] != parts["XBN"]["l"]:
            raise SchematicError(f"{leg} is {parts[leg]['l']:g} um long against the ibias diode's "
                                 f"{parts['XBN']['l']:g} um, so its current is no width ratio")
    if parts["XTAIL2"]["l"] != parts["XTAIL1"]["l"]:
        raise SchematicError("XTAIL2 and XTAIL1 differ in length")
    tail_ratio = parts["XTAIL1"]["ratio"]
    if abs(parts["XTAIL2"]["w"] - tail_ratio * parts["XTAIL1"]["w"]) > 1e-9:
        raise SchematicError("XTAIL2 is not as wide as XTAIL1's output leg, so the tails differ")

    inv, cas1, cas2 = parts["XINV"], parts["XCAS1"], parts["XCAS2"]
    if (cas1["w"], cas1["l"], cas1["fingers"]) != (cas2["w"], cas2["l"], cas2["fingers"]):
        raise SchematicError("XCAS1 and XCAS2 differ")
    return {
        "wn": inv["wn"], "wp": inv["wp"], "length": inv["l"], "inverter_fingers": int(inv["fingers"]),
        "switch_wn": parts["XRST"]["wn"], "switch_wp": parts["XRST"]["wp"], "switch_length": parts["XRST"]["l"],
        "c1_units": int(parts["XDIV"]["c1_units"]), "c2_units": int(parts["XDIV"]["c2_units"]),
        "mim_unit": parts["XDIV"]["unit"],
        "mid_switch_wn": parts["XMID"]["wn"], "mid_switch_wp": parts["XMID"]["wp"],
        "mid_switch_length": parts["XMID"]["l"],
        "cc_units": int(parts["XCC"]["units"]), "cc_unit": parts["XCC"]["unit"],
        "restore_wn": parts["XRG1"]["wn"], "restore_wp": parts["XRG1"]["wp"], "restore_length": parts["XRG1"]["l"],
        "vb_resistor_w": parts["XVBR"]["w"], "vb_resistor_l": parts["XVBR"]["l"],
        "vb_w": parts["XVBP"]["w"], "vb_length": parts["XVBP"]["l"],
        "vb_leg_w": parts["XVBN"]["w"], "vb_leg_length": parts["XVBN"]["l"],
        "vb_cap_units": int(parts["XVBC"]["units"]), "vb_cap_unit": parts["XVBC"]["unit"],
        "attenuator": units,
        "vga_w": parts["XPAIR"]["w"], "vga_length": parts["XPAIR"]["l"], "vga_fingers": int(parts["XPAIR"]["fingers"]),
        "cascode_w": cas1["w"], "cascode_length": cas1["l"], "cascode_fingers": int(cas1["fingers"]),
        "load_w": parts["XLOAD"]["w"], "load_l": parts["XLOAD"]["l"],
        "tail_diode_w": parts["XTAIL1"]["w"], "tail_diode_fingers": int(parts["XTAIL1"]["fingers"]),
        "tail_ratio": tail_ratio, "tail_w": parts["XTAIL2"]["w"], "tail_length": parts["XTAIL2"]["l"],
        "degeneration_w": parts["XDEG"]["w"], "degeneration_l": parts["XDEG"]["l"],
        "follower_w": parts["XFOL"]["w"], "follower_length": parts["XFOL"]["l"],
        "follower_source_ref_w": parts["XBP"]["w"], "follower_source_length": parts["XBP"]["l"],
        "follower_source_ratio": parts["XBP"]["ratio"], "follower_source_fingers": int(parts["XBP"]["fingers"]),
        "hold_units": int(parts["XCH"]["units"]), "hold_unit": parts["XCH"]["unit"],
        "ota_w": parts["XOTA"]["w"], "ota_length": parts["XOTA"]["l"],
        "ota_mirror_w": parts["XOTM"]["w"], "ota_mirror_length": parts["XOTM"]["l"],
        "ota_tail_w": parts["XOTT"]["w"], "ota_tail_length": parts["XOTT"]["l"],
        "bias_ref_w": parts["XBN"]["w"], "bias_ref_length": parts["XBN"]["l"], "pb_ratio": parts["XBN"]["ratio"],
        "pbt_leg_w": parts["XBN2"]["w"],
    }
