import os
import subprocess
import sys
import tempfile

import klayout.db as db

# DEVICES
# Every transistor is a unit from Magic's generator without its guard ring. Wells, implants and taps are
# drawn here around whole rows. The large devices are built from units of one finger, because Magic extracts
# every finger as a device of its own and every filter run evaluates each one. The small devices take gate
# contacts on one end only (botc 0, topc 0), so that their stripes can leave on met1 from the other end.
LVT_P = "sky130_fd_pr__pfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8"
REG_P = "sky130_fd_pr__pfet_01v8"
DEVICES = {
    "source": f"{LVT_P} w 12 l 1.2 nf 1",         # units of xmt, xmtp, xmtn and xmd
    "source_half": f"{LVT_P} w 6 l 1.2 nf 1",     # halves of xmb1 and xmb2
    "booster_tail": f"{LVT_P} w 3 l 1.2 nf 1",
    "pcascode": f"{LVT_P} w 15 l 1 nf 1",
    "ref_pcascode": f"{LVT_P} w 3 l 1 nf 1",      # halves of xmcpr
    "pcascode_bias": f"{LVT_P} w 0.75 l 2 nf 1",  # halves of xmpcb
    "input": f"{LVT_P} w 15 l 0.35 nf 1",         # quarters of xm1 and xm2, and the dummies
    "ncascode": f"{NMOS} w 10 l 0.5 nf 1",
    "ref_ncascode": f"{NMOS} w 4 l 0.5 nf 1",     # halves of xmcr
    "sink": f"{NMOS} w 12 l 0.5 nf 1",
    "ref_sink": f"{NMOS} w 2.75 l 0.5 nf 1",      # halves of xmsr
    "booster_input": f"{REG_P} w 4 l 0.5 nf 1 botc 0",
    "booster_load": f"{NMOS} w 2 l 1 nf 1 botc 0",
    "nbias": f"{NMOS} w 1 l 1.5 nf 1 botc 0",       # halves of xmncb and xmb3
    "gate_cap": f"{NMOS} w 8 l 8 nf 1 botc 0",
    "switch_p": f"{REG_P} w 1 l 0.15 nf 1 botc 0",
    "switch_n": f"{NMOS} w 0.5 l 0.15 nf 1 topc 0",
    "cc": "sky130_fd_pr__cap_mim_m3_1 w 6.9 l 6.9",
    "cs": "sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85",
}

# LAYERS
NWELL, DIFF, TAP, PSDM, NSDM = (64, 20), (65, 20), (65, 44), (94, 20), (93, 44)
POLY, LICON, LI, MCON, NPC, LVTN = (66, 20), (66, 44), (67, 20), (67, 44), (95, 20), (125, 44)
RPM, POLY_RES = (86, 20), (66, 13)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL, PIN = 5, 16
BOUNDARY = (235, 4)

# WIRES
# Tracks run on met2 over the rows, 0.6 um apart, and risers on met3 between the rows.
TRACK = 0.32
PAD = (0.26, 0.32)  # met1 and met2 around a via1
VERTICAL = 0.4
CROSS = 0.5         # crossover vias from the centre line
GAP = 0.5           # between the diffusions of neighbouring units

# PMOS ROWS
Y_A = 1.25
Y_B = Y_A - 13.6
Y_C = Y_B - 16.3
X_SPINE = -26.6   # vdd riser, left edge of the well

# INPUT PAIR
# Two rows, A (xm1) and B (xm2) as D A B B A D over D B A A B D, each unit a quarter of its device.
Y_Q = -57.8
Y_D = (Y_Q + 8.15, Y_Q - 8.15)
QUAD = ("DAB", "DBA")       # left half of each row from the outside in, mirrored for the right half
QUAD_PITCH = 1.6
X_INPUT = 7.4               # inp vertical, and inn at its mirror
X_FOLD = 6.6                # fp vertical, and fn at its mirror
X_TAIL = 4.1                # tail verticals from row A

# NMOS ROWS
Y_F = -83.7
Y_G = Y_F - 13.1

# VERTICALS
# met3 risers of the P half between the row groups.
X_OUT = -2.0
X_PP = -5.0
X_PR = -9.6         # row A to row C, and vbn from row C to row F
X_FR = -12.3
X_BSP = -13.3
X_VBN = -15.08      # vbn from row F down to the switches, between Cs and Cc

# BOOSTERS AND BIAS
Y_BOOST = -44.4
X_BOOST = (-11.58, -10.0)   # xmgap, xmgbp
Y_LOAD = -50.5
X_LOAD = (-12.28, -10.2)    # xmgdp, xmgop
XRGP = (-14.3, -57.4)
GATE_CAP = (-20.5, -81.5)
Y_BIAS = -52.9
X_BIAS = (-18.0, -15.42)    # halves of xmncb and xmb3

# CMFB
XRCM_Y = -106.9
CC = (-10.0, -107.0)
CS = (-19.135, -107.0)
Y_LINES = {"vbn": -111.3, "cmc": -111.9, "outp": -112.5, "ph2b": -113.1, "ph1b": -113.7}
X_SWITCH = (-24.0, -22.0, -20.0, -18.0)
Y_SWITCH = (-114.355, -116.1)  # PMOS row with its gate bar on the ph1b line, NMOS row
X_SAP, X_SBP = -20.9, -18.9

# RING
RING_X = 27.8
RING_Y = (10.05, -118.5)


def snap(value):
    return round(value / 0.005) * 0.005


