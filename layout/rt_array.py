import sys

import klayout.db as db

# PLACEMENT
# The lower block, rows from the bus band outward. p/n is the side, 0-4 the tap, f a Cf unit.
# The upper block is this table turned by a half turn about the array centre with the sides
# exchanged, and so is every shape drawn for the lower block. A P net thus meets the half-turned
# image of what its N net meets, and the two extract alike. Within the lower block the P units and
# the N units of each group (taps 0+3, taps 1+4, tap 2, Cf) have equal coordinate sums, so each
# group of each side is centred once the half turn makes the N units the upper block's P units.
# Every column holds units of one bottom net.
PLACEMENT = """
p0 n3 pf nf nf pf n2 p2
p1 n1 pf nf nf pf n1 p4
p2 n2 pf nf nf pf n3 p3
"""

# Bus rows of the P side, from the upper block in to the centre of the band. The N rows are their
# half-turned images below the centre. The buffer and integrator outputs sit six rows apart.
BUS_ROWS = ["bp", "tp1", "tp3", "tp0", "tp2", "tp4", "fip", "fop"]

# LAYERS
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL, PIN = 5, 16
DBU = 0.001

# UNIT
CAP = 8.5             # capm side, about 150 fF
RIM = 0.14            # m3 around capm (capm.3)
PLATE = CAP + 2 * RIM
CUT = 0.2             # via2 and via3
CONTACT = 0.35        # via3 centre from the capm edge: 0.14 enclosure (capm.4) and margin

# CHANNEL
# Each column's top plates leave to the channel on its right, one m4 track for each run of units
# on one net, the runs nearest the band closest to the column, then the bottom-plate riser. A vss shield runs
# between every two verticals and folds over the first strap of each run, so a tap top couples to
# vss and its own plates only. Magic extracts m4 to m3 fringe out to 8 um, and tap-to-tap or
# tap-to-bottom coupling would add to a weight.
TRACK = 0.4           # m4 width of a strap, track or riser
SHIELD = 0.4          # wide enough to land the dummies' via3 (m4.3)
# Twice the m4 spacing from a vertical to its shields takes a quarter off the sidewall share of a
# top plate's capacitance to vss.
GAP = 0.6
SLOT = TRACK + SHIELD + 2 * GAP
MAX_RUNS = 3
CHANNEL = 9.5

# PITCH
# 2 um between capm rows keeps the m3 of a dummy 1.2 um from the next plate (capm.2b).
PITCH_X = PLATE + CHANNEL
PITCH_Y = CAP + 2.0

# The lower block sits this far left of the centre and the upper block as far right, so that in the
# band the channels of the two blocks interleave, their outer shields at least 0.7 um apart with
# three tracks and a riser in a column.
STAGGER = 4.3

# BAND
# Between the blocks all sixteen buses run on m2 under a vss m3 plane, with a vss m2 line between
# every two of them. Verticals cross the plane on m4 and drop to their bus through a hole in it.
CLEAR = 1.4           # m3 of the band from any plate (capm.2b, Magic's 1.34 um to capm)
BUS_PITCH = 1.8       # 0.55 um from a bus to the vss lines beside it
BUS = 0.3
PLANE_CLEAR = 0.45    # m3 plane around an island, over the 0.4 um of wide m3 (m3.3cd)
HALF_BAND = (len(BUS_ROWS) - 0.5) * BUS_PITCH + 1.6   # 0.5 um of plane past the outermost holes


def dbu(value):
    return round(value / 0.005) * 5


def mirror_net(net):
    pairs = {"bp": "bn", "fip": "fin", "fop": "fon"}
    pairs.update({value: key for key, value in pairs.items()})
    if net in pairs:
        return pairs[net]
    if net.startswith(("tp", "tn")):
        return ("tn" if net[1] == "p" else "tp") + net[2:]
    return net


def bus_y(net):
    """Bus centre: P rows above the centre of the band, N rows at their mirror below."""
    if net in BUS_ROWS:
        return (len(BUS_ROWS) - 0.5 - BUS_ROWS.index(net)) * BUS_PITCH
    return -bus_y(mirror_net(net))


def nets_of(code):
    side, tap = code[0], code[1]
    if tap == "f":
        return ("fip", "fop") if side == "p" else ("fin", "fon")
    return f"t{side}{tap}", "bp" if side == "p" else "bn"


