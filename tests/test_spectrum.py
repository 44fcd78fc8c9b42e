import numpy as np
import pytest

from rotatingtap.fir import ideal_output
from rotatingtap.spectrum import amplitude, folding_dbc, gain_db, level_dbc, thd_db
from synthetic import Timing, bench_source


def tone(length, tone_bin, level, phase=0.0):
    n = np.arange(length)
    return level * np.cos(2 * np.pi * tone_bin * n / length + phase)


# AMPLITUDE
def test_amplitude_of_tone_dc_and_nyquist():
    signal = tone(20, 3, 0.3, 0.4) + 0.1 + tone(20, 10, 0.05)
    assert amplitude(signal, 3) == pytest.approx(0.3, abs=1e-12)
    assert amplitude(signal, 0) == pytest.approx(0.1, abs=1e-12)
    assert amplitude(signal, 10) == pytest.approx(0.05, abs=1e-12)
    assert amplitude(signal, 4) == pytest.approx(0.0, abs=1e-12)


def test_gain_of_half_amplitude():
    x = tone(20, 1, 0.4, 0.1)
    y = tone(20, 1, 0.2, 1.3)
    assert gain_db(x, y, 1) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(y, x, 1) == pytest.approx(6.0206, abs=1e-4)


# THD
def test_thd_sums_harmonics():
    signal = tone(20, 1, 1.0) + tone(20, 2, 0.01, 0.7) + tone(20, 3, 0.001) + 0.5
    assert thd_db(signal, 1) == pytest.approx(20 * np.log10(np.hypot(0.01, 0.001)), abs=1e-6)


def test_thd_counts_nyquist_once():
    signal = tone(20, 1, 1.0) + tone(20, 10, 0.01)
    assert thd_db(signal, 1) == pytest.approx(-40.0, abs=1e-6)


# FOLDING
@pytest.mark.parametrize("residual", [8e-4, -8e-4])
def test_folding_levels(residual):
    offset = 0.012
    samples = offset + residual + tone(6, 1, 4e-4, 0.3) + tone(6, 2, 0.004, 1.1)
    dc, sixth = folding_dbc(samples, offset, 0.4)
    assert dc == pytest.approx(20 * np.log10(8e-4 / 0.4), abs=1e-6)
    assert sixth == pytest.approx(-60.0, abs=1e-6)
    assert level_dbc(samples, 2, 0.4) == pytest.approx(-40.0, abs=1e-6)


# BENCH STIMULUS
def passband_figures(fill):
    timing = Timing()
    x = bench_source(timing, fill)(timing.instants())
    frames = np.arange(6, 26)
    y = ideal_output(x, frames)
    return gain_db(x[5:25], y, 1), thd_db(y, 1)


def test_ideal_filter_on_bench_stimulus():
    gain, thd = passband_figures(fill=True)
    assert gain == pytest.approx(-0.503, abs=0.001)
    assert thd < -100


def test_record_without_fill_misses_gain_window():
    gain, _ = passband_figures(fill=False)
    assert abs(gain - (-0.50)) > 0.25


# BAD INPUT
@pytest.mark.parametrize("samples, tone_bin", [
    (np.zeros(0), 0),
    (np.ones(1), 0),
    (np.ones(6), 4),
    (np.ones(6), -1),
    (np.array([0.0, np.nan, 0.0, 0.0]), 1),
])
def test_amplitude_rejects(samples, tone_bin):
    with pytest.raises(ValueError):
        amplitude(samples, tone_bin)


def test_gain_rejects_silent_input():
    with pytest.raises(ValueError, match="input tone"):
        gain_db(np.zeros(20), tone(20, 1, 0.1), 1)


def test_thd_rejects_bin_without_harmonics():
    with pytest.raises(ValueError, match="no harmonic"):
        thd_db(tone(6, 2, 0.4), 2)


def test_level_rejects_zero_reference():
    with pytest.raises(ValueError, match="reference"):
        level_dbc(tone(6, 1, 0.1), 1, 0.0)


def test_folding_rejects_record_without_sixth_bin():
    with pytest.raises(ValueError, match="fs/6"):
        folding_dbc(np.ones(8), 0.0, 0.4)
