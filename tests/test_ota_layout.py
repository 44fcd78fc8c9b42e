import importlib.util
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ph1", "ph1b", "ph2", "ph2b", "ib"}
PROBED = {"tail", "fp", "fn", "gp", "gn", "bop", "bon", "fr", "vbn", "vcn", "vcp", "cmc", "cmg", "pp", "pn"}
LABEL, PIN = 5, 16


@pytest.fixture(scope="module")
def ota():
    spec = importlib.util.spec_from_file_location("rt_ota_layout", ROOT / "layout" / "rt_ota.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, *module.draw()


def test_halves_are_mirror_images_but_for_crossovers_and_input_lines(ota):
    module, layout, top = ota
    # The crossovers sit on the centre line, and the input pair's rows and gate lines follow its half turn.
    # The ib diode is one unit of one finger on the centre line, with its source on one side.
    def half_width(kind):
        return float(module.DEVICES[kind].split()[2]) / 2

    reach = half_width("input") + 2.0
    edge = module.X_INPUT + 0.2
    diode = half_width("source") + 0.5
    kept_out = db.Region(db.Box(-750, -10**6, 750, 10**6))
    kept_out.insert(db.DBox(-edge, min(module.Y_D) - reach, edge, max(module.Y_D) + reach).to_itype(layout.dbu))
    kept_out.insert(db.DBox(-0.9, module.Y_A - diode, 0.9, module.Y_A + diode).to_itype(layout.dbu))
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (LABEL, PIN):
            continue
        shapes = db.Region(top.begin_shapes_rec(index))
        assert ((shapes ^ shapes.transformed(db.Trans.M90)) - kept_out).is_empty(), layout.get_info(index).to_s()


def test_ports_and_probed_nets_labelled_on_metal_in_the_top_cell(ota):
    _, layout, top = ota
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 20)))
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            on_metal = not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
            found.setdefault(shape.text.string, []).append(on_metal and 68 <= info.layer <= 71)
    assert set(found) == PORTS | PROBED
    assert all(all(places) for places in found.values()), found