class Half:
    """Shapes of the lower block with its routes, in database units, ready to be turned."""

    def __init__(self):
        self.boxes = []
        self.holes = []
        self.drops = []   # (net, x1, x2) where a vertical lands on its bus

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def drop(self, net, x, start):
        """A vertical from start up to the bus of net, with its via stack and plane hole."""
        stack = bus_y(net)
        self.box(MET4, x, start, x + TRACK, stack + 0.65)
        self.box(MET3, x, stack - 0.2, x + TRACK, stack + 0.65)
        self.cut(VIA3, x + TRACK / 2, stack + 0.45)
        self.cut(VIA2, x + TRACK / 2, stack)
        self.holes.append(db.Box(dbu(x - PLANE_CLEAR), dbu(stack - 0.2 - PLANE_CLEAR),
                                 dbu(x + TRACK + PLANE_CLEAR), dbu(stack + 0.65 + PLANE_CLEAR)))
        self.drops.append((net, dbu(x), dbu(x + TRACK)))

    def shield(self, x, start):
        """A vss vertical from start to the far edge of the plane, tied to it near the block."""
        self.box(MET4, x, start, x + SHIELD, HALF_BAND - 0.3)
        self.cut(VIA3, x + SHIELD / 2, -HALF_BAND + 0.35)


def lower_block(placement):
    rows = [line.split() for line in placement.strip().splitlines()]
    nrows, ncols = len(rows), len(rows[0])
    if nrows > MAX_RUNS:
        raise SystemExit(f"{nrows} rows may need more than the {MAX_RUNS} tracks that the stagger leaves room for")
    half = Half()
    box, cut = half.box, half.cut

    def x_of(column):
        return (column - (ncols - 1) / 2) * PITCH_X - STAGGER

    def y_of(row):
        return -(HALF_BAND + CLEAR + PLATE / 2 + (row + 1) * PITCH_Y)

    def unit(x, y):
        box(CAPM, x - CAP / 2, y - CAP / 2, x + CAP / 2, y + CAP / 2)
        box(MET3, x - PLATE / 2, y - PLATE / 2, x + PLATE / 2, y + PLATE / 2)
        contact = x + CAP / 2 - CONTACT
        cut(VIA3, contact, y)
        return contact - CUT / 2 - 0.1

    def dummy(x, y, end):
        # Both plates on vss, so LVS drops the dummy as shorted.
        box(MET4, unit(x, y), y - TRACK / 2, end, y + TRACK / 2)
        box(MET3, x + PLATE / 2 - 0.1, y - 0.3, x + PLATE / 2 + 0.75, y + 0.3)
        cut(VIA3, x + PLATE / 2 + 0.5, y)

    for column in range(-1, ncols + 1):
        x = x_of(column)
        edge = x + PLATE / 2

        def shield_x(slot):
            return edge + 0.3 + slot * SLOT

        def track_x(slot):
            return shield_x(slot) + SHIELD + GAP

        # DUMMY COLUMNS
        if not 0 <= column < ncols:
            for row in range(-1, nrows + 1):
                dummy(x, y_of(row), shield_x(0) + SHIELD)
            half.shield(shield_x(0), y_of(nrows) - TRACK / 2)
            outer = shield_x(0) + SHIELD
            continue
        codes = [rows[row][column] for row in range(nrows)]

        # RUNS
        # Neighbouring units of one top net share a track, which starts at the unit farthest from
        # the band. Each unit reaches it on a strap of its own, as a tap unit does, so a Cf unit
        # carries the same wiring to its bottom plate as a tap unit. An m4 spine over the plates
        # would add about 2 fF a column to Cf alone.
        runs = []
        for row, code in enumerate(codes):
            net = nets_of(code)[0]
            if runs and runs[-1][0] == net:
                runs[-1][1].append(row)
            else:
                runs.append((net, [row]))
        riser_slot = len(runs)

        # BOTTOM PLATES
        # The sheet leaves on an m3 jog under the lowest strap and climbs the slot after the
        # last track on m4.
        bottoms = {nets_of(code)[1] for code in codes}
        if len(bottoms) != 1:
            raise SystemExit(f"column {column} mixes bottom nets {sorted(bottoms)}")
        bottom = bottoms.pop()
        low = y_of(nrows - 1) - PLATE / 2
        box(MET3, x - PLATE / 2, y_of(0) + PLATE / 2, edge, low)
        riser = track_x(riser_slot)
        box(MET3, edge - 1.0, low, riser + TRACK + 0.1, low + 2.0)
        for height in (0.7, 1.3):
            cut(VIA3, riser + TRACK / 2, low + height)
        half.drop(bottom, riser, low + 0.4)

        # TRACKS AND SHIELDS
        for slot, (net, run_rows) in enumerate(runs):
            first, last = y_of(run_rows[0]), y_of(run_rows[-1])
            fold = first + TRACK / 2 + GAP
            box(MET4, shield_x(0), fold, shield_x(slot) + SHIELD, fold + SHIELD)
            half.shield(shield_x(slot), fold)
            for row in run_rows:
                y = y_of(row)
                box(MET4, unit(x, y), y - TRACK / 2, track_x(slot) + TRACK, y + TRACK / 2)
            half.drop(net, track_x(slot), last - TRACK / 2)

            # Between two straps of a run a vss piece keeps the track off the plates' edge, where
            # the fringe would add to the weight. The straps cut the piece off, so an m4 tie over
            # the plate gap joins it to the outer shield of the column on the left.
            for upper, lower in zip(run_rows, run_rows[1:]):
                start, end = y_of(lower) + TRACK / 2 + GAP, y_of(upper) - TRACK / 2 - GAP
                box(MET4, shield_x(slot), start, shield_x(slot) + SHIELD, end)
                middle = (start + end) / 2
                box(MET4, outer - SHIELD, middle - SHIELD / 2, shield_x(slot) + SHIELD, middle + SHIELD / 2)

        # The fold under the lowest strap closes the shielding below the tracks; two shields flank
        # the riser down to its jog, and the outer one reaches the far dummy's strap.
        lowest = y_of(nrows - 1) - TRACK / 2 - GAP
        box(MET4, shield_x(0), lowest - SHIELD, shield_x(riser_slot) + SHIELD, lowest)
        half.shield(shield_x(riser_slot), low)
        half.shield(shield_x(riser_slot + 1), y_of(nrows) - TRACK / 2)
        outer = shield_x(riser_slot + 1) + SHIELD

        # DUMMY ROWS
        dummy(x, y_of(-1), shield_x(0) + SHIELD)
        dummy(x, y_of(nrows), shield_x(riser_slot + 1) + SHIELD)

    return half


