import math

import numpy as np
import pytest

from rotatingtap import configs, model

WEIGHTS = np.array([1, 3, 4, 3, 1]) / 12
UNIT = 150e-15
IDEAL = {name: 0.0 for name in model.PARAMETERS}
IDEAL.update(peak_v=0.4, ch=5 * UNIT, cf=12 * UNIT, seed=1,
             **{f"tap{k}": units * UNIT for k, units in enumerate((1, 3, 4, 3, 1))})

def ideal_output(x, frame):
    return sum(WEIGHTS[k] * x[frame - 1 - k] for k in range(5))


# TONE FIT
def test_fit_tone_over_part_of_a_cycle_with_offset():
    n = np.arange(8)
    samples = 0.3 * np.cos(2 * np.pi * n / 20 + 0.7) - 0.05
    assert model.fit_tone(samples, 1 / 20) == pytest.approx(0.3, rel=1e-9)


def test_tone_gain_pairs_each_output_with_the_input_one_frame_earlier():
    n = np.arange(20)
    x = 0.4 * np.sin(2 * np.pi * n / 20)
    y = np.zeros(20)
    y[1:] = 0.4 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * n[:-1] / 20 + 0.3) + 0.01
    assert model.tone_gain_db(x, y, np.arange(6, 14), 1 / 20) == pytest.approx(-0.5, abs=1e-9)


def test_tone_gain_needs_an_earlier_input():
    with pytest.raises(ValueError):
        model.tone_gain_db(np.ones(10), np.ones(10), np.arange(0, 8), 1 / 20)


@pytest.mark.parametrize("samples", [[0.1, 0.2, 0.3], [0.1, float("nan"), 0.3, 0.2, 0.1]])
def test_fit_tone_refuses_short_or_garbled_input(samples):
    with pytest.raises(ValueError):
        model.fit_tone(samples, 1 / 20)


# BLOCK FIGURES
def test_crossover_of_one_pole_amplifier():
    frequency = np.logspace(3, 9, 121)
    magnitude = 300 / np.abs(1 + 1j * frequency / 1e5)
    # |A| beta = 1 where f = fp * sqrt((A0 beta)^2 - 1)
    assert model.crossover(frequency, magnitude, 0.5) == pytest.approx(1e5 * math.sqrt(150 ** 2 - 1), rel=2e-3)


def test_crossover_refuses_a_loop_that_never_crosses_or_starts_under_one():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(ValueError):
        model.crossover(frequency, np.full(10, 100.0), 0.5)
    with pytest.raises(ValueError):
        model.crossover(frequency, np.full(10, 1.5), 0.5)


def test_settling_residual():
    assert model.settling_residual(1e7, 75e-9) == pytest.approx(math.exp(-2 * math.pi * 0.75))
    with pytest.raises(ValueError):
        model.settling_residual(0, 75e-9)


def test_gain_table_garbled_fails(tmp_path):
    path = tmp_path / "gain.dat"
    path.write_text("1e3 300 -0.2\n2e3 oops -0.3\n")
    with pytest.raises(ValueError):
        model.read_gain_table(path)


# PARAMETER FILE AND RECORD
def test_parameters_must_be_complete_and_finite(tmp_path):
    partial = dict(IDEAL)
    del partial["kt"]
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p.txt", partial)
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / "p.txt", dict(IDEAL, kt=float("nan")))


def test_model_record_with_a_missing_frame_fails(tmp_path):
    path = tmp_path / "model.dat"
    path.write_text("frame time_s x y valid\n0 1e-6 0.1 0 0\n2 3e-6 0.2 0 0\n")
    with pytest.raises(model.ModelError):
        model.read_model_record(path, 2)


def test_model_record_without_header_fails(tmp_path):
    path = tmp_path / "model.dat"
    path.write_text("0 1e-6 0.1 0 0\n")
    with pytest.raises(model.ModelError):
        model.read_model_record(path, 1)


# MODEL IN ICARUS
def test_ideal_model_is_the_five_tap_response(tmp_path):
    record = model.run_model(tmp_path, "ideal.dat", 30, 50e3)
    x, y = record["x"], record["y"]
    assert not record["valid"][:6].any() and record["valid"][6:].all()
    for frame in range(6, 30):
        assert y[frame] == pytest.approx(ideal_output(x, frame), abs=1e-9)


def test_buffer_gain_error_scales_every_output(tmp_path):
    parameters = tmp_path / "buffer.txt"
    model.write_parameters(parameters, dict(IDEAL, inverse_gain_buffer=0.01, inverse_gain_buffer_peak=0.01))
    record = model.run_model(tmp_path, "buffer.dat", 20, 50e3, parameters=parameters)
    for frame in range(6, 20):
        assert record["y"][frame] == pytest.approx(ideal_output(record["x"], frame) / 1.01, abs=1e-9)


def test_integrator_gain_error_follows_the_charge_balance(tmp_path):
    g = 0.02
    parameters = tmp_path / "integrator.txt"
    model.write_parameters(parameters, dict(IDEAL, inverse_gain_integrator=g, inverse_gain_integrator_peak=g))
    record = model.run_model(tmp_path, "integrator.dat", 20, 50e3, parameters=parameters)
    cf, taps = 12 * UNIT, [units * UNIT for units in (1, 3, 4, 3, 1)]
    for frame in range(6, 20):
        # After each dump the tap keeps C_s times the input error -g*v, and Cf with its input keeps the rest.
        v = 0.0
        for k, tap in enumerate(taps):
            charge = tap * record["x"][frame - 1 - k]
            v = (v * cf * (1 + g) + charge) / (cf * (1 + g) + tap * g)
        assert record["y"][frame] == pytest.approx(v, abs=1e-9)


def test_unknown_parameter_stops_the_model(tmp_path):
    parameters = tmp_path / "bad.txt"
    parameters.write_text("inverse_gain_bufer 0.01\n")
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, "bad.dat", 10, 50e3, parameters=parameters)


# CONFIGURATION DECKS
def test_noise_bench_deck_keeps_no_gain_analysis():
    deck = configs.fill(configs.NOISE_DECK.read_text(), "header.spice", "netlist.spice")
    assert "{config_gains}" not in deck and "{cmfb_search}" not in deck
    assert "ac dec" not in deck


def test_model_bench_reads_each_gain_after_its_noise():
    section = (configs.BENCHES / "model_configs.sp").read_text()
    deck = configs.fill(configs.NOISE_DECK.read_text(), "header.spice", "netlist.spice", section)
    assert "{cmfb_search}" not in deck
    assert deck.count(configs.SEARCH_START) == 2
    assert deck.index("noise v(outp,outn)") < deck.index("ac dec 20 1k 1g") < deck.index("ac lin 2 1k 2k")
