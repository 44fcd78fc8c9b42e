import sys

import klayout.db as db

# PLACEMENT
# Rows from the top. p/n is the side, 0-4 the tap, f a Cf unit. On each side taps 0 and 3,
# taps 1 and 4, tap 2 and Cf are point-symmetric about the array centre. The dummy ring is
# added around the table. Every column holds units of one bottom net (one side's taps or Cf).
PLACEMENT = """
p3 pf n2 nf nf n4 pf p2
p1 pf n3 nf nf n3 pf p4
p2 pf n1 nf nf n2 pf p3
p3 pf n2 nf nf n1 pf p2
p1 pf n3 nf nf n0 pf p1
p2 pf n1 nf nf n2 pf p0
"""

TOP_NETS = ["tp0", "tp1", "tp2", "tp3", "tp4", "tn0", "tn1", "tn2", "tn3", "tn4", "fip", "fin"]
BOTTOM_NETS = ["bp", "fop", "bn", "fon"]

# LAYERS
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL, PIN = 5, 16

# UNIT
CAP = 8.5             # capm side, about 150 fF
RIM = 0.14            # m3 around capm (capm.3)
PLATE = CAP + 2 * RIM
CUT = 0.2             # via2 and via3
CONTACT = 0.35        # via3 centre from the capm edge: 0.14 enclosure (capm.4) and margin

# CHANNEL
# Each column's top plates leave to the channel on its right, one m4 track for each run of
# units on one net, the upper runs nearest the column. A vss shield runs between every two
# tracks and folds over the first strap of each run, so a tap top couples to vss and its own
# plates only. Magic extracts m4 to m3 fringe out to 8 um, and tap-to-tap or tap-to-bottom
# coupling would add to a weight.
TRACK = 0.4           # m4 width of a top-plate strap and track
SHIELD = 0.4          # wide enough to land the dummies' via3 (m4.3)
GAP = 0.3             # m4 spacing
PITCH_TRACK = TRACK + SHIELD + 2 * GAP
OUTER = 8.7           # outer shield from the plate edge, past six tracks
CHANNEL = OUTER + SHIELD + 0.4  # 9.5 um between plates of different columns
RISER = 1.0           # bottom-plate m3 riser, in the middle of the channel
RISER_AT = 4.5        # 4 um from the next column's plates and the dummies

# PITCH
# 2 um between capm rows keeps the m3 of a dummy 1.2 um from the next plate (capm.2b).
PITCH_X = PLATE + CHANNEL
PITCH_Y = CAP + 2.0