def turned(box):
    return db.Box(-box.right, -box.top, -box.left, -box.bottom)


def draw(placement):
    half = lower_block(placement)
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("rt_array")

    def insert(layer, shape):
        cell.shapes(layout.layer(*layer)).insert(shape)

    def port(layer, name, x, y):
        insert((layer[0], PIN), db.Box(x - 150, y - 150, x + 150, y + 150))
        insert((layer[0], LABEL), db.Text(name, db.Trans(db.Vector(x, y))))

    # BLOCKS
    for layer, box in half.boxes:
        insert(layer, box)
        insert(layer, turned(box))
    extent = db.Box()
    for _, box in half.boxes:
        extent += box
        extent += turned(box)
    left, right = extent.left - 500, extent.right + 500
    top = dbu(HALF_BAND)

    # BUSES
    # Each P bus spans its drops from both blocks and is labelled at its left end; the N bus is
    # its half-turned image.
    reach = {}
    for net, x1, x2 in half.drops:
        for name, a, b in ((net, x1, x2), (mirror_net(net), -x2, -x1)):
            low, high = reach.get(name, (a, b))
            reach[name] = (min(low, a), max(high, b))
    for net in BUS_ROWS:
        if net not in reach:
            raise SystemExit(f"no unit drops to the bus of {net}")
        y = dbu(bus_y(net))
        start, end = reach[net][0] - 1000, reach[net][1] + 300
        bus = db.Box(start, y - dbu(BUS / 2), end, y + dbu(BUS / 2))
        insert(MET2, bus)
        insert(MET2, turned(bus))
        port(MET2, net, start + 500, y)
        port(MET2, mirror_net(net), -start - 500, -y)

    # VSS LINES AND PLANE
    for index in range(-len(BUS_ROWS), len(BUS_ROWS) + 1):
        y = dbu(index * BUS_PITCH)
        insert(MET2, db.Box(left + 100, y - 200, right - 100, y + 200))
        for x in (left + 400, right - 400):
            insert(VIA2, db.Box(x - 100, y - 100, x + 100, y + 100))
    plane = db.Region(db.Box(left, -top, right, top))
    holes = db.Region()
    for hole in half.holes:
        holes.insert(hole)
        holes.insert(turned(hole))
    plane -= holes
    insert(MET3, plane)
    port(MET3, "vss", left + 300, top - 300)

    return layout


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: rt_array.py OUTPUT.gds")
    draw(PLACEMENT).write(sys.argv[1])
