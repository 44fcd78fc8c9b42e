import math
import re
from collections import Counter
from pathlib import Path

import klayout.db as db

# SKY130 LAYERS
CAPM = (89, 44)
METALS = [(69, 20), (70, 20), (71, 20)]          # met2, met3, met4
CUTS = [(69, 44), (70, 44)]                      # via2 (met2-met3), via3 (met3-met4, or capm-met4 on capm)
TEXT_PURPOSES = (5, 16, 20)

# RT_ARRAY GROUPS
# name: (top-plate nets, units). The fs/3 zero needs each group centred on the others.
RT_ARRAY_GROUPS = {
    "p taps 0+3": ({"tp0", "tp3"}, 4),
    "p taps 1+4": ({"tp1", "tp4"}, 4),
    "p tap 2": ({"tp2"}, 4),
    "p cf": ({"fip"}, 12),
    "n taps 0+3": ({"tn0", "tn3"}, 4),
    "n taps 1+4": ({"tn1", "tn4"}, 4),
    "n tap 2": ({"tn2"}, 4),
    "n cf": ({"fin"}, 12),
}
RT_ARRAY_DUMMIES = {"vss"}
MIM = "sky130_fd_pr__cap_mim_m3_1"


class CentroidError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path} is not a readable layout: {error}") from error
    return layout


def trace_units(layout, cell_name):
    """[(net name or None, x, y)] of every capm shape, with its centre in database units."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise CentroidError(f"the layout has no cell {cell_name}")
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    capm = tracer.make_layer(layout.layer(*CAPM), "capm")
    metals = [tracer.make_layer(layout.layer(*metal), f"metal{index}") for index, metal in enumerate(METALS)]
    cuts = [tracer.make_layer(layout.layer(*cut), f"cut{index}") for index, cut in enumerate(CUTS)]

    # A via3 on capm lands on the top plate, never on the metal3 bottom plate under it.
    top_contacts = cuts[1] & capm
    tracer.register(top_contacts, "top_contacts")
    cuts[1] = cuts[1] - capm
    tracer.register(cuts[1], "via3_off_capm")

    for metal in metals + [capm]:
        tracer.connect(metal)
    for index, cut in enumerate(cuts):
        tracer.connect(cut, metals[index])
        tracer.connect(cut, metals[index + 1])
    tracer.connect(top_contacts, capm)
    tracer.connect(top_contacts, metals[2])
    for index, (number, _) in enumerate(METALS):
        for purpose in TEXT_PURPOSES:
            texts = tracer.make_text_layer(layout.layer(number, purpose), f"text{number}_{purpose}")
            tracer.connect(metals[index], texts)
    tracer.extract_netlist()

    units = []
    plates = db.Region(cell.begin_shapes_rec(layout.layer(*CAPM)))
    plates.merge()
    for plate in plates.each():
        centre = plate.bbox().center()
        net = tracer.probe_net(capm, centre)
        units.append((net.name if net is not None and net.name else None, centre.x, centre.y))
    if not units:
        raise CentroidError(f"{cell_name} has no capm shape")
    return units


def group_offsets(units, dbu, groups, dummies):
    """{group: distance in um of its centroid from the centre of all active units}."""
    group_of = {net: name for name, (nets, _) in groups.items() for net in nets}
    members = {name: [] for name in groups}
    for net, x, y in units:
        if net is None:
            raise CentroidError(f"the top plate of the unit at ({x * dbu:.3f}, {y * dbu:.3f}) um has no labelled net")
        if net in dummies:
            continue
        if net not in group_of:
            raise CentroidError(f"the unit at ({x * dbu:.3f}, {y * dbu:.3f}) um is on {net}, which is in no group")
        members[group_of[net]].append((x, y))
    for name, (_, count) in groups.items():
        if len(members[name]) != count:
            raise CentroidError(f"group {name} has {len(members[name])} units, not {count}")

    # Integer sums in database units, so a centred group gives exactly zero.
    active = [point for points in members.values() for point in points]
    total_x, total_y, total = sum(p[0] for p in active), sum(p[1] for p in active), len(active)
    offsets = {}
    for name, points in members.items():
        count = len(points)
        dx = total * sum(p[0] for p in points) - count * total_x
        dy = total * sum(p[1] for p in points) - count * total_y
        offsets[name] = math.hypot(dx, dy) / (count * total) * dbu
    return offsets


def netlist_units(text, cell_name):
    """Counter of the top-plate nets of the MIM instances of one subcircuit, one instance a unit."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell_name)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise CentroidError(f"the netlist has no subcircuit {cell_name}")
    tops = Counter()
    for line in body[0].splitlines():
        words = line.split()
        if MIM not in (word.lower() for word in words):
            continue
        if any(re.match(r"(m|mult)=", word, re.I) for word in words):
            raise CentroidError(f"{words[0]} stands for several units: {line.strip()}")
        tops[words[1]] += 1
    return tops


def check_netlist(units, text, cell_name):
    """Fail unless the netlist has as many units on each top-plate net as the layout."""
    drawn = Counter(net for net, _, _ in units)
    listed = netlist_units(text, cell_name)
    if drawn != listed:
        differing = sorted(net for net in set(drawn) | set(listed) if drawn[net] != listed[net])
        raise CentroidError("the layout and the netlist differ in units on " +
                            ", ".join(f"{net} ({drawn[net]} drawn, {listed[net]} listed)" for net in differing))


def measure(path, cell_name, groups=RT_ARRAY_GROUPS, dummies=RT_ARRAY_DUMMIES, netlist=None):
    """Group offsets in um; with a netlist, only if it lists the same units on each net."""
    layout = read_layout(path)
    units = trace_units(layout, cell_name)
    if netlist is not None:
        if not Path(netlist).is_file():
            raise CentroidError(f"{netlist} does not exist")
        check_netlist(units, Path(netlist).read_text(), cell_name)
    return group_offsets(units, layout.dbu, groups, dummies)


def worst(offsets):
    """(group, offset) of the group farthest from the centre."""
    name = max(offsets, key=offsets.get)
    return name, offsets[name]
