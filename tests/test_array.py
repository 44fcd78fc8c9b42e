import cmath
import math
from pathlib import Path

import pytest

from rotatingtap import array, ngspice
from rotatingtap.noise import UNIT

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
NOMINAL = [n / 12 for n in (1, 3, 4, 3, 1)]

# |H(fs/20)| of the nominal filter, from (1 + z^-1)^2 (1 + z^-1 + z^-2) / 12 by hand
OMEGA = math.pi / 10
NOMINAL_FS20 = 4 * math.cos(OMEGA / 2) ** 2 * (1 + 2 * math.cos(OMEGA)) / 12


def printed(values):
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items()) + "\n"


def deck_output(taps=(1, 3, 4, 3, 1), cf=12, cf_n=None, unit=150e-15):
    values = {}
    for side in "pn":
        values.update({f"c_tap{k}_{side}": n * unit for k, n in enumerate(taps)})
    values.update({"c_cf_p": cf * unit, "c_cf_n": (cf_n or cf) * unit, "c_input_p": 18e-15, "c_input_n": 20e-15})
    return values


# KNOWN ANSWERS
def test_nominal_passband_is_minus_half_a_decibel():
    assert 20 * math.log10(abs(array.response(NOMINAL, array.PASSBAND))) == pytest.approx(-0.5033, abs=1e-4)
    assert abs(array.response(NOMINAL, array.PASSBAND)) == pytest.approx(NOMINAL_FS20, rel=1e-12)


def test_known_residual_gives_known_attenuation():
    epsilon = 1e-3
    weights = [NOMINAL[0] + epsilon] + NOMINAL[1:]
    passband = abs(NOMINAL_FS20 * cmath.exp(-2j * OMEGA) + epsilon) / (1 + epsilon)
    expected = 20 * math.log10(passband / (epsilon / (1 + epsilon)))
    assert array.atten_db(weights) == pytest.approx(expected, abs=1e-6)
    assert array.atten_db(weights) == pytest.approx(59.50, abs=0.01)


def test_doubled_weight_shows():
    weights = list(NOMINAL)
    weights[2] *= 2
    passband = (NOMINAL_FS20 + 1 / 3) / (4 / 3)
    assert array.atten_db(weights) == pytest.approx(20 * math.log10(passband / 0.25), abs=1e-6)
    assert array.atten_db(weights) == pytest.approx(11.67, abs=0.01)


def test_swapped_taps_show():
    swapped = [NOMINAL[0], NOMINAL[2], NOMINAL[1], NOMINAL[3], NOMINAL[4]]
    assert abs(array.stopband_ratio(swapped)) == pytest.approx(math.sqrt(3) / 12, rel=1e-12)
    assert array.atten_db(swapped) < 20


def test_nominal_weights_stay_finite_at_the_resolution():
    assert array.below_resolution(NOMINAL)
    assert array.atten_db(NOMINAL) == pytest.approx(20 * math.log10(NOMINAL_FS20 / array.RESOLUTION), abs=1e-6)


def test_weights_that_sum_to_zero_fail():
    with pytest.raises(ValueError, match="sum to zero"):
        array.atten_db([1, -1, 0, 0, 0])


def test_wrong_tap_count_fails():
    with pytest.raises(ValueError, match="4 weights"):
        array.atten_db(NOMINAL[:4])


# WEIGHTS FROM THE DECK OUTPUT
def test_weights_average_both_sides_in_either_order():
    one = array.weights(array.read_capacitances(printed(deck_output(cf=12, cf_n=24))))
    other = array.weights(array.read_capacitances(printed(deck_output(cf=24, cf_n=12))))
    assert one == pytest.approx([n / 16 for n in (1, 3, 4, 3, 1)], rel=1e-9)
    assert other == pytest.approx(one, rel=1e-12)


def test_deck_output_is_read_by_side():
    caps = array.read_capacitances(printed(deck_output()))
    assert caps.taps[2] == pytest.approx((600e-15, 600e-15))
    assert caps.input == pytest.approx((18e-15, 20e-15))


def test_empty_deck_output_fails():
    with pytest.raises(ValueError, match="empty"):
        array.read_capacitances("")


def test_missing_capacitance_fails():
    values = deck_output()
    del values["c_cf_n"]
    with pytest.raises(ValueError, match="no value for c_cf_n"):
        array.read_capacitances(printed(values))


def test_garbled_capacitance_fails():
    text = printed(deck_output()).replace("c_tap3_p = 4.5", "c_tap3_p = 4.5x")
    with pytest.raises(ValueError, match="not a number"):
        array.read_capacitances(text)


def test_negative_capacitance_fails():
    values = deck_output()
    values["c_tap1_n"] = -values["c_tap1_n"]
    with pytest.raises(ValueError, match="c_tap1_n"):
        array.read_capacitances(printed(values))


# DECK ON NETLISTS
def test_deck_keeps_its_title_first():
    text = array.standalone_deck("* title\nbody\n.end\n", "h.spice", "n.spice")
    assert text.splitlines() == ["* title", '.include "h.spice"', '.include "n.spice"', "body", ".end"]


def test_deck_on_schematic(tmp_path):
    caps = array.measure(CASES / "mim_plain.spice", ROOT / "cells" / "rt_array.spice", tmp_path)
    for tap, units in zip(caps.taps, (1, 3, 4, 3, 1)):
        assert tap == pytest.approx((units * UNIT, units * UNIT), rel=1e-5)
    assert caps.cf == pytest.approx((12 * UNIT, 12 * UNIT), rel=1e-5)
    assert caps.input == pytest.approx((18e-15, 18e-15), rel=1e-5)


def test_deck_on_extracted_stand_in(tmp_path):
    caps = array.measure(CASES / "mim_plain.spice", CASES / "rt_array_extracted.spice", tmp_path)
    assert caps.taps[0] == pytest.approx((UNIT + 0.3e-15, UNIT), rel=1e-5)
    assert caps.taps[2] == pytest.approx((4 * UNIT, 4 * UNIT), rel=1e-5)
    assert caps.cf == pytest.approx((12 * UNIT + 1.5e-15, 12 * UNIT), rel=1e-5)
    dummy = 0.5e-15 * UNIT / (0.5e-15 + UNIT)
    assert caps.input == pytest.approx(((6.2 + 0.8 + 0.4) * 1e-15 + dummy, 6.6e-15), rel=1e-5)


def test_deck_on_netlist_without_array_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt rt_taps a b\nc1 a b 1p\n.ends\n")
    with pytest.raises(ngspice.SimulationError, match="ngspice"):
        array.measure(CASES / "mim_plain.spice", netlist, tmp_path)
