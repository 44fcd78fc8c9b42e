import numpy as np
import pytest

from rotatingtap.fir import TAPS, fir_error_db, ideal_output


def sine_input(count=40, cycles_per_frame=1 / 20):
    return 0.4 * np.sin(2 * np.pi * cycles_per_frame * np.arange(count) + 0.3)


def test_impulse_response_has_one_frame_latency():
    x = np.zeros(14)
    x[6] = 1.0
    frames = np.arange(5, 14)
    expected = np.concatenate(([0.0, 0.0], TAPS, [0.0, 0.0]))
    assert ideal_output(x, frames) == pytest.approx(expected, abs=1e-15)


def test_taps_sum_to_unity():
    x = np.full(12, 0.25)
    assert ideal_output(x, np.arange(5, 12)) == pytest.approx(0.25, abs=1e-15)


def test_passband_gain_of_ideal_response():
    x = sine_input(200)
    y = ideal_output(x, np.arange(5, 200))
    response = abs(np.sum(TAPS * np.exp(-2j * np.pi / 20 * np.arange(5))))
    assert 20 * np.log10(response) == pytest.approx(-0.503, abs=0.001)
    assert np.max(np.abs(y)) == pytest.approx(0.4 * response, rel=1e-3)


# ERROR MEASURE
FRAMES = np.arange(6, 26)


def ideal_frames(x):
    y = np.zeros(len(x))
    y[5:] = ideal_output(x, np.arange(5, len(x)))
    return y


def test_error_of_exact_output_with_offset():
    x = sine_input()
    y = ideal_frames(x) + 0.01
    assert fir_error_db(x, y, FRAMES, 0.01) < -250


@pytest.mark.parametrize("scale, expected", [(-1.0, 6.0206), (0.5, -6.0206), (2.0, 0.0)])
def test_error_of_scaled_output(scale, expected):
    x = sine_input()
    assert fir_error_db(x, scale * ideal_frames(x), FRAMES, 0.0) == pytest.approx(expected, abs=1e-4)


def test_error_of_one_frame_late_output():
    x = sine_input()
    y = np.roll(ideal_frames(x), 1)
    expected = 20 * np.log10(2 * np.sin(np.pi / 20))
    assert fir_error_db(x, y, FRAMES, 0.0) == pytest.approx(expected, abs=1e-6)


def test_error_counts_offset_sign():
    x = sine_input()
    y = ideal_frames(x) + 0.01
    reference = np.sqrt(np.mean(ideal_output(x, FRAMES) ** 2))
    expected = 20 * np.log10(0.02 / reference)
    assert fir_error_db(x, y, FRAMES, -0.01) == pytest.approx(expected, abs=1e-6)


# BAD INPUT
def test_frames_before_the_delay_line_fills():
    with pytest.raises(ValueError, match="need inputs"):
        ideal_output(np.ones(10), np.arange(4, 10))


def test_frames_beyond_the_inputs():
    with pytest.raises(ValueError, match="need inputs"):
        ideal_output(np.ones(10), np.arange(5, 12))


def test_frames_beyond_the_outputs():
    with pytest.raises(ValueError, match="beyond"):
        fir_error_db(np.ones(30), np.ones(20), FRAMES, 0.0)


def test_silent_input():
    with pytest.raises(ValueError, match="zero"):
        fir_error_db(np.zeros(30), np.ones(30), FRAMES, 0.0)
