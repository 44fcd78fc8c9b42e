import math
import re

BOLTZMANN = 1.380649e-23

# The kit's nominal cap_mim_m3_1 area density, with 0.15 um added to each side.
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15

MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"


def kt(temp_c):
    return BOLTZMANN * (temp_c + 273.15)


def mim_capacitance(w, l):
    if w <= 0 or l <= 0:
        raise ValueError(f"cap_mim_m3_1 of {w} x {l} um has no area")
    return MIM_DENSITY * (w + MIM_EDGE) * (l + MIM_EDGE)


# DESIGN VALUES
UNIT_SIDE = 8.5
UNIT = mim_capacitance(UNIT_SIDE, UNIT_SIDE)
TAP_UNITS = (1, 3, 4, 3, 1)
DESIGN = {
    "ch": mim_capacitance(19.2, 19.2),
    "taps": tuple(units * UNIT for units in TAP_UNITS),
    "cf": 12 * UNIT,
    "load": mim_capacitance(31.5, 31.5),
}


# NETLIST
def _subcircuits(text):
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name].append(words)
    return cells


def _mim_instances(lines):
    found = {}
    for words in lines:
        if not words[0].lower().startswith("x") or MIM_CELL not in [w.lower() for w in words]:
            continue
        size = dict(w.lower().split("=", 1) for w in words if "=" in w)
        try:
            found[words[0].lower()] = mim_capacitance(float(size["w"]), float(size["l"]))
        except (KeyError, ValueError) as error:
            raise ValueError(f"cap_mim_m3_1 instance {words[0]} has no readable w and l") from error
    return found


def _sum_by(instances, pattern):
    sides = {"p": 0.0, "n": 0.0}
    groups = {}
    for name, value in instances.items():
        match = re.fullmatch(pattern, name)
        if match:
            key = match.groupdict().get("index")
            groups.setdefault(key, dict(sides))[match["side"]] += value
    return groups


def read_capacitors(text):
    """Ch and output-load capacitors a side, as (p, n) pairs, from the cells' SPICE."""
    cells = _subcircuits(text)
    missing = [cell for cell in ("rt_holdbank", "rt_taps") if cell not in cells]
    if missing:
        raise ValueError(f"the netlist has no {', '.join(missing)}")
    hold = _sum_by(_mim_instances(cells["rt_holdbank"]), r"xch(?P<index>\d)(?P<side>[pn])")
    load = _sum_by(_mim_instances(cells["rt_taps"]), r"xcl(?P<side>[pn])")
    if sorted(hold) != [str(k) for k in range(6)]:
        raise ValueError(f"rt_holdbank has hold capacitors for pairs {sorted(hold)}, not 0 to 5")
    if None not in load:
        raise ValueError("the netlist has no output load (xclp, xcln)")
    pairs = [(hold[k]["p"], hold[k]["n"]) for k in sorted(hold)]
    return {
        "ch": (min(p for p, _ in pairs), min(n for _, n in pairs)),
        "load": (load[None]["p"], load[None]["n"]),
    }


def read_wire(text, cell, name):
    """Value in F of a plain wire-estimate capacitor of one cell."""
    for words in _subcircuits(text).get(cell.lower(), []):
        if words[0].lower() == name.lower() and len(words) >= 4:
            return spice_number(words[3])
    raise ValueError(f"{cell} has no capacitor {name}")


def net_wiring(text, cell, net, estimate):
    """Wire capacitance in F of a net of one cell: its estimate while the cell is a schematic, and the sum of the
    extracted capacitors on the net once it is drawn."""
    lines = _subcircuits(text).get(cell.lower())
    if lines is None:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    if any(words[0].lower() == estimate.lower() for words in lines):
        return read_wire(text, cell, estimate)
    total = 0.0
    found = False
    for words in lines:
        if words[0][0].lower() == "c" and len(words) >= 4 and net.lower() in (words[1].lower(), words[2].lower()):
            total += spice_number(words[3])
            found = True
    if not found:
        raise ValueError(f"{cell} has neither the wire estimate {estimate} nor an extracted capacitor on {net}")
    return total


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match[1]) * scale.get(match[2], 1.0)


def worst_side(pair):
    """The smaller capacitor of a (p, n) pair, which sets the larger kT/C."""
    p, n = pair
    return min(p, n)


def worst_parasitic(pair):
    """The larger parasitic of a (p, n) pair, which sets the smaller feedback factor."""
    p, n = pair
    return max(p, n)


def check_design(caps, tolerance=0.02):
    """Fail when a capacitor is more than the tolerance away from its design value.

    Ch and the output load are read from their drawn sizes, so they are held to their values. The array is
    measured at the corner's capacitor models, so each tap is held to its design ratio to Cf.
    """
    for key in ("ch", "load"):
        for side, value in zip("pn", caps[key]):
            design = DESIGN[key]
            if abs(value - design) > tolerance * design:
                raise ValueError(f"{key} {side} side is {value * 1e15:.1f} fF in the netlist "
                                 f"against {design * 1e15:.1f} fF by design")
    for index, (design, pair) in enumerate(zip(DESIGN["taps"], caps["taps"])):
        for side, value, cf in zip("pn", pair, caps["cf"]):
            ratio, design_ratio = value / cf, design / DESIGN["cf"]
            if abs(ratio - design_ratio) > tolerance * design_ratio:
                raise ValueError(f"tap {index} {side} side is {ratio:.4f} of Cf in the netlist "
                                 f"against {design_ratio:.4f} by design")


# TERMS
# Each term is a differential output variance in V^2.
def hold_sampling(ch, taps, cf, temp_c):
    weights = sum((c / cf) ** 2 for c in taps)
    return 2 * kt(temp_c) / ch * weights


def tap_charge_dump(cf, temp_c):
    return 4 * kt(temp_c) / cf


def cf_reset(cf, temp_c):
    return 2 * kt(temp_c) / cf


def buffer_ota(taps, cf, read_variances):
    _check_count(read_variances, taps)
    return sum((c / cf) ** 2 * v for c, v in zip(taps, read_variances))


def integrator_frozen(taps, cf, cin, dump_variances):
    """Share of each dump's integrator output noise that stays on Cf when the tap opens."""
    _check_count(dump_variances, taps)
    return sum((c / (cf + c + cin)) ** 2 * v for c, v in zip(taps, dump_variances))


def buffer_reset(taps, cf, ch, cin, temp_c):
    """kT/C of the buffer input reset, moved onto the output of every read by the flip-around."""
    per_read = 2 * kt(temp_c) * cin / ch ** 2
    return sum((c / cf) ** 2 for c in taps) * per_read


def worst(contributions):
    """Index of the largest contribution."""
    if not contributions:
        raise ValueError("no contributions to choose from")
    return max(range(len(contributions)), key=lambda k: contributions[k])


def total(variances):
    return math.sqrt(sum(variances))


def _check_count(variances, taps):
    if len(variances) != len(taps):
        raise ValueError(f"{len(variances)} noise values for {len(taps)} taps")
    for value in variances:
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"noise variance {value} is not a finite positive number")


# SIMULATOR OUTPUT
def parse_figures(text, names):
    """The 'name = number' values that ngspice printed, for every name asked for."""
    if not text.strip():
        raise ValueError("the ngspice output is empty")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError as error:
                raise ValueError(f"{match[1]} = {match[2]} is not a number") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"ngspice printed no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ValueError(f"ngspice printed a value that is not finite for {', '.join(bad)}")
    return values
