import re

import pytest

from rotatingtap.crossings import (NO_VALUE, NOT_RUN, CrossingError, drawn_cells, lines_of,
                                   read_configuration, write_document)

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "thd"
figure = "filter.thd_db"
max = -60
unit = "dBc"

[[spec]]
name = "atten_lp"
figure = "filter.atten_db"
min = 40
unit = "dB"
at = { lp = 1 }

[[spec]]
name = "noise"
figure = "noise.out_uvrms"
max = 300
unit = "uVrms"
corners = ["tt"]

[[spec]]
name = "margin"
figure = "loop.buffer_pm_deg"
min = 60
unit = "deg"
at = { lp = [0, 1] }

[[spec]]
name = "model"
figure = "model.gain_error_db"
max = 0.15
"""

PROJECT = """
include = "signoff/demo.limits.toml"

[[cell]]
name = "rt_ota"
layout = "build/gds/rt_ota.gds"

[[cell]]
name = "rt_array"
layout = "build/gds/rt_array.gds"

[[spec]]
name = "gap"
figure = "phases.gap_ns"
min = 2
unit = "ns"
"""

CROSSINGS = """
include = "signoff/demo.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 105
res = "low"
cap = "low"
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "crossings").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "demo.toml").write_text(PROJECT)
    (tmp_path / "crossings" / "demo.toml").write_text(CROSSINGS)
    return tmp_path


def values(folder, entries):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},x,schematic" for row, where, value in entries]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def document(project):
    rows, corners = read_configuration(project / "crossings" / "demo.toml", project)
    drawn = drawn_cells(project / "crossings" / "demo.toml", project)
    return write_document(rows, corners, project / "runs", "crossings/demo.toml", drawn)


def table_row(text, figure):
    """Entries of the first list-table row whose figure cell starts with this text."""
    blocks = re.split(r"\n   \* - ", text)
    for block in blocks:
        entries = [entry.strip() for entry in re.split(r"\n     - ", block)]
        if len(entries) > 1 and entries[1].startswith(figure):
            return entries
    raise AssertionError(f"no row for {figure}")


def test_rows_and_corners(project):
    rows, corners = read_configuration(project / "crossings" / "demo.toml", project)
    assert [corner.name for corner in corners] == ["cold", "hot"]
    assert {row.name: row.locked for row in rows} == {"thd": True, "atten_lp": True, "noise": True,
                                                      "margin": True, "model": True, "gap": False}
    keys = [(line.figure, line.mode) for line in lines_of(rows)]
    assert ("model.gain_error_db", None) not in keys
    assert ("loop.buffer_pm_deg", 0) in keys and ("loop.buffer_pm_deg", 1) in keys
    assert ("filter.atten_db", 1) in keys and ("filter.thd_db", 0) in keys


def test_nothing_run_reads_not_run(project):
    text = document(project)
    for figure in ("``filter.thd_db``", "``phases.gap_ns``", "``loop.buffer_pm_deg`` (deg), lp = 0"):
        entries = table_row(text, figure)
        assert entries[2:4] == [NOT_RUN, NOT_RUN]
    assert "No figure that was run misses" in text


@pytest.mark.parametrize("fast, slow", [("71.5", "64.2"), ("64.2", "71.5")])
def test_values_land_in_their_mode_and_corner(project, fast, slow):
    values(project / "runs" / "short" / "hot", [("margin", "hot lp=0", fast),
                                                ("margin", "hot lp=1", slow),
                                                ("gap", "hot", "3.2")])
    text = document(project)
    assert table_row(text, "``loop.buffer_pm_deg`` (deg), lp = 0")[2:4] == [NOT_RUN, fast]
    assert table_row(text, "``loop.buffer_pm_deg`` (deg), lp = 1")[2:4] == [NOT_RUN, slow]
    assert table_row(text, "``phases.gap_ns``")[2:4] == [NOT_RUN, "3.2"]
    assert "rt_array, rt_ota from their extractions" in text


def test_filter_mode_from_its_folder(project):
    values(project / "runs" / "filter_lp0" / "cold", [("thd", "cold lp=0", "-75.1"),
                                                      ("atten_lp", "cold lp=0", "70.0")])
    values(project / "runs" / "filter_lp1" / "cold", [("thd", "cold lp=1", "-80.2"),
                                                      ("atten_lp", "cold lp=1", "39.0")])
    text = document(project)
    assert table_row(text, "``filter.thd_db`` (dBc), lp = 0")[2:4] == ["-75.1", NOT_RUN]
    assert table_row(text, "``filter.atten_db`` (dB), lp = 1")[2:4] == ["39.0 (miss)", NOT_RUN]
    assert "``filter.atten_db`` at lp = 1 is 39.0 dB at cold, against at least 40." in text


@pytest.mark.parametrize("value, missed", [("-59.5", True), ("-60.5", False)])
def test_max_row_miss(project, value, missed):
    values(project / "runs" / "filter_vicm_low" / "hot", [("thd", "hot", value)])
    text = document(project)
    cell = table_row(text.split("input common mode off vcm")[1], "``filter.thd_db``")[2]
    assert cell == value + (" (miss)" if missed else "")
    assert ("input common mode -50 mV" in text) == missed


@pytest.mark.parametrize("value, past", [("320", True), ("280", False)])
def test_typical_row_never_misses(project, value, past):
    values(project / "runs" / "short" / "cold", [("noise", "cold", value)])
    text = document(project)
    assert table_row(text, "``noise.out_uvrms``")[2] == value
    assert "No figure that was run misses" in text
    assert (f"``noise.out_uvrms`` is {value} uVrms at cold, against at most 300 (typical)." in text) == past


def test_run_without_the_figure(project):
    (project / "runs" / "short" / "cold").mkdir(parents=True)
    text = document(project)
    assert table_row(text, "``phases.gap_ns``")[2:4] == [NO_VALUE, NOT_RUN]


def test_garbled_values(project):
    values(project / "runs" / "short" / "cold", [("gap", "cold", "three")])
    with pytest.raises(CrossingError, match="not a number"):
        document(project)


def test_values_without_a_column(project):
    folder = project / "runs" / "short" / "cold" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,value\ngap,3.0\n")
    with pytest.raises(CrossingError, match="no column"):
        document(project)


def test_missing_configuration(project):
    (project / "signoff" / "demo.limits.toml").unlink()
    with pytest.raises(CrossingError, match="demo.limits.toml"):
        document(project)
