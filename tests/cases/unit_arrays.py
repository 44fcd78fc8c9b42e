import klayout.db as db

CAPM, MET2, VIA2, MET3, VIA3, MET4 = (89, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
SIDE = 8.5


def write_array(path, units, pitch=20.0, bus=False):
    """Draws MIM units {(column, row): top net or None} and writes them to a GDS file.

    A net name labels the unit's metal4 strap, or with bus=True a metal2 pad that the strap
    reaches through via3, metal3 and via2. Every bottom plate is labelled "bottom".
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("array")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(layer, text, x, y):
        cell.shapes(layout.layer(layer[0], 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    for (column, row), net in units.items():
        x, y = column * pitch, row * pitch
        box(CAPM, x - SIDE / 2, y - SIDE / 2, x + SIDE / 2, y + SIDE / 2)
        box(MET3, x - SIDE / 2 - 0.14, y - SIDE / 2 - 0.14, x + SIDE / 2 + 0.14, y + SIDE / 2 + 0.14)
        label(MET3, "bottom", x - 3, y - 3)
        box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(MET4, x - 0.2, y - 0.2, x + 7, y + 0.2)
        if net is None:
            continue
        if bus:
            end = x + 6.5
            box(VIA3, end - 0.1, y - 0.1, end + 0.1, y + 0.1)
            box(MET3, end - 0.2, y - 0.2, end + 0.2, y + 1.2)
            box(VIA2, end - 0.1, y + 0.8, end + 0.1, y + 1.0)
            box(MET2, end - 0.2, y + 0.7, end + 0.2, y + 1.1)
            label(MET2, net, end, y + 0.9)
        else:
            for name in net.split("+"):
                label(MET4, name, x + 5, y)
    layout.write(str(path))
    return path


def netlist_text(units, cell="array", extra=""):
    """A subcircuit with one MIM line for each unit of write_array, as an extraction lists them."""
    lines = [f".subckt {cell} a b c d vss bottom"]
    for index, net in enumerate(units.values()):
        lines.append(f"X{index} {net} bottom sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5{extra}")
    return "\n".join(lines + [f".ends {cell}", ""])
