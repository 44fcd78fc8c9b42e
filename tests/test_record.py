import numpy as np
import pytest

from rotatingtap.record import (COLUMNS, RecordError, find_frames, mean_power, read_record,
                                require_frames)
from synthetic import Timing, Waves, bench_record, bench_source, write_record


@pytest.fixture
def record_path(tmp_path):
    return tmp_path / "filter.dat"


def text_lines(path):
    return path.read_text().splitlines()


# FRAME INSTANTS AND SAMPLES
@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_frames_are_falling_edges_with_enout(record_path, vdd):
    waves, x, y = bench_record(record_path, noise=0.0, timing=Timing(vdd=vdd))
    frames = find_frames(read_record(record_path))
    assert len(frames) == waves.timing.frames
    assert frames.time == pytest.approx(waves.timing.instants(), abs=1e-12)
    assert frames.x == pytest.approx(x, abs=1e-7)
    assert frames.y == pytest.approx(y, abs=1e-7)


def test_valid_flags(record_path):
    bench_record(record_path, noise=0.0, invalid=(9,))
    valid = find_frames(read_record(record_path)).valid
    assert not valid[:6].any()
    assert not valid[9]
    assert valid[6:9].all() and valid[10:].all()


def test_columns_read_by_name(record_path, tmp_path):
    waves, x, y = bench_record(record_path, noise=0.0)
    shuffled = tmp_path / "shuffled.dat"
    names = ["v(" + name + ")" if name in ("clk", "outp") else name for name in COLUMNS[::-1]]
    columns = waves.columns()
    columns["v(clk)"] = columns["clk"]
    columns["v(outp)"] = columns["outp"]
    write_record(shuffled, columns, names=names)
    frames = find_frames(read_record(shuffled))
    assert frames.y == pytest.approx(y, abs=1e-7)
    assert frames.x == pytest.approx(x, abs=1e-7)


# BUFFER RESET
@pytest.mark.parametrize("small, large", [(10, 20), (20, 10)])
def test_buffer_reset_in_slot5_phi1(record_path, small, large):
    residual = np.zeros(40)
    residual[small] = 0.004
    residual[large] = 0.007
    bench_record(record_path, noise=0.0, buffer_residual=residual)
    frames = find_frames(read_record(record_path))

    # The 50 mV spike inside the blanking and the 0.3 V reads of slots 0 to 4 stay out.
    assert frames.buffer_reset[small] == pytest.approx(0.004, abs=1e-9)
    assert frames.buffer_reset[large] == pytest.approx(0.007, abs=1e-9)
    others = np.delete(frames.buffer_reset, [small, large])
    assert np.max(others) == pytest.approx(0.0, abs=1e-9)


# POWER
def test_power_over_recorded_frames(record_path):
    waves, _, _ = bench_record(record_path, noise=0.0)
    record = read_record(record_path)
    instants = waves.timing.instants()
    power = mean_power(record, instants[6], instants[37])
    assert power == pytest.approx(waves.expected_power(), rel=1e-6)
    assert power == pytest.approx(1.8 * 1.2e-3, rel=1e-6)
    whole = mean_power(record, record.time[0], record.time[-1])
    assert whole > 1.1 * power


def test_power_of_a_ramp(record_path):
    timing = Timing()
    waves = Waves(timing, bench_source(timing), np.zeros(timing.frames))
    columns = waves.columns()
    columns["idd"] = 1e-3 * columns["time"] / timing.stop
    write_record(record_path, columns)
    record = read_record(record_path)
    start, stop = timing.instants()[6], timing.instants()[37]
    expected = 1.8 * 1e-3 * (start + stop) / 2 / timing.stop
    assert mean_power(record, start, stop) == pytest.approx(expected, rel=1e-6)


def test_power_window_outside_record(record_path):
    bench_record(record_path, noise=0.0)
    record = read_record(record_path)
    with pytest.raises(RecordError, match="outside"):
        mean_power(record, record.time[0], record.time[-1] + 1e-6)


# BAD RECORDS
def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "filter.dat")


def test_empty_file(record_path):
    record_path.write_text("")
    with pytest.raises(RecordError, match="empty"):
        read_record(record_path)


def test_header_only(record_path):
    record_path.write_text(" ".join(COLUMNS) + "\n")
    with pytest.raises(RecordError, match="0 data rows"):
        read_record(record_path)


def test_missing_column(record_path):
    timing = Timing()
    waves = Waves(timing, bench_source(timing), np.zeros(timing.frames))
    write_record(record_path, waves.columns(), drop=("idd",))
    with pytest.raises(RecordError, match="no column idd"):
        read_record(record_path)


def edit_line(path, number, change):
    lines = text_lines(path)
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("e", "x", 1), "unreadable number"),
    (lambda line: line.rsplit(None, 1)[0], "fields where the header"),
    (lambda line: line + " 1.0", "fields where the header"),
    (lambda line: " ".join(line.split()[:4] + ["nan"] + line.split()[5:]), "outp is nan"),
])
def test_garbled_line(record_path, change, message):
    bench_record(record_path, noise=0.0)
    edit_line(record_path, 100, change)
    with pytest.raises(RecordError, match=f":100: .*{message}"):
        read_record(record_path)


def test_time_backwards(record_path):
    bench_record(record_path, noise=0.0)
    lines = text_lines(record_path)
    lines[200], lines[201] = lines[201], lines[200]
    record_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="time runs backwards"):
        read_record(record_path)


def test_no_frame_edges(record_path):
    timing = Timing()
    waves = Waves(timing, bench_source(timing), np.zeros(timing.frames))
    columns = waves.columns()
    columns["enout"] = np.zeros(len(columns["time"]))
    write_record(record_path, columns)
    with pytest.raises(RecordError, match="no falling clk edge"):
        find_frames(read_record(record_path))


def test_short_record(record_path):
    bench_record(record_path, noise=0.0, timing=Timing(frames=30))
    frames = find_frames(read_record(record_path))
    with pytest.raises(RecordError, match="30 frames"):
        require_frames(frames, 38, range(6, 38))


def test_valid_low_in_recorded_frame(record_path):
    bench_record(record_path, noise=0.0, invalid=(12,))
    frames = find_frames(read_record(record_path))
    require_frames(frames, 38, range(13, 38))
    with pytest.raises(RecordError, match="recorded frame 12"):
        require_frames(frames, 38, range(6, 38))

