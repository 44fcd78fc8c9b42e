import os
import subprocess
import sys
import tempfile

import klayout.db as db

# DEVICES
# Both kinds as two fingers of 4 um, each in the kit's own guard ring with that ring's metal on the side
# that faces the other row. Keep the fingers at 4 um: the lvt NMOS models give narrower fingers a higher
# threshold, and four fingers of 2 um made the gate a third slower at ss. Under l = 0.26 um the generator
# puts the poly contact of alternate fingers at the top and at the bottom, so the NMOS gates are joined
# at both ends.
FINGER = 4.0
FINGERS = 2
DEVICES = {
    "nmos": f"sky130_fd_pr__nfet_01v8_lvt w {FINGER} l 0.15 nf {FINGERS} guard 1 viagt 100",
    "pmos": f"sky130_fd_pr__pfet_01v8_lvt w {FINGER} l 0.35 nf {FINGERS} guard 1 viagb 100",
}

# LAYERS
NWELL, TAP, PSDM, LICON, LI, MCON = (64, 20), (65, 44), (94, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
LABEL, PIN = 5, 16
BOUNDARY = (235, 4)

# PLACEMENT
# The P half lies left of the centre line; the N half is its mirror image. Each column holds one
# transmission gate, its PMOS above its NMOS, with the readback gates next to the centre.
X_INNER = 2.5
X_OUTER = 7.0
Y_PMOS = FINGER / 2 + 1.7
Y_NMOS = -Y_PMOS
COLUMNS = [
    # column centre, signal net, PMOS gate, NMOS gate
    (-X_OUTER, "inp", "sampb", "samp"),
    (-X_INNER, "bufp", "rdbkb", "rdbk"),
]
BUS = "busp"
MIRROR = {"inp": "inn", "bufp": "bufn", "busp": "busn"}

# ROUTING
# Source and drain stripes reach met2 bars through via1 pads, the signal on the upper bar and the
# bus on the lower. met3 verticals join the rows. Gate lines run on met2 outside the rows, the
# readback ones nearer.
BAR = 0.32                  # met2 bar, and a met1 gate riser
BAR_Y = 0.46                # bar centres from the row centre
PAD_W, PAD_H = 0.26, 0.32   # met1 around a via1
VIA1_SIZE, VIA2_SIZE = 0.15, 0.2
VERTICAL = 0.48             # met3
GATE_LINES = (FINGER / 2 + 1.55, FINGER / 2 + 2.25)   # readback and input lines from the row centre
JOINER = 0.18               # met1 between the NMOS gate ends, right of its last stripe

# GUARD RING
RING = 0.29                 # tap, li and met1 strip
RING_X = X_OUTER + 2.5      # inner edge from the centre line
RING_Y = Y_PMOS + GATE_LINES[1] + 0.75
LICON_PITCH = 0.34
MCON_PITCH = 0.36
CUT = 0.17                  # licon and mcon


def snap(value):
    return round(value / 0.005) * 0.005


def generate(workdir):
    """Runs the kit's device generators in Magic and returns their GDS and the cell name of each kind."""
    lines = ["load devices"]
    for index, (kind, call) in enumerate(DEVICES.items()):
        lines += [f"box {20 * index}um 0 {20 * index}um 0",
                  f"magic::gencell sky130::{call.split()[0]} x{kind} {' '.join(call.split()[1:])}",
                  f"puts \"DEVICE {kind} [instance list celldef x{kind}]\"",
                  "select clear"]
    lines += ["gds write devices.gds", "quit -noprompt"]
    script = os.path.join(workdir, "gen.tcl")
    with open(script, "w") as handle:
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


class Half:
    """Shapes and labels of the P half, in um."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA1_SIZE)
        self.box(MET1, x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)

    def label(self, layer, net, x, y):
        self.labels.append((layer, net, snap(x), snap(y)))


def metal1(layout, cell):
    """Stripes, top pads and bottom pads of a generated device, each sorted left to right."""
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(*MET1)).each()]
    stripes = sorted((box for box in boxes if abs(box.height() - FINGER) < 1e-6), key=lambda box: box.left)
    pads = [box for box in boxes if box.height() < 0.5 and box.width() < 0.5]
    top = sorted((box for box in pads if box.center().y > 0), key=lambda box: box.left)
    bottom = sorted((box for box in pads if box.center().y < 0), key=lambda box: box.left)
    return stripes, top, bottom


def source_drain(half, stripes, x, y):
    """Via pads on every stripe, even stripes to the signal bar above, odd ones to the bus bar below."""
    for index, stripe in enumerate(stripes):
        bar_y = y + (BAR_Y if index % 2 == 0 else -BAR_Y)
        half.via1(x + stripe.center().x, bar_y)
    half.box(MET2, x + stripes[0].center().x - PAD_W / 2, y + BAR_Y - BAR / 2,
             x + stripes[-1].center().x + PAD_W / 2, y + BAR_Y + BAR / 2)


def pmos_gate(half, top, bottom, x, y, line_y):
    # The bottom contacts get their bar too: alone they are under met1's least area.
    for pads in (top, bottom):
        half.box(MET1, x + pads[0].left, y + pads[0].bottom, x + pads[-1].right, y + pads[0].top)
    half.box(MET1, x - BAR / 2, y + top[0].bottom, x + BAR / 2, line_y + VIA1_SIZE / 2 + 0.085)
    half.square(VIA1, x, line_y, VIA1_SIZE)


def nmos_gate(half, stripes, top, bottom, x, y, line_y):
    joiner = stripes[-1].center().x + PAD_W / 2 + 0.15
    half.box(MET1, x + top[0].left, y + top[0].bottom, x + joiner + JOINER, y + top[0].top)
    half.box(MET1, x + bottom[0].left, y + bottom[0].bottom, x + joiner + JOINER, y + bottom[0].top)
    half.box(MET1, x + joiner, y + bottom[0].bottom, x + joiner + JOINER, y + top[0].top)
    riser = snap(x + (bottom[0].left + joiner) / 2)
    half.box(MET1, riser - BAR / 2, line_y - VIA1_SIZE / 2 - 0.085, riser + BAR / 2, y + bottom[0].top)
    half.square(VIA1, riser, line_y, VIA1_SIZE)


def ring(half):
    """Left half of the substrate guard ring, a p tap strip with li and met1 on it."""
    outer_x, outer_y = RING_X + RING, RING_Y + RING
    strips = [(-outer_x, RING_Y, 0, outer_y), (-outer_x, -outer_y, 0, -RING_Y), (-outer_x, -outer_y, -RING_X, outer_y)]
    for x1, y1, x2, y2 in strips:
        for layer in (TAP, LI, MET1):
            half.box(layer, x1, y1, x2, y2)
        half.box(PSDM, x1 - 0.125, y1 - 0.125, min(x2 + 0.125, 0), y2 + 0.125)

    # CONTACTS
    # Centred on the strips, symmetric about the centre line so that the mirror keeps their spacing.
    for sign in (1, -1):
        y = sign * (RING_Y + RING / 2)
        for pitch, layer in ((LICON_PITCH, LICON), (MCON_PITCH, MCON)):
            count = int((RING_X + RING / 2) / pitch - 0.5)
            for index in range(count):
                half.square(layer, -(index + 0.5) * pitch, y, CUT)
    x = -(RING_X + RING / 2)
    for pitch, layer in ((LICON_PITCH, LICON), (MCON_PITCH, MCON)):
        count = int((RING_Y - 0.3) / pitch)
        for index in range(-count, count + 1):
            half.square(layer, x, index * pitch, CUT)


def draw():
    with tempfile.TemporaryDirectory() as workdir:
        gds, names = generate(workdir)
        layout = db.Layout()
        layout.read(gds)
    for cell in list(layout.each_cell()):
        if cell.name not in names.values():
            layout.delete_cell(cell.cell_index())
    top = layout.create_cell("rt_sampler")
    devices = {kind: layout.cell(name) for kind, name in names.items()}

    # Magic reads each generated boundary in the flattened cell as the cell's own boundary redefined.
    for cell in devices.values():
        cell.shapes(layout.layer(*BOUNDARY)).clear()
    nstripes, ntop, nbottom = metal1(layout, devices["nmos"])
    pstripes, ptop, pbottom = metal1(layout, devices["pmos"])
    counts = (len(nstripes), len(pstripes), len(ntop) + len(nbottom), len(ptop), len(pbottom))
    if counts != (FINGERS + 1, FINGERS + 1, FINGERS, FINGERS, FINGERS):
        raise SystemExit("generated devices do not have the expected stripes and gate contacts")
    half = Half()

    # DEVICES AND THEIR WIRING
    for index, (x, signal, pgate, ngate) in enumerate(COLUMNS):
        for kind, y in (("pmos", Y_PMOS), ("nmos", Y_NMOS)):
            top.insert(db.DCellInstArray(devices[kind].cell_index(), db.DTrans(x, y)))
            top.insert(db.DCellInstArray(devices[kind].cell_index(), db.DTrans(db.DTrans.M90, -x, y)))
        source_drain(half, pstripes, x, Y_PMOS)
        source_drain(half, nstripes, x, Y_NMOS)
        line = GATE_LINES[len(COLUMNS) - 1 - index]
        pmos_gate(half, ptop, pbottom, x, Y_PMOS, Y_PMOS + line)
        nmos_gate(half, nstripes, ntop, nbottom, x, Y_NMOS, Y_NMOS - line)

        # GATE LINES
        for net, line_y in ((pgate, Y_PMOS + line), (ngate, Y_NMOS - line)):
            half.box(MET2, x - 0.4, line_y - BAR / 2, 0, line_y + BAR / 2)
            half.label(MET2, net, 0, line_y)

        # SIGNAL VERTICAL
        half.box(MET3, x - VERTICAL / 2, Y_NMOS + BAR_Y - 0.2, x + VERTICAL / 2, Y_PMOS + BAR_Y + 0.2)
        for y in (Y_PMOS, Y_NMOS):
            half.square(VIA2, x, y + BAR_Y, VIA2_SIZE)
        half.label(MET3, signal, x, 0)

    # BUS
    # One bar a row over both gates, joined at the middle between the columns.
    bx = (COLUMNS[0][0] + COLUMNS[1][0]) / 2
    for y, stripes in ((Y_PMOS, pstripes), (Y_NMOS, nstripes)):
        half.box(MET2, COLUMNS[0][0] + stripes[1].center().x - PAD_W / 2, y - BAR_Y - BAR / 2,
                 COLUMNS[1][0] + stripes[-2].center().x + PAD_W / 2, y - BAR_Y + BAR / 2)
        half.square(VIA2, bx, y - BAR_Y, VIA2_SIZE)
    half.box(MET3, bx - VERTICAL / 2, Y_NMOS - BAR_Y - 0.2, bx + VERTICAL / 2, Y_PMOS - BAR_Y + 0.2)
    half.label(MET3, BUS, bx, 0)

    # WELL AND SUPPLIES
    # One well over the PMOS row; its rings tie it to vdd, and the NMOS rings join the guard ring on vss.
    def ring_metal(kind):
        return next(shape.dbbox() for shape in devices[kind].shapes(layout.layer(*MET1)).each() if shape.dbbox().width() > 2)

    pmos_box = devices["pmos"].dbbox()
    half.box(NWELL, -X_OUTER + pmos_box.left, Y_PMOS + pmos_box.bottom, 0, Y_PMOS + pmos_box.top)
    vdd = ring_metal("pmos")
    half.box(MET1, -X_OUTER + vdd.left, Y_PMOS + vdd.bottom, 0, Y_PMOS + vdd.top)
    half.label(MET1, "vdd", 0, Y_PMOS + vdd.center().y)
    vss = ring_metal("nmos")
    half.box(MET1, -RING_X - RING / 2, Y_NMOS + vss.bottom, 0, Y_NMOS + vss.top)
    ring(half)
    half.label(MET1, "vss", -RING_X - RING / 2, 0)

    # MIRROR
    def insert(layer, box):
        top.shapes(layout.layer(*layer)).insert(box)

    for layer, box in half.boxes:
        insert(layer, box)
        insert(layer, db.DBox(-box.right, box.bottom, -box.left, box.top))
    for layer, net, x, y in half.labels:
        places = [(net, x, y)]
        if net in MIRROR:
            places.append((MIRROR[net], -x, y))
        for name, px, py in places:
            top.shapes(layout.layer(layer[0], LABEL)).insert(db.DText(name, db.DTrans(px, py)))
            insert((layer[0], PIN), db.DBox(px - 0.07, py - 0.07, px + 0.07, py + 0.07))
    return layout, top


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: rt_sampler.py OUTPUT.gds")
    layout, top = draw()
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(sys.argv[1], options)
