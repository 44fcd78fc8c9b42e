import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rotatingtap.fir import TAPS
from synthetic import (AMPLITUDE, Timing, Waves, bench_record, bench_source, ideal_frames, short_timing,
                       write_record)

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NAMES = {"gain_db", "thd_db", "atten_db", "fir_error_db", "power_mw", "offset_mv",
         "fold_dc_dbc", "fold_fs6_dbc", "buffer_reset_mv"}
SHORT_NAMES = NAMES - {"thd_db", "fir_error_db"}

PASSBAND_RESPONSE = abs(np.sum(TAPS * np.exp(-2j * np.pi / 20 * np.arange(5))))


def run_post(folder, **settings):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_" + key: str(value) for key, value in settings.items()})
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/filter_post.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def stopband_residual(level, timing=None):
    """The last six frames carry an fs/3 tone of this amplitude, as a circuit residual."""
    count = (timing or Timing()).frames
    residual = np.zeros(count)
    frames = np.arange(count - 6, count)
    residual[frames] = level * np.cos(2 * np.pi * (frames - frames[0]) / 3 + 0.4)
    return residual


# FIGURES OF KNOWN RECORDS
def test_ideal_filter(tmp_path):
    timing = Timing()
    source = bench_source(timing)
    x = source(timing.instants())
    y = ideal_frames(x) + stopband_residual(4e-5)
    waves = Waves(timing, source, y)
    write_record(tmp_path / "filter.dat", waves.columns())

    result = run_post(tmp_path, VDD=1.8, LP=0)
    figures = figures_of(result)
    assert set(figures) == NAMES
    assert any("transistor" in line and "=" not in line for line in result.stdout.splitlines())
    assert figures["gain_db"] == pytest.approx(-0.503, abs=0.001)
    assert figures["thd_db"] < -100
    assert figures["atten_db"] == pytest.approx(-0.5034 + 80.0, abs=0.05)
    assert figures["fir_error_db"] < -80
    assert figures["power_mw"] == pytest.approx(1e3 * waves.expected_power(), rel=1e-5)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["buffer_reset_mv"] == pytest.approx(0.0, abs=1e-5)