def generate(workdir):
    """Runs the kit's device generators in Magic and returns their GDS and the cell name of each kind."""
    lines = ["load devices"]
    for index, (kind, call) in enumerate(DEVICES.items()):
        name, *parameters = call.split()
        lines += [f"box {30 * index}um 0 {30 * index}um 0",
                  f"magic::gencell sky130::{name} x{kind} {' '.join(parameters)}" + (" guard 0" if "fet" in name else ""),
                  f"puts \"DEVICE {kind} [instance list celldef x{kind}]\"",
                  "select clear"]
    lines += ["gds write devices.gds", "quit -noprompt"]
    with open(os.path.join(workdir, "gen.tcl"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set, so Magic cannot load the kit")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "gen.tcl"],
                             cwd=workdir, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise SystemExit("magic is not on the PATH")
    names = {}
    for line in run.stdout.splitlines():
        if line.startswith("DEVICE "):
            _, kind, name = line.split()
            names[kind] = name
    gds = os.path.join(workdir, "devices.gds")
    if run.returncode or set(names) != set(DEVICES) or not os.path.exists(gds):
        raise SystemExit(f"magic did not generate the devices:\n{run.stdout}\n{run.stderr}")
    return gds, names


class Unit:
    """A placed device: its stripes, gate pads and diffusion in the top cell's um."""

    def __init__(self, shape, x, y, flip):
        def moved(box):
            left, right = (-box.right, -box.left) if flip else (box.left, box.right)
            return db.DBox(x + left, y + box.bottom, x + right, y + box.top)

        self.x, self.y = x, y
        self.stripes = sorted((moved(box) for box in shape["stripes"]), key=lambda box: box.left)
        self.top = sorted((moved(box) for box in shape["top"]), key=lambda box: box.left)
        self.bottom = sorted((moved(box) for box in shape["bottom"]), key=lambda box: box.left)
        self.diff = moved(shape["diff"])


class Drawing:
    """The P half, left of the centre line, is mirrored into the N half, and centre shapes are drawn once."""

    def __init__(self, layout, cells):
        self.layout = layout
        self.cells = cells
        self.shapes = {kind: self.shape(cell) for kind, cell in cells.items()}
        self.boxes, self.centre, self.instances, self.labels = [], [], [], []
        self.tracks = {}

    def shape(self, cell):
        def boxes(layer):
            index = self.layout.find_layer(*layer)
            return [] if index is None else [shape.dbbox() for shape in cell.shapes(index).each()]

        if not boxes(DIFF):
            return {"cell": cell, "diff": cell.dbbox(), "stripes": [], "top": [], "bottom": []}
        diff = boxes(DIFF)[0]
        metal = boxes(MET1)
        stripes = [box for box in metal if abs(box.height() - diff.height()) < 1e-6]
        pads = [box for box in metal if box not in stripes]
        return {"diff": diff, "stripes": stripes, "top": [box for box in pads if box.center().y > 0],
                "bottom": [box for box in pads if box.center().y < 0], "cell": cell}

    # SHAPES
    def box(self, layer, x1, y1, x2, y2, centre=False):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        (self.centre if centre else self.boxes).append((layer, box))

    def square(self, layer, x, y, size, centre=False):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, centre)

    def via1(self, x, y, centre=False, flat=False):
        """flat turns the pads across, for a via on a gate bar."""
        width, height = PAD[::-1] if flat else PAD
        self.square(VIA1, x, y, 0.15, centre)
        for layer in (MET1, MET2):
            self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, centre)

    def via2(self, x, y, centre=False):
        self.square(VIA2, x, y, 0.2, centre)
        self.square(MET3, x, y, 0.4, centre)
        self.box(MET2, x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2, centre)

    def vertical(self, x, y1, y2, centre=False):
        self.box(MET3, x - VERTICAL / 2, y1, x + VERTICAL / 2, y2, centre)

    def label(self, layer, net, x, y, mirrored=None):
        self.labels.append((layer, net, snap(x), snap(y)))
        if mirrored:
            self.labels.append((layer, mirrored, snap(-x), snap(y)))

    # DEVICES
    def unit(self, kind, x, y, flip=False, centre=False):
        self.instances.append((kind, snap(x), snap(y), flip, centre))
        return Unit(self.shapes[kind], snap(x), snap(y), flip)

    def row(self, kind, y, start, count):
        """count units of one kind leftward from start, GAP apart."""
        width = self.shapes[kind]["diff"].width()
        return [self.unit(kind, start - width / 2 - index * (width + GAP), y) for index in range(count)]

    def pairs(self, name, kind, y, count, source, drain):
        """count units leftward from the centre gap, P and N in turn, each net given alone or as a (P, N)
        pair of nets."""
        units = self.row(kind, y, -1.0, count)
        for index, unit in enumerate(units):
            nets = [net if isinstance(net, str) else net[index % 2] for net in (source, drain)]
            self.finger(name, unit, *nets)
        return units

    def finger(self, name, unit, source, drain):
        """Taps a one-finger unit of the left half, source on the left. Mirroring every other unit would
        give all units of one device of a P/N pair one direction of current and all of its partner's the
        other, so the units keep one direction here and the mirror image gives each device both."""
        self.tap(name, source, unit, 0)
        self.tap(name, drain, unit, 1)

    def beside(self, unit, kind):
        """x of a unit of kind placed left of unit, GAP apart."""
        return unit.diff.left - GAP - self.shapes[kind]["diff"].width() / 2

    # TRACKS
    def track(self, name, net, y):
        self.tracks[(name, net)] = [y, []]

    def reach(self, name, net, x):
        """Extends a track over a via at x. At x = 0 the track joins its mirror image."""
        self.tracks[(name, net)][1].append(x)

    def tap(self, name, net, unit, stripe):
        """A via from one stripe of a unit to the row's track of net."""
        y, xs = self.tracks[(name, net)]
        x = unit.stripes[stripe].center().x
        self.via1(x, y)
        xs.append(x)

    def crossover(self, name, first, second):
        """Swaps two neighbouring tracks at the centre line, first on a met1 jog and second on a met3 jog."""
        y1, y2 = self.tracks[(name, first)][0], self.tracks[(name, second)][0]
        low, high = min(y1, y2), max(y1, y2)
        for net in (first, second):
            self.reach(name, net, -CROSS)
        self.via1(-CROSS, y1, centre=True)
        self.via1(CROSS, y2, centre=True)
        self.box(MET1, -CROSS, y1 - 0.115, 0.115, y1 + 0.115, centre=True)
        self.box(MET1, -0.115, low - 0.115, 0.115, high + 0.115, centre=True)
        self.box(MET1, -0.115, y2 - 0.115, CROSS, y2 + 0.115, centre=True)
        self.via2(-CROSS, y2, centre=True)
        self.via2(CROSS, y1, centre=True)
        self.box(MET3, -CROSS, y2 - 0.2, 0.2, y2 + 0.2, centre=True)
        self.box(MET3, -0.2, low - 0.2, 0.2, high + 0.2, centre=True)
        self.box(MET3, -0.2, y1 - 0.2, CROSS, y1 + 0.2, centre=True)

    def finish_tracks(self):
        for (name, net), (y, xs) in self.tracks.items():
            if not xs:
                raise SystemExit(f"track {net} of {name} joins nothing")
            self.box(MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

    # GATES
    def bar(self, unit, pads, centre=False):
        """met1 over gate pads, grown away from the unit to 0.26 um so that a via can land on it, and to
        0.36 um along the pads where one short pad would miss the met1 area rule (m1.6)."""
        outward = pads[0].center().y > unit.diff.center().y
        y1 = pads[0].bottom if outward else pads[0].top - 0.26
        left, right = pads[0].left, pads[-1].right
        grow = max(0, 0.36 - (right - left)) / 2
        self.box(MET1, left - grow, y1, right + grow, y1 + 0.26, centre)
        return y1 + 0.13

    # TAPS
    def strip(self, kind, x1, x2, y, centre=True):
        """A tap strip with li and met1, n in a well or p on the substrate."""
        self.box(TAP, x1, y - 0.145, x2, y + 0.145, centre)
        self.box(NSDM if kind == "n" else PSDM, x1 - 0.125, y - 0.27, x2 + 0.125, y + 0.27, centre)
        for layer in (LI, MET1):
            self.box(layer, x1, y - 0.145, x2, y + 0.145, centre)
        for pitch, layer in ((0.34, LICON), (0.36, MCON)):
            count = int((x2 - x1 - 0.6) / pitch)
            first = (x1 + x2) / 2 - count * pitch / 2
            for index in range(count + 1):
                self.square(layer, first + index * pitch, y, 0.17, centre)

    def column(self, kind, x, y1, y2):
        """A tap strip along y at x, drawn where given and not mirrored."""
        self.box(TAP, x - 0.145, y1, x + 0.145, y2, True)
        self.box(NSDM if kind == "n" else PSDM, x - 0.27, y1, x + 0.27, y2, True)
        for layer in (LI, MET1):
            self.box(layer, x - 0.145, y1, x + 0.145, y2, True)
        for pitch, layer in ((0.34, LICON), (0.36, MCON)):
            count = int((y2 - y1 - 1.0) / pitch)
            for index in range(count + 1):
                self.square(layer, x, y1 + 0.5 + index * pitch, 0.17, True)

    def stack(self, x, y, centre=False):
        """met1 to met3."""
        self.via1(x, y, centre)
        self.via2(x, y, centre)


def pmos_rows(d):
    # ROW A
    # Ten tail units about the ib diode, then one half each of xmb1 and xmb2.
    d.track("a", "vdd", Y_A - 0.6)
    d.track("a", "tail", Y_A + 0.6)
    d.track("a", "vcn", Y_A - 3.0)
    d.track("a", "pr", Y_A - 1.8)
    diode = d.unit("source", 0, Y_A, centre=True)
    # The diode is drawn once on the centre line, so its source via must not be mirrored onto its drain.
    source = diode.stripes[0].center().x
    d.via1(source, d.tracks[("a", "vdd")][0], centre=True)
    d.reach("a", "vdd", source)
    tail = d.row("source", Y_A, diode.diff.left - GAP, 5)
    for unit in tail:
        d.finger("a", unit, "vdd", "tail")
    for net in ("vcn", "pr"):
        d.reach("a", net, 0)
    # The halves are 6 um tall and sit at the bottom of the row, on the ib bar.
    half_y = Y_A - 3.0
    vcn = d.unit("source_half", d.beside(tail[-1], "source_half"), half_y)
    d.tap("a", "vcn", vcn, 0)
    d.tap("a", "vdd", vcn, 1)
    pr = d.unit("source_half", d.beside(vcn, "source_half"), half_y)
    d.tap("a", "pr", pr, 0)
    d.tap("a", "vdd", pr, 1)

    # ROW B
    # xmtp and xmtn alternate from the centre, and the booster tail is raised to share the ib bar.
    d.track("b", "vdd", Y_B + 3.6)
    d.track("b", "bsp", Y_B + 4.8)
    d.track("b", "pp", Y_B - 1.2)
    d.track("b", "pn", Y_B - 1.8)
    sources = d.pairs("b", "source", Y_B, 5, "vdd", ("pp", "pn"))
    d.crossover("b", "pp", "pn")
    booster = d.unit("booster_tail", d.beside(sources[-1], "booster_tail"), Y_B + 4.5)
    d.tap("b", "bsp", booster, 0)
    d.tap("b", "vdd", booster, 1)

    # IB BAR
    # Joins the gates of rows A and B and the drain of the diode between them.
    left, top = pr.diff.left, diode.bottom[0].top
    d.box(MET1, left, sources[0].top[0].bottom, -left, top, centre=True)
    drain = diode.stripes[1]
    d.box(MET1, drain.left, top, drain.right, drain.bottom + 0.1, centre=True)

    # ROW C
    # PMOS cascodes about the centre, then halves of xmcpr and xmpcb, all three kinds aligned at the top.
    d.track("c", "outp", Y_C)
    d.track("c", "outn", Y_C - 0.6)
    d.track("c", "pp", Y_C - 2.4)
    d.track("c", "pn", Y_C - 3.0)
    d.track("c", "vbn", Y_C + 4.95)
    d.track("c", "pr", Y_C + 6.15)
    d.track("c", "vdd", Y_C + 7.125)
    cascodes = d.pairs("c", "pcascode", Y_C, 2, ("pp", "pn"), ("outp", "outn"))
    # Each pair takes met1 on one side in one row and on the other side in the next, so that both extract alike.
    d.crossover("c", "pn", "pp")
    d.crossover("c", "outp", "outn")
    reference = d.unit("ref_pcascode", d.beside(cascodes[-1], "ref_pcascode"), Y_C + 6.0)
    d.tap("c", "vbn", reference, 0)
    d.tap("c", "pr", reference, 1)
    bias = d.unit("pcascode_bias", d.beside(reference, "pcascode_bias"), Y_C + 7.125)
    d.tap("c", "vdd", bias, 0)
    drain, pad = bias.stripes[1], bias.top[0]
    d.box(MET1, pad.right - 0.1, drain.top, drain.right, pad.top)
    d.box(MET1, drain.left, drain.top - 0.1, drain.right, pad.top)
    vcp_y = pad.center().y
    d.box(MET1, pad.left, vcp_y - TRACK / 2, -pad.left, vcp_y + TRACK / 2, centre=True)

    # WELL, TAPS AND SUPPLY
    # A strip between rows B and C keeps row B within 15 um of a well tap (LU.3).
    top_tap, middle_tap, bottom_tap = Y_A + 7.4, Y_B - 7.35, Y_C - 8.55
    d.box(NWELL, X_SPINE - 0.6, bottom_tap - 0.6, -X_SPINE + 0.6, top_tap + 0.6, centre=True)
    for y in (top_tap, middle_tap, bottom_tap):
        d.strip("n", X_SPINE - 0.3, -X_SPINE + 0.3, y)
        d.stack(X_SPINE, y)
    d.vertical(X_SPINE, bottom_tap - 0.2, top_tap + 0.2)
    for name in "abc":
        d.reach(name, "vdd", X_SPINE)
        d.via2(X_SPINE, d.tracks[(name, "vdd")][0])
    return {"vcp_bar": vcp_y, "vcp_end": pad.left}


def quad(d):
    """The input pair, drawn whole: a half turn about its centre exchanges A and B, and their nets."""
    nets = {"A": ("inp", "fn"), "B": ("inn", "fp"), "D": ("tail", "tail")}
    drains = {net: [] for net in ("fn", "fp")}
    gates = {net: [] for net in ("inp", "inn")}
    for row, (y, pattern) in enumerate(zip(Y_D, QUAD)):
        sign = 1 if row == 0 else -1
        letters = pattern + pattern[::-1]
        for index, letter in enumerate(letters):
            x = (index - 2.5) * QUAD_PITCH
            unit = d.unit("input", x, y, centre=True)
            gate, drain = nets[letter]
            outer = unit.top if sign > 0 else unit.bottom
            inner = unit.bottom if sign > 0 else unit.top
            for pads in (outer, inner):
                d.bar(unit, pads, centre=True)
            # Sources on the outer side of each half, so that the half turn maps source stripes onto sources.
            source, drain_stripe = unit.stripes if x < 0 else unit.stripes[::-1]
            d.via1(source.center().x, y, centre=True)
            if letter == "D":
                # Dummies: gate, drain and source on tail, so LVS drops them as shorted.
                pad_y = outer[0].center().y
                d.box(MET1, unit.stripes[0].left, pad_y - TRACK / 2, unit.stripes[-1].right, pad_y + TRACK / 2, centre=True)
                for stripe in unit.stripes:
                    edge = stripe.top if sign > 0 else stripe.bottom
                    d.box(MET1, stripe.left, edge - sign * 0.1, stripe.right, pad_y, centre=True)
                d.via1(drain_stripe.center().x, y, centre=True)
                continue
            near = (letter == "A") == (row == 0)
            drains[drain].append((drain_stripe.center().x, y + sign * (0.6 if near else 1.2)))
            d.via1(*drains[drain][-1], centre=True)
            # Gate lines outside each row, the nearer one for the row's outer units.
            pad_y = outer[0].center().y
            line = pad_y + sign * (0.6 if near else 1.2)
            gates[gate].append((x, line))
            d.box(MET1, x - 0.13, min(pad_y, line), x + 0.13, max(pad_y, line), centre=True)
            d.via1(x, line, centre=True)

        # TAIL TRACK
        end = 2.5 * QUAD_PITCH + 0.6
        d.box(MET2, -end, y - TRACK / 2, end, y + TRACK / 2, centre=True)

    # DRAINS AND GATES TO THEIR VERTICALS
    for net, points, x_end in (("fp", drains["fp"], -X_FOLD), ("fn", drains["fn"], X_FOLD),
                               ("inp", gates["inp"], -X_INPUT), ("inn", gates["inn"], X_INPUT)):
        for line in sorted({y for _, y in points}):
            xs = [x for x, y in points if y == line] + [x_end]
            d.box(MET2, min(xs) - 0.2, line - TRACK / 2, max(xs) + 0.2, line + TRACK / 2, centre=True)
            d.via2(x_end, line, centre=True)
    lines = sorted({y for points in gates.values() for _, y in points})
    d.vertical(-X_INPUT, lines[0] - 0.2, lines[-2] + 0.2, centre=True)
    d.vertical(X_INPUT, lines[1] - 0.2, lines[-1] + 0.2, centre=True)

    # WELL ON TAIL
    # Columns at the sides close the taps into a ring, because the middle of the pair lies over 15 um from
    # the strips above and below it (LU.3).
    strips = (lines[-1] + 0.63, lines[0] - 0.63)
    for y in strips:
        d.strip("n", -6.2, 6.2, y)
        d.stack(-X_TAIL, y)
    for x in (-5.4, 5.4):
        d.column("n", x, strips[1], strips[0])
    d.box(NWELL, -6.8, strips[1] - 0.6, 6.8, strips[0] + 0.6, centre=True)
    d.vertical(-X_TAIL, strips[1] - 0.2, Y_A + 0.8)
    for y in Y_D:
        d.via2(-X_TAIL, y)
    d.reach("a", "tail", -X_TAIL)
    d.via2(-X_TAIL, d.tracks[("a", "tail")][0])


def nmos_rows(d):
    # ROW F
    # NMOS cascodes about the centre, gates on two lines above the row, then a half of xmcr.
    d.track("f", "outp", Y_F + 1.2)
    d.track("f", "outn", Y_F + 1.8)
    d.track("f", "fp", Y_F - 1.2)
    d.track("f", "fn", Y_F - 1.8)
    d.track("f", "vbn", Y_F + 2.5)
    d.track("f", "fr", Y_F + 3.1)
    d.track("f", "gp", Y_F + 5.875)
    d.track("f", "gn", Y_F + 6.475)
    cascodes = d.pairs("f", "ncascode", Y_F, 4, ("fp", "fn"), ("outp", "outn"))
    for index, unit in enumerate(cascodes):
        gate = "gn" if index % 2 else "gp"
        pad_y = d.bar(unit, unit.top)
        line = d.tracks[("f", gate)][0]
        d.box(MET1, unit.x - 0.13, pad_y, unit.x + 0.13, line)
        d.via1(unit.x, line)
        d.reach("f", gate, unit.x)
    for first, second in (("outn", "outp"), ("fp", "fn"), ("gn", "gp")):
        d.crossover("f", first, second)
    reference = d.unit("ref_ncascode", d.beside(cascodes[-1], "ref_ncascode"), Y_F + 3.0)
    d.tap("f", "vbn", reference, 0)
    d.tap("f", "fr", reference, 1)
    for net in ("fr", "vbn"):
        d.reach("f", net, 0)
    gate_y = d.bar(reference, reference.top)
    d.via1(reference.x, gate_y, flat=True)
    d.box(MET2, X_BIAS[0] - 1.1, gate_y - TRACK / 2, reference.x + 0.2, gate_y + TRACK / 2)
    places = {"xmcr_gate": gate_y}

    # ROW G
    # Sinks about the centre on one gate bar below the row, then a half of xmsr raised to the top.
    d.track("g", "fp", Y_G - 1.2)
    d.track("g", "fn", Y_G - 1.8)
    d.track("g", "vss", Y_G + 3.6)
    d.track("g", "fr", Y_G + 4.8)
    sinks = d.pairs("g", "sink", Y_G, 5, "vss", ("fp", "fn"))
    d.crossover("g", "fn", "fp")
    pad = sinks[-1].bottom[0]
    d.box(MET1, pad.left, pad.top - 0.26, -pad.left, pad.top, centre=True)
    reference = d.unit("ref_sink", d.beside(sinks[-1], "ref_sink"), Y_G + 4.625)
    d.tap("g", "fr", reference, 0)
    d.tap("g", "vss", reference, 1)
    for net in ("fr", "vss"):
        d.reach("g", net, 0)
    d.reach("g", "vss", -RING_X)
    d.via1(-RING_X, d.tracks[("g", "vss")][0])
    gate_y = d.bar(reference, reference.top)
    d.via1(reference.x, gate_y, flat=True)
    d.box(MET2, X_VBN - 0.2, gate_y - TRACK / 2, reference.x + 0.2, gate_y + TRACK / 2)
    d.via2(X_VBN, gate_y)
    return places


def resistor(d, x, y, centre=False):
    """A res_high_po of w = 10, l = 1, current along y, drawn as the kit's fixed-width cells are.

    Magic's generator has procedures for the fixed widths only. Magic extracts this one as res_high_po w=10 l=1.
    """
    half = 5.0
    d.box(POLY, x - half, y - 2.58, x + half, y + 2.58, centre)
    d.box(RPM, x - half - 0.2, y - 2.78, x + half + 0.2, y + 2.78, centre)
    d.box(PSDM, x - half - 0.11, y - 2.69, x + half + 0.11, y + 2.69, centre)
    d.box(NPC, x - half - 0.095, y - 2.675, x + half + 0.095, y + 2.675, centre)
    d.box(POLY_RES, x - half, y - 0.5, x + half, y + 0.5, centre)
    for sign in (1, -1):
        slot = 0.355
        while slot + 0.095 <= half - 0.285:
            for cx in (x - slot, x + slot):
                d.box(LICON, cx - 0.095, y + sign * 0.5, cx + 0.095, y + sign * 2.5, centre)
            slot += 0.71
        d.box(LI, x - half, y + sign * 0.42, x + half, y + sign * 2.58, centre)
        d.box(MET1, x - half + 0.02, y + sign * 0.475, x + half - 0.02, y + sign * 2.52, centre)
        for row in range(5):
            for column in range(26):
                d.square(MCON, x - 4.5 + column * 0.36, y + sign * (0.87 + row * 0.36), 0.17, centre)


def boosters(d):
    # INPUT PAIR IN ITS OWN WELL
    gain, booster = (d.unit("booster_input", x, Y_BOOST) for x in X_BOOST)
    bar_y = d.bar(gain, gain.top)
    d.bar(booster, booster.top)
    d.via1(gain.x, bar_y, flat=True)
    d.box(MET2, X_FR - 0.2, bar_y - TRACK / 2, gain.x + 0.2, bar_y + TRACK / 2)
    d.via2(X_FR, bar_y)
    d.via1(booster.x, bar_y, flat=True)
    d.box(MET2, booster.x - 0.2, bar_y - TRACK / 2, -X_FOLD + 0.2, bar_y + TRACK / 2)
    d.via2(-X_FOLD, bar_y)
    tap_y = gain.diff.bottom - 0.6
    for stripe in (gain.stripes[1], booster.stripes[0]):
        d.box(MET1, stripe.left, tap_y, stripe.right, stripe.bottom + 0.1)
    d.strip("n", X_BSP - 0.3, -8.8, tap_y, centre=False)
    d.stack(X_BSP, tap_y)
    d.box(NWELL, X_BSP - 0.6, tap_y - 0.5, -8.4, gain.diff.top + 0.6)
    drain_y = Y_BOOST - 1.2
    d.via1(gain.stripes[0].center().x, drain_y)
    d.via1(booster.stripes[1].center().x, drain_y)

    # LOADS
    diode, load = (d.unit("booster_load", x, Y_LOAD) for x in X_LOAD)
    pad = diode.top[0]
    d.box(MET1, pad.left, pad.bottom, load.top[0].right, pad.bottom + 0.26)
    stripe = diode.stripes[0]
    d.box(MET1, stripe.left, stripe.top - 0.1, pad.left + 0.1, pad.bottom + 0.26)
    x = gain.stripes[0].center().x
    d.box(MET2, x - 0.13, pad.bottom + 0.13, x + 0.13, drain_y)
    d.via1(x, pad.bottom + 0.13, flat=True)
    x = booster.stripes[1].center().x
    other = load.stripes[1].center().x
    d.box(MET2, min(x, other) - 0.13, XRGP[1] + 2.2, max(x, other) + 0.13, drain_y)
    d.via1(other, Y_LOAD - 0.4)
    d.via1(x, XRGP[1] + 2.2)
    ground = (diode.stripes[1], load.stripes[0])
    d.box(MET1, ground[0].left, ground[0].bottom - 0.3, ground[1].right, ground[0].bottom + 0.1)
    # The loads lie over 15 um from the ring, so a substrate strip under them takes their ground (LU.2).
    substrate_y = ground[0].bottom - 1.0
    d.strip("p", diode.diff.left, load.diff.right, substrate_y, centre=False)
    d.box(MET1, ground[0].left, substrate_y, ground[1].right, ground[0].bottom - 0.3)
    middle = (ground[0].center().x + ground[1].center().x) / 2
    d.via1(middle, ground[0].bottom - 0.15)
    d.box(MET2, -RING_X, ground[0].bottom - 0.15 - TRACK / 2, middle + 0.2, ground[0].bottom - 0.15 + TRACK / 2)
    d.via1(-RING_X, ground[0].bottom - 0.15)

    # RESISTOR AND GATE CAPACITOR
    resistor(d, *XRGP)
    gate_y = d.tracks[("f", "gp")][0]
    d.via1(-16.0, XRGP[1] - 1.5)
    d.box(MET2, -16.15, gate_y, -15.85, XRGP[1] - 1.5)
    capacitor = d.unit("gate_cap", *GATE_CAP)
    cap_bar = d.bar(capacitor, capacitor.top)
    d.via1(capacitor.x, cap_bar, flat=True)
    d.box(MET2, capacitor.x - 0.2, gate_y, capacitor.x + 0.2, cap_bar)
    d.reach("f", "gp", capacitor.x)
    left, right = capacitor.stripes
    d.box(MET1, left.left, left.bottom - 0.3, right.right, left.bottom + 0.1)
    d.box(MET1, -RING_X, Y_F - 0.3, left.right, Y_F + 0.3)

    # CASCODE BIAS
    diode, copy = (d.unit("nbias", x, Y_BIAS) for x in X_BIAS)
    pad = diode.top[0]
    d.box(MET1, pad.left, pad.bottom, copy.top[0].right, pad.bottom + 0.26)
    stripe = diode.stripes[0]
    stack_y = stripe.top - 0.3
    d.box(MET1, stripe.left, stack_y, pad.left + 0.1, pad.bottom + 0.26)
    d.stack(stripe.center().x, stack_y)
    d.stack(copy.stripes[1].center().x, stack_y)
    ground = (diode.stripes[1], copy.stripes[0])
    ground_y = ground[0].bottom - 0.35
    d.box(MET1, ground[0].left, ground_y - 0.16, ground[1].right, ground[0].bottom + 0.1)
    d.via1((ground[0].center().x + ground[1].center().x) / 2, ground_y)
    d.box(MET2, -RING_X, ground_y - TRACK / 2, ground[1].center().x, ground_y + TRACK / 2)
    d.via1(-RING_X, ground_y)
    return {"booster_bar": bar_y, "bsp_tap": tap_y, "bias": stack_y, "vcn_x": stripe.center().x, "vcp_x": copy.stripes[1].center().x}


def cmfb(d):
    # COMMON-MODE RESISTOR
    resistor(d, 0, XRCM_Y, centre=True)
    # Fingers, not one sheet, so the gate bar does not join a met1 area that takes wide spacing (m1.3ab).
    for x in (-4.0, -1.5, 1.5, 4.0):
        d.box(MET1, x - 0.5, XRCM_Y + 2.4, x + 0.5, Y_G - 6.3, centre=True)

    # CAPACITORS
    d.unit("cc", *CC, flip=True)
    d.unit("cs", *CS)
    lines = dict(Y_LINES)
    d.box(MET3, CC[0] + 3.0, lines["cmc"] - 0.2, CC[0] + 3.4, CC[1] - 3.5)
    d.via2(CC[0] + 3.2, lines["cmc"])
    d.stack(-3.5, XRCM_Y - 1.5)
    d.vertical(-3.5, lines["cmc"] - 0.2, XRCM_Y - 1.3)
    d.via2(-3.5, lines["cmc"])
    d.square(VIA3, X_OUT, CC[1], 0.2)
    d.box(MET4, CC[0] + 3.5, CC[1] - 0.3, X_OUT + 0.2, CC[1] + 0.3)

    # SWITCHES
    # One transmission gate a column, its PMOS above its NMOS with the stripes joined between them.
    columns = []
    for x in X_SWITCH:
        p = d.unit("switch_p", x, Y_SWITCH[0])
        n = d.unit("switch_n", x, Y_SWITCH[1])
        for upper, lower in zip(p.stripes, n.stripes):
            d.box(MET1, upper.left, lower.top - 0.1, upper.right, upper.bottom + 0.1)
        columns.append((p, n))
    sap_y, sbp_y, out_y, vcm_y = -115.4, -114.8, -114.2, -116.0
    for index, (p, n) in enumerate(columns):
        first = index % 2 == 0
        d.via1(p.stripes[0].center().x, sap_y if first else sbp_y)
    d.box(MET2, columns[0][0].stripes[0].center().x - 0.2, sap_y - TRACK / 2, columns[2][0].stripes[0].center().x + 0.2, sap_y + TRACK / 2)
    d.box(MET2, columns[1][0].stripes[0].center().x - 0.2, sbp_y - TRACK / 2, columns[3][0].stripes[0].center().x + 0.2, sbp_y + TRACK / 2)
    ends = [("vcm", vcm_y, -117.685), ("vbn", out_y, lines["vbn"]), ("outp", out_y, lines["outp"]), ("cmc", out_y, lines["cmc"])]
    for (p, n), (net, start, end) in zip(columns, ends):
        x = p.stripes[1].center().x
        d.stack(x, start)
        d.vertical(x, min(start, end) - 0.2, max(start, end) + 0.2)
        d.via2(x, end)
    d.stack(X_SAP, sap_y)
    # Over 1.2 um from the bottom plate (capm.2b), the top plate is reached on met4.
    d.vertical(X_SAP, sap_y - 0.2, CS[1] - 3.77)
    d.square(VIA3, X_SAP, CS[1] - 3.97, 0.2)
    d.box(MET4, X_SAP - 0.3, CS[1] - 4.17, X_SAP + 0.3, CS[1] - 1.8)
    d.stack(X_SBP, sbp_y)
    d.vertical(X_SBP, sbp_y - 0.2, CS[1] - 2.0)

    # GATE LINES
    # The two gates of a phase share a bar. The phi1 bars take vias straight to their lines, and the phi2
    # gates reach lines 0.6 um farther out on met1 risers.
    for (first, second), net in (((0, 1), "ph1b"), ((2, 3), "ph2b"), ((0, 1), "ph1"), ((2, 3), "ph2")):
        side = 0 if net.endswith("b") else 1
        units = (columns[first][side], columns[second][side])
        pads = [unit.top[0] if side == 0 else unit.bottom[0] for unit in units]
        y = d.bar(units[0], pads)
        lines.setdefault(net, y - 0.6 if net == "ph2" else y)
        for unit in units:
            d.box(MET1, unit.x - 0.13, min(y, lines[net]), unit.x + 0.13, max(y, lines[net]))
            d.via1(unit.x, lines[net], flat=lines[net] == y)
    lines["vcm"] = lines["ph2"] - 0.6
    for net in ("vbn", "cmc", "ph2b", "ph1b", "ph1", "ph2", "vcm"):
        d.box(MET2, -25.6, lines[net] - TRACK / 2, 25.6, lines[net] + TRACK / 2, centre=True)
    d.box(MET2, columns[2][0].stripes[1].center().x - 0.2, lines["outp"] - TRACK / 2, X_OUT + 0.2, lines["outp"] + TRACK / 2)
    d.via2(X_OUT, lines["outp"])

    # SWITCH WELL
    well = d.shapes["switch_p"]["cell"].dbbox()
    d.box(NWELL, X_SPINE - 0.4, Y_SWITCH[0] + well.bottom, X_SWITCH[-1] + 1.0, Y_SWITCH[0] + 0.855)
    d.strip("n", X_SPINE - 0.15, X_SPINE + 1.4, Y_SWITCH[0], centre=False)
    d.stack(X_SPINE, Y_SWITCH[0])
    return lines


def ring(d):
    """The substrate ring, a p tap strip on vss around the block."""
    top, bottom = RING_Y
    d.strip("p", -RING_X - 0.145, RING_X + 0.145, top)
    d.strip("p", -RING_X - 0.145, RING_X + 0.145, bottom)
    for sign in (1, -1):
        d.column("p", sign * RING_X, bottom, top)
    d.strip("p", -RING_X, RING_X, Y_F + 7.2)
    # Between the NMOS rows, so that the sinks lie within 15 um of a substrate tap (LU.2).
    d.strip("p", GATE_CAP[0] + 4.6, -GATE_CAP[0] - 4.6, Y_F - 6.0)


def verticals(d, places):
    def at(name, net):
        return d.tracks[(name, net)][0]

    def riser(x, y1, y2, vias=(), tracks=()):
        d.vertical(x, min(y1, y2) - 0.2, max(y1, y2) + 0.2)
        for y in vias:
            d.via2(x, y)
        for name, net in tracks:
            d.reach(name, net, x)
            d.via2(x, d.tracks[(name, net)][0])

    riser(X_PP, at("b", "pp"), at("c", "pp"), tracks=[("b", "pp"), ("c", "pp")])
    riser(X_OUT, at("c", "outp"), Y_LINES["outp"], tracks=[("c", "outp"), ("f", "outp")])
    riser(X_PR, at("a", "pr"), at("c", "pr"), tracks=[("a", "pr"), ("c", "pr")])
    riser(X_PR, at("c", "vbn"), at("f", "vbn"), tracks=[("c", "vbn"), ("f", "vbn")])
    riser(X_FR, places["booster_bar"], at("g", "fr"), tracks=[("f", "fr"), ("g", "fr")])
    riser(X_BSP, at("b", "bsp"), places["bsp_tap"], tracks=[("b", "bsp")])
    riser(-X_FOLD, places["booster_bar"], at("g", "fp"), tracks=[("f", "fp"), ("g", "fp")])
    riser(X_VBN, at("f", "vbn"), Y_LINES["vbn"], vias=[Y_LINES["vbn"]], tracks=[("f", "vbn")])

    # vcn and vcp from the PMOS rows to the cascode bias
    x = places["vcn_x"]
    riser(x, at("a", "vcn"), places["xmcr_gate"], tracks=[("a", "vcn")])
    d.via2(x, places["xmcr_gate"])
    x, y = places["vcp_x"], places["vcp_bar"]
    riser(x, y, places["bias"])
    d.stack(x, y)
    d.box(MET1, x - 0.3, y - TRACK / 2, places["vcp_end"] + 0.3, y + TRACK / 2)

    # SUPPLY
    d.vertical(X_SPINE, Y_SWITCH[0] - 0.2, Y_C - 8.35)


def labels(d, lines):
    # PORTS
    d.label(MET3, "vdd", X_SPINE, Y_B, mirrored="vdd")
    d.label(MET1, "vss", -RING_X, Y_Q, mirrored="vss")
    d.label(MET3, "inp", -X_INPUT, Y_Q, mirrored="inn")
    d.label(MET3, "outp", X_OUT, Y_D[0], mirrored="outn")
    for net in ("vcm", "ph1", "ph1b", "ph2", "ph2b"):
        d.label(MET2, net, -25.0, lines[net])
    d.label(MET1, "ib", 0, Y_A - 6.8)

    # INNER NETS
    d.label(MET3, "tail", -X_TAIL, Y_B, mirrored="tail")
    d.label(MET3, "fp", -X_FOLD, Y_F + 2.0, mirrored="fn")
    d.label(MET2, "gp", -15.0, d.tracks[("f", "gp")][0], mirrored="gn")
    d.label(MET2, "bop", -9.57, Y_LOAD - 1.5, mirrored="bon")
    d.label(MET3, "fr", X_FR, Y_F + 0.6, mirrored="fr")
    d.label(MET2, "vbn", 0, lines["vbn"])
    d.label(MET3, "vcn", X_BIAS[0] - 0.895, Y_B, mirrored="vcn")
    d.label(MET3, "vcp", X_BIAS[1] + 0.895, Y_BOOST, mirrored="vcp")
    d.label(MET2, "cmc", 0, lines["cmc"])
    d.label(MET1, "cmg", 0, Y_G - 6.29)
    d.label(MET3, "pp", X_PP, Y_B - 4.0, mirrored="pn")


def build(d):
    layout = d.layout
    top = layout.create_cell("rt_ota")
    d.finish_tracks()

    def insert(layer, box):
        top.shapes(layout.layer(*layer)).insert(box)

    for kind, x, y, flip, centre in d.instances:
        cell = d.cells[kind].cell_index()
        top.insert(db.DCellInstArray(cell, db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0, db.DVector(x, y))))
        if not centre:
            top.insert(db.DCellInstArray(cell, db.DTrans(db.DTrans.R0 if flip else db.DTrans.M90, db.DVector(-x, y))))
    for layer, box in d.boxes:
        insert(layer, box)
        insert(layer, db.DBox(-box.right, box.bottom, -box.left, box.top))
    for layer, box in d.centre:
        insert(layer, box)

    # IMPLANTS AND WELLS
    # Gaps under each layer's spacing rule are filled, so neighbouring units share one implant.
    for layer, reach in ((PSDM, 0.2), (NSDM, 0.2), (LVTN, 0.2), (NPC, 0.14)):
        index = layout.layer(*layer)
        region = db.Region(top.begin_shapes_rec(index))
        grown = region.sized(int(reach * 1000)).sized(-int(reach * 1000))
        top.shapes(index).insert(grown - region)

    for layer, net, x, y in d.labels:
        top.shapes(layout.layer(layer[0], LABEL)).insert(db.DText(net, db.DTrans(x, y)))
        insert((layer[0], PIN), db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))
    return top


def draw():
    with tempfile.TemporaryDirectory() as workdir:
        gds, names = generate(workdir)
        layout = db.Layout()
        layout.read(gds)
    for cell in list(layout.each_cell()):
        if cell.name not in names.values():
            layout.delete_cell(cell.cell_index())
    cells = {kind: layout.cell(name) for kind, name in names.items()}

    # Magic reads each generated boundary in the flattened cell as the cell's own boundary redefined.
    for cell in cells.values():
        cell.shapes(layout.layer(*BOUNDARY)).clear()
    d = Drawing(layout, cells)
    places = pmos_rows(d)
    quad(d)
    places.update(nmos_rows(d))
    places.update(boosters(d))
    lines = cmfb(d)
    ring(d)
    verticals(d, places)
    labels(d, lines)
    return layout, build(d)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: rt_ota.py OUTPUT.gds")
    layout, top = draw()
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(sys.argv[1], options)
