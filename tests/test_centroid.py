import pytest

from rotatingtap.centroid import RT_ARRAY_GROUPS, CentroidError, measure, worst
from unit_arrays import netlist_text, write_array

GROUPS = {"x": ({"a"}, 2), "y": ({"b", "c"}, 2), "z": ({"d"}, 4)}
DUMMIES = {"vss"}

# Centre of the eight active units: (30, 10) um at a 20 um pitch.
CENTRED = {(0, 0): "a", (3, 1): "a", (1, 0): "b", (2, 1): "c",
           (2, 0): "d", (3, 0): "d", (0, 1): "d", (1, 1): "d"}


def swapped(first, second):
    units = dict(CENTRED)
    units[first], units[second] = units[second], units[first]
    return units


def offsets_of(tmp_path, units, **options):
    return measure(write_array(tmp_path / "array.gds", units, **options), "array", GROUPS, DUMMIES)


# KNOWN ANSWERS
def test_centred_groups(tmp_path):
    assert offsets_of(tmp_path, CENTRED) == {"x": 0.0, "y": 0.0, "z": 0.0}


def test_unit_moved_one_pitch_up(tmp_path):
    offsets = offsets_of(tmp_path, swapped((0, 0), (0, 1)))
    assert offsets["x"] == pytest.approx(10.0, abs=1e-9)
    assert offsets["z"] == pytest.approx(5.0, abs=1e-9)
    assert offsets["y"] == 0.0


def test_traced_through_vias_to_metal2(tmp_path):
    offsets = offsets_of(tmp_path, swapped((0, 0), (2, 0)), bus=True)
    assert offsets == pytest.approx({"x": 20.0, "y": 0.0, "z": 10.0}, abs=1e-9)


def test_dummies_do_not_move_the_centre(tmp_path):
    units = dict(CENTRED)
    units.update({(4, 0): "vss", (4, 1): "vss", (-1, 0): "vss"})
    assert offsets_of(tmp_path, units) == {"x": 0.0, "y": 0.0, "z": 0.0}


# WORST GROUP
def test_worst_in_both_orders(tmp_path):
    first = offsets_of(tmp_path, swapped((0, 0), (2, 0)))
    second = offsets_of(tmp_path, swapped((1, 0), (3, 0)))
    assert worst(first) == ("x", pytest.approx(20.0, abs=1e-9))
    assert worst(second) == ("y", pytest.approx(20.0, abs=1e-9))
    assert first["z"] == pytest.approx(10.0, abs=1e-9) and second["z"] == pytest.approx(10.0, abs=1e-9)


# UNITS THAT CANNOT BE CLASSIFIED
def test_unlabelled_top_plate_fails(tmp_path):
    units = dict(CENTRED)
    units[(0, 0)] = None
    with pytest.raises(CentroidError, match="no labelled net"):
        offsets_of(tmp_path, units)


def test_bottom_plate_label_is_not_the_top_net(tmp_path):
    units = dict(CENTRED)
    units[(0, 0)] = None
    with pytest.raises(CentroidError, match="no labelled net"):
        measure(write_array(tmp_path / "array.gds", units), "array",
                {**GROUPS, "bottom": ({"bottom"}, 1)}, DUMMIES)


def test_unknown_net_fails(tmp_path):
    units = dict(CENTRED)
    units[(4, 0)] = "q"
    with pytest.raises(CentroidError, match="in no group"):
        offsets_of(tmp_path, units)


def test_shorted_nets_fail(tmp_path):
    units = dict(CENTRED)
    units[(1, 0)] = "b+d"
    with pytest.raises(CentroidError, match="in no group"):
        offsets_of(tmp_path, units)


def test_wrong_unit_count_fails(tmp_path):
    units = dict(CENTRED)
    units[(4, 0)] = "a"
    with pytest.raises(CentroidError, match="group x has 3 units, not 2"):
        offsets_of(tmp_path, units)


def test_rt_array_groups_hold_48_units():
    assert sum(count for _, count in RT_ARRAY_GROUPS.values()) == 48


# EXTRACTED NETLIST
def test_netlist_with_the_same_units_passes(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(netlist_text(CENTRED))
    gds = write_array(tmp_path / "array.gds", CENTRED)
    assert measure(gds, "array", GROUPS, DUMMIES, netlist=netlist) == {"x": 0.0, "y": 0.0, "z": 0.0}


def test_netlist_with_other_units_fails(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(netlist_text(swapped((0, 0), (1, 0)) | {(4, 0): "d"}))
    gds = write_array(tmp_path / "array.gds", CENTRED)
    with pytest.raises(CentroidError, match=r"differ in units on d \(4 drawn, 5 listed\)"):
        measure(gds, "array", GROUPS, DUMMIES, netlist=netlist)


def test_netlist_with_a_multiplied_unit_fails(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(netlist_text(CENTRED, extra=" m=2"))
    gds = write_array(tmp_path / "array.gds", CENTRED)
    with pytest.raises(CentroidError, match="stands for several units"):
        measure(gds, "array", GROUPS, DUMMIES, netlist=netlist)


def test_missing_netlist_fails(tmp_path):
    gds = write_array(tmp_path / "array.gds", CENTRED)
    with pytest.raises(CentroidError, match="does not exist"):
        measure(gds, "array", GROUPS, DUMMIES, netlist=tmp_path / "none.spice")


# FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(CentroidError, match="does not exist"):
        measure(tmp_path / "none.gds", "array", GROUPS, DUMMIES)


def test_garbled_file_fails(tmp_path):
    path = write_array(tmp_path / "array.gds", CENTRED)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2] + b"\x07garbled" * 16)
    with pytest.raises(CentroidError, match="not a readable layout"):
        measure(path, "array", GROUPS, DUMMIES)


def test_missing_cell_fails(tmp_path):
    path = write_array(tmp_path / "array.gds", CENTRED)
    with pytest.raises(CentroidError, match="no cell"):
        measure(path, "rt_array", GROUPS, DUMMIES)