def test_known_errors(tmp_path):
    timing = Timing()
    source = bench_source(timing)
    x = source(timing.instants())
    gain, offset, second, stopband, dc, sixth = 0.9, -0.005, 0.004, 0.002, 6e-4, 3e-4
    y = gain * ideal_frames(x) + offset + stopband_residual(stopband)
    passband = np.arange(6, 26)
    y[passband] += second * np.cos(4 * np.pi * (passband - 6) / 20 + 1.0)
    folded = np.arange(32, 38)
    y[folded] += -dc + sixth * np.cos(np.pi * (folded - 32) / 3 + 0.2)
    residual = np.zeros(timing.frames)
    residual[[3, 11, 30]] = [0.009, 0.002, 0.005]
    waves = Waves(timing, source, y, buffer_residual=residual)
    write_record(tmp_path / "filter.dat", waves.columns())

    figures = figures_of(run_post(tmp_path, VDD=1.8))
    passband_gain = 20 * np.log10(gain * PASSBAND_RESPONSE)
    assert figures["gain_db"] == pytest.approx(passband_gain, abs=1e-4)
    assert figures["thd_db"] == pytest.approx(
        20 * np.log10(second / (gain * PASSBAND_RESPONSE * AMPLITUDE)), abs=1e-3)
    assert figures["atten_db"] == pytest.approx(
        passband_gain - 20 * np.log10(stopband / AMPLITUDE), abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(-5.0, abs=1e-4)
    assert figures["fold_dc_dbc"] == pytest.approx(20 * np.log10(dc / AMPLITUDE), abs=1e-3)
    assert figures["fold_fs6_dbc"] == pytest.approx(20 * np.log10(sixth / AMPLITUDE), abs=1e-3)

    # Frame 3 is a fill frame, so its larger residual is left out.
    assert figures["buffer_reset_mv"] == pytest.approx(5.0, abs=1e-5)

    ideal = ideal_frames(x)
    frames = np.concatenate((passband, folded))
    error = y[frames] - offset - ideal[frames]
    expected = 20 * np.log10(np.sqrt(np.mean(error ** 2)) / np.sqrt(np.mean(ideal[frames] ** 2)))
    assert figures["fir_error_db"] == pytest.approx(expected, abs=1e-3)
    assert -25 < figures["fir_error_db"] < -15


@pytest.mark.parametrize("values", [(0.003, 0.006), (0.006, 0.003)])
def test_buffer_reset_takes_largest(tmp_path, values):
    residual = np.zeros(Timing().frames)
    residual[[10, 30]] = values
    bench_record(tmp_path / "filter.dat", buffer_residual=residual)
    figures = figures_of(run_post(tmp_path))
    assert figures["buffer_reset_mv"] == pytest.approx(6.0, abs=1e-5)


def test_low_power_record(tmp_path):
    timing = Timing(fclk=1.5e6, start=2.8e-6)
    source = bench_source(timing)
    x = source(timing.instants())
    y = ideal_frames(x) + stopband_residual(1e-5, timing)
    write_record(tmp_path / "filter.dat", Waves(timing, source, y).columns())
    figures = figures_of(run_post(tmp_path, LP=1))
    assert figures["gain_db"] == pytest.approx(-0.503, abs=0.001)


def test_record_without_fill_misses_gain_window(tmp_path):
    timing = Timing()
    source = bench_source(timing, fill=False)
    x = source(timing.instants())
    y = ideal_frames(x) + stopband_residual(1e-5)
    write_record(tmp_path / "filter.dat", Waves(timing, source, y).columns())
    figures = figures_of(run_post(tmp_path))
    assert abs(figures["gain_db"] - (-0.50)) > 0.25


# SHORT RECORD
def short_record(path, gain=1.0, offset=0.0, stopband=1e-5, dc=0.0, sixth=0.0, **settings):
    timing = short_timing(**settings)
    source = bench_source(timing)
    x = source(timing.instants())
    y = gain * ideal_frames(x) + offset + stopband_residual(stopband, timing)
    folded = np.arange(16, 22)
    y[folded] += -dc + sixth * np.cos(np.pi * (folded - 16) / 3 + 0.2)
    waves = Waves(timing, source, y)
    write_record(path, waves.columns())
    return waves


def test_short_record_figures(tmp_path):
    gain, offset, stopband, dc, sixth = 0.9, -0.005, 0.002, 6e-4, 3e-4
    waves = short_record(tmp_path / "filter.dat", gain, offset, stopband, dc, sixth)
    result = run_post(tmp_path, VDD=1.8, RECORD=1)
    figures = figures_of(result)
    assert set(figures) == SHORT_NAMES
    assert "no thd_db or fir_error_db" in result.stdout

    # The 0.1 uV sample noise of the synthetic record moves a six-point fit by about 1e-4 dB.
    passband_gain = 20 * np.log10(gain * PASSBAND_RESPONSE)
    assert figures["gain_db"] == pytest.approx(passband_gain, abs=1e-3)
    assert figures["atten_db"] == pytest.approx(
        passband_gain - 20 * np.log10(stopband / AMPLITUDE), abs=2e-3)
    assert figures["offset_mv"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["fold_dc_dbc"] == pytest.approx(20 * np.log10(dc / AMPLITUDE), abs=0.02)
    assert figures["fold_fs6_dbc"] == pytest.approx(20 * np.log10(sixth / AMPLITUDE), abs=0.02)
    assert figures["power_mw"] == pytest.approx(1e3 * waves.expected_power(), rel=1e-5)


def test_short_record_matches_full_record(tmp_path):
    full, short = tmp_path / "full", tmp_path / "short"
    full.mkdir()
    short.mkdir()
    timing = Timing()
    source = bench_source(timing)
    x = source(timing.instants())
    y = 0.95 * ideal_frames(x) + 0.002 + stopband_residual(0.003, timing)
    write_record(full / "filter.dat", Waves(timing, source, y).columns())
    short_record(short / "filter.dat", gain=0.95, offset=0.002, stopband=0.003)
    long_figures = figures_of(run_post(full))
    short_figures = figures_of(run_post(short, RECORD=1))
    for name in ("gain_db", "atten_db", "offset_mv", "power_mw"):
        assert short_figures[name] == pytest.approx(long_figures[name], rel=1e-3, abs=1e-3), name


def test_short_record_in_low_power_mode(tmp_path):
    short_record(tmp_path / "filter.dat", fclk=1.5e6, start=2.8e-6)
    figures = figures_of(run_post(tmp_path, LP=1, RECORD=1))
    assert figures["gain_db"] == pytest.approx(-0.503, abs=0.001)


# FAILURES
def assert_fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_no_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


def test_missing_record(tmp_path):
    assert_fails(run_post(tmp_path), "filter.dat")


def test_short_record(tmp_path):
    bench_record(tmp_path / "filter.dat", timing=Timing(frames=37))
    assert_fails(run_post(tmp_path), "37 frames")


def test_valid_low(tmp_path):
    bench_record(tmp_path / "filter.dat", invalid=(20,))
    assert_fails(run_post(tmp_path), "recorded frame 20")


def test_garbled_record(tmp_path):
    path = tmp_path / "filter.dat"
    bench_record(path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:40]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post(tmp_path), ":501:")


def test_clock_of_the_other_mode(tmp_path):
    bench_record(tmp_path / "filter.dat")
    assert_fails(run_post(tmp_path, LP=1), "frame spacing")


def test_supply_of_another_corner(tmp_path):
    bench_record(tmp_path / "filter.dat")
    assert_fails(run_post(tmp_path, VDD=1.62), "vdd")


def test_silent_output(tmp_path):
    timing = Timing()
    source = bench_source(timing)
    write_record(tmp_path / "filter.dat", Waves(timing, source, np.zeros(timing.frames), noise=0.0).columns())
    assert_fails(run_post(tmp_path), "gain_db")


# RECORD AGAINST THE DECK
def test_short_record_read_as_full(tmp_path):
    short_record(tmp_path / "filter.dat")
    assert_fails(run_post(tmp_path), "the deck ran record 1, the run asked for record 0")


def test_full_record_read_as_short(tmp_path):
    bench_record(tmp_path / "filter.dat")
    assert_fails(run_post(tmp_path, RECORD=1), "the deck ran record 0, the run asked for record 1")


def test_full_length_run_that_says_short(tmp_path):
    bench_record(tmp_path / "filter.dat", timing=Timing(record=1))
    assert_fails(run_post(tmp_path, RECORD=1), "38 frames in a record 1 run, which gives exactly 22")


def test_short_length_run_that_says_full(tmp_path):
    bench_record(tmp_path / "filter.dat", timing=short_timing(record=0))
    assert_fails(run_post(tmp_path), "22 frames in a record 0 run, which gives exactly 38")


def test_record_without_its_column(tmp_path):
    waves, _, _ = bench_record(tmp_path / "filter.dat")
    write_record(tmp_path / "filter.dat", waves.columns(), drop=("record",))
    assert_fails(run_post(tmp_path), "no column record")


def test_unknown_record(tmp_path):
    bench_record(tmp_path / "filter.dat")
    assert_fails(run_post(tmp_path, RECORD=2), "SIGNOFF_RECORD = 2")
