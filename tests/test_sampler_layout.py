import importlib.util
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"vdd", "vss", "inp", "inn", "busp", "busn", "bufp", "bufn", "samp", "sampb", "rdbk", "rdbkb"}
LABEL, PIN = 5, 16


@pytest.fixture(scope="module")
def sampler():
    spec = importlib.util.spec_from_file_location("rt_sampler_layout", ROOT / "layout" / "rt_sampler.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw()


def test_halves_are_mirror_images(sampler):
    layout, top = sampler
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (LABEL, PIN):
            continue
        shapes = db.Region(top.begin_shapes_rec(index))
        assert (shapes ^ shapes.transformed(db.Trans.M90)).is_empty(), layout.get_info(index).to_s()


def test_every_port_labelled_on_metal_in_the_top_cell(sampler):
    layout, top = sampler
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL:
            continue
        metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 20)))
        for shape in top.shapes(index).each():
            point = shape.text.trans.disp
            on_metal = not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
            found[shape.text.string] = on_metal and 68 <= info.layer <= 71
    assert set(found) == PORTS
    assert all(found.values()), found