# ZONES
# Above the array the top-plate buses run on m2 under a vss m3 plane, which shields them from
# the m4 tracks that cross over. Below it the bottom-plate buses run on m4 over the m3 risers.
CLEAR = 1.4           # m3 of the zones from any plate (capm.2b, Magic's 1.34 um to capm)
BUS_PITCH = 2.2       # keeps the plane holes of neighbouring buses 0.45 um apart
BUS = 0.5
PLANE_CLEAR = 0.45    # m3 plane around an island, over the 0.4 um of wide m3 (m3.3cd)
BOTTOM_BUS = 0.8


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def port(self, layer, name, x, y):
        self.box((layer[0], PIN), x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        text = db.DText(name, db.DTrans(db.DVector(snap(x), snap(y))))
        self.cell.shapes(self.layout.layer(layer[0], LABEL)).insert(text)


def nets_of(code):
    side, tap = code[0], code[1]
    if tap == "f":
        return ("fip", "fop") if side == "p" else ("fin", "fon")
    return f"t{side}{tap}", "bp" if side == "p" else "bn"


def draw(placement):
    rows = [line.split() for line in placement.strip().splitlines()]
    nrows, ncols = len(rows), len(rows[0])
    if 0.3 + nrows * PITCH_TRACK > OUTER:
        raise SystemExit(f"{nrows} tracks do not fit inside the outer shield")
    drawing = Drawing("rt_array")
    box, cut = drawing.box, drawing.cut

    def x_of(column):
        return (column - (ncols - 1) / 2) * PITCH_X

    def y_of(row):
        return ((nrows - 1) / 2 - row) * PITCH_Y

    top_edge = y_of(-1) + PLATE / 2
    bottom_edge = y_of(nrows) - PLATE / 2
    left = x_of(-1) - PLATE / 2
    right = x_of(ncols) + PLATE / 2 + CHANNEL
    plane_bottom = top_edge + CLEAR
    bus_y = {net: plane_bottom + 1.6 + index * BUS_PITCH for index, net in enumerate(TOP_NETS)}
    plane_top = plane_bottom + 1.6 + len(TOP_NETS) * BUS_PITCH
    bottom_bus_y = {net: bottom_edge - CLEAR - 0.8 - index * BUS_PITCH for index, net in enumerate(BOTTOM_NETS)}

    holes = db.Region()
    reach = {net: left for net in TOP_NETS + BOTTOM_NETS}

    def unit(x, y):
        box(CAPM, x - CAP / 2, y - CAP / 2, x + CAP / 2, y + CAP / 2)
        box(MET3, x - PLATE / 2, y - PLATE / 2, x + PLATE / 2, y + PLATE / 2)
        contact = x + CAP / 2 - CONTACT
        cut(VIA3, contact, y)
        return contact - CUT / 2 - 0.1

    def dummy_tie(edge, y):
        # Both plates on vss, so LVS drops the dummy as shorted.
        box(MET3, edge - 0.1, y - 0.3, edge + 0.75, y + 0.3)
        cut(VIA3, edge + 0.5, y)

    def shield_top(x):
        box(MET4, x, plane_top - 0.3, x + SHIELD, plane_top - 1.0)
        cut(VIA3, x + SHIELD / 2, plane_top - 0.65)

    for column in range(-1, ncols + 1):
        x = x_of(column)
        edge = x + PLATE / 2
        outer = edge + OUTER
        active = 0 <= column < ncols
        codes = [rows[row][column] for row in range(nrows)] if active else []

        # OUTER SHIELD
        box(MET4, outer, y_of(nrows) - TRACK / 2, outer + SHIELD, plane_top - 0.3)
        shield_top(outer)

        # DUMMIES
        dummy_rows = range(-1, nrows + 1) if not active else (-1, nrows)
        for row in dummy_rows:
            y = y_of(row)
            start = unit(x, y)
            end = edge + 0.3 + SHIELD if active and row == -1 else outer + SHIELD
            box(MET4, start, y - TRACK / 2, end, y + TRACK / 2)
            dummy_tie(edge, y)
        if not active:
            continue

        # BOTTOM PLATES
        bottoms = {nets_of(code)[1] for code in codes}
        if len(bottoms) != 1:
            raise SystemExit(f"column {column} mixes bottom nets {sorted(bottoms)}")
        bottom = bottoms.pop()
        low = y_of(nrows - 1) - PLATE / 2
        box(MET3, x - PLATE / 2, y_of(0) + PLATE / 2, edge, low)
        riser = edge + RISER_AT
        box(MET3, edge - 1.0, low, riser + RISER, low + 2.0)
        box(MET3, riser, low + 2.0, riser + RISER, bottom_bus_y[bottom] - BOTTOM_BUS / 2 - 0.1)
        for offset in (0.25, 0.75):
            cut(VIA3, riser + offset, bottom_bus_y[bottom])
        reach[bottom] = max(reach[bottom], riser + RISER + 0.3)

        # TRACKS AND SHIELDS
        # Neighbouring units of one top net share a track.
        runs = []
        for row, code in enumerate(codes):
            net = nets_of(code)[0]
            if runs and runs[-1][0] == net:
                runs[-1][1].append(row)
            else:
                runs.append((net, [row]))
        for index, (net, run_rows) in enumerate(runs):
            first, last = y_of(run_rows[0]), y_of(run_rows[-1])
            shield = edge + 0.3 + index * PITCH_TRACK
            track = shield + SHIELD + GAP
            box(MET4, edge + 0.3, first + TRACK / 2 + GAP, shield + SHIELD, first + TRACK / 2 + GAP + SHIELD)
            box(MET4, shield, first + TRACK / 2 + GAP, shield + SHIELD, plane_top - 0.3)
            shield_top(shield)

            for row in run_rows:
                y = y_of(row)
                start = unit(x, y)
                box(MET4, start, y - TRACK / 2, track + TRACK, y + TRACK / 2)
            stack = bus_y[net]
            box(MET4, track, last - TRACK / 2, track + TRACK, stack + 0.65)
            middle = track + TRACK / 2
            box(MET3, track, stack - 0.2, track + TRACK, stack + 0.65)
            cut(VIA3, middle, stack + 0.45)
            cut(VIA2, middle, stack)
            holes.insert(db.DBox(snap(track - PLANE_CLEAR), snap(stack - 0.2 - PLANE_CLEAR),
                                 snap(track + TRACK + PLANE_CLEAR), snap(stack + 0.65 + PLANE_CLEAR)).to_itype(0.001))
            reach[net] = max(reach[net], track + TRACK + 0.3)

        # The fold under the lowest strap keeps it off the bottom-plate jog.
        lowest = y_of(nrows - 1) - TRACK / 2 - GAP
        box(MET4, edge + 0.3, lowest, outer + SHIELD, lowest - SHIELD)

    # TOP-PLATE BUSES
    for net in TOP_NETS:
        y = bus_y[net]
        box(MET2, left, y - BUS / 2, reach[net], y + BUS / 2)
        drawing.port(MET2, net, left + 0.5, y)
    for index in range(len(TOP_NETS) + 1):
        y = plane_bottom + 1.6 + (index - 0.5) * BUS_PITCH
        box(MET2, left, y - 0.2, right, y + 0.2)
        for x in (left + 0.3, right - 0.3):
            cut(VIA2, x, y)

    # VSS PLANE
    plane = db.Region(db.DBox(snap(left - 0.2), snap(plane_bottom), snap(right + 0.2), snap(plane_top)).to_itype(0.001))
    plane -= holes
    drawing.cell.shapes(drawing.layout.layer(*MET3)).insert(plane)
    drawing.port(MET3, "vss", left + 0.3, plane_top - 0.3)

    # BOTTOM-PLATE BUSES
    for net, y in bottom_bus_y.items():
        box(MET4, left, y - BOTTOM_BUS / 2, reach[net], y + BOTTOM_BUS / 2)
        drawing.port(MET4, net, left + 0.5, y)

    return drawing.layout


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: rt_array.py OUTPUT.gds")
    draw(PLACEMENT).write(sys.argv[1])
