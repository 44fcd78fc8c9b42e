import math

import pytest

from rotatingtap import noise

KT300 = noise.BOLTZMANN * 300.0
TEMP_300K = 300.0 - 273.15


def test_mim_capacitance_of_unit():
    assert noise.mim_capacitance(8.5, 8.5) == pytest.approx(149.645e-15, rel=1e-6)


def test_kt_over_c_of_one_picofarad():
    assert math.sqrt(noise.cf_reset(2e-12, TEMP_300K)) == pytest.approx(math.sqrt(KT300 / 1e-12), rel=1e-9)
    assert math.sqrt(KT300 / 1e-12) * 1e6 == pytest.approx(64.36, abs=0.01)


# KNOWN ANSWERS
def test_hold_sampling_is_two_kt_over_ch_times_sum_of_squared_weights():
    cu = 150e-15
    taps = [cu * k for k in (1, 3, 4, 3, 1)]
    variance = noise.hold_sampling(5 * cu, taps, 12 * cu, TEMP_300K)
    assert variance == pytest.approx(2 * KT300 / (5 * cu) * 0.25, rel=1e-12)
    assert math.sqrt(variance) * 1e6 == pytest.approx(52.5, abs=0.1)


def test_tap_charge_dump_and_cf_reset():
    cf = 1.8e-12
    assert math.sqrt(noise.tap_charge_dump(cf, TEMP_300K)) * 1e6 == pytest.approx(95.94, abs=0.05)
    assert math.sqrt(noise.cf_reset(cf, TEMP_300K)) * 1e6 == pytest.approx(67.84, abs=0.05)


def test_buffer_ota_weights_each_read_by_its_tap():
    taps = [1e-12, 3e-12]
    assert noise.buffer_ota(taps, 12e-12, [4e-8, 1e-8]) == pytest.approx((1 / 144) * 4e-8 + (9 / 144) * 1e-8)


def test_integrator_frozen_share():
    assert noise.integrator_frozen([1e-12], 3e-12, 1e-12, [5e-8]) == pytest.approx(5e-8 / 25)


def test_buffer_reset_scales_with_input_capacitance():
    taps = [0.15e-12] * 2
    one = noise.buffer_reset(taps, 1.8e-12, 0.75e-12, 0.1e-12, TEMP_300K)
    two = noise.buffer_reset(taps, 1.8e-12, 0.75e-12, 0.2e-12, TEMP_300K)
    assert two == pytest.approx(2 * one)
    assert one == pytest.approx(2 * (0.15 / 1.8) ** 2 * 2 * KT300 * 0.1e-12 / (0.75e-12) ** 2)


def test_total_is_root_sum_of_squares():
    assert noise.total([9e-8, 16e-8]) == pytest.approx(5e-4)


# WORST PICKS
@pytest.mark.parametrize("pair, expected", [((1e-12, 2e-12), 1e-12), ((2e-12, 1e-12), 1e-12)])
def test_worst_side_is_smaller_capacitor_in_either_order(pair, expected):
    assert noise.worst_side(pair) == expected


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([1.0, 2.0, 3.0], 2)])
def test_worst_contribution_in_any_order(values, expected):
    assert noise.worst(values) == expected


# NETLIST
CELLS = """
.subckt rt_holdbank a b
{hold}
.ends rt_holdbank
.subckt rt_taps a b
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cw_sump sump vss 18f
.ends rt_taps
"""


def netlist(ch_width=19.2):
    hold = "\n".join(f"xch{k}{s} h{k}{s} bus{s} sky130_fd_pr__cap_mim_m3_1 w={ch_width} l=19.2"
                     for k in range(6) for s in "pn")
    return CELLS.format(hold=hold)


def with_array(caps, taps=noise.DESIGN["taps"], cf=noise.DESIGN["cf"]):
    return caps | {"taps": tuple((c, c) for c in taps), "cf": (cf, cf)}


def test_read_capacitors_from_cells():
    caps = noise.read_capacitors(netlist())
    assert caps["ch"][0] == pytest.approx(noise.mim_capacitance(19.2, 19.2))
    assert caps["load"][1] == pytest.approx(noise.mim_capacitance(31.5, 31.5))
    noise.check_design(with_array(caps))
    assert noise.read_wire(netlist(), "rt_taps", "cw_sump") == pytest.approx(18e-15)


def test_array_at_a_capacitor_corner_passes():
    scale = 1.14
    noise.check_design(with_array(noise.read_capacitors(netlist()),
                                  taps=[c * scale for c in noise.DESIGN["taps"]], cf=noise.DESIGN["cf"] * scale))


def test_capacitor_that_disagrees_with_design_fails():
    caps = noise.read_capacitors(netlist(ch_width=12))
    with pytest.raises(ValueError, match="ch p side"):
        noise.check_design(with_array(caps))


def test_measured_tap_that_disagrees_with_design_fails():
    taps = list(noise.DESIGN["taps"])
    taps[3] *= 2
    with pytest.raises(ValueError, match="tap 3 p side"):
        noise.check_design(with_array(noise.read_capacitors(netlist()), taps=taps))


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no rt_holdbank"):
        noise.read_capacitors(".subckt rt_ota a b\n.ends rt_ota\n")


@pytest.mark.parametrize("pair, expected", [((18e-15, 25e-15), 25e-15), ((25e-15, 18e-15), 25e-15)])
def test_worst_parasitic_is_larger_in_either_order(pair, expected):
    assert noise.worst_parasitic(pair) == expected


# SIMULATOR OUTPUT
def test_parse_figures():
    text = "Doing analysis\nread0_noise_v = 3.2e-04\nread0_ocm_mv = 0.43\n"
    assert noise.parse_figures(text, ["read0_noise_v"]) == {"read0_noise_v": 3.2e-4}


def test_empty_output_fails():
    with pytest.raises(ValueError, match="empty"):
        noise.parse_figures("", ["read0_noise_v"])


def test_missing_value_fails_rather_than_reading_zero():
    with pytest.raises(ValueError, match="no value for read1_noise_v"):
        noise.parse_figures("read0_noise_v = 3e-4\n", ["read0_noise_v", "read1_noise_v"])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        noise.parse_figures("read0_noise_v = 3.2e-0x4\n", ["read0_noise_v"])


def test_non_finite_value_fails():
    with pytest.raises(ValueError, match="not finite"):
        noise.parse_figures("read0_noise_v = nan\n", ["read0_noise_v"])


def test_negative_variance_fails():
    with pytest.raises(ValueError, match="finite positive"):
        noise.buffer_ota([1e-12], 12e-12, [-1e-9])


def test_net_wiring_reads_the_estimate_of_a_schematic():
    text = ".subckt rt_ota inp inn\ncw_inn inn vss 4.5f\n.ends\n"
    assert noise.net_wiring(text, "rt_ota", "inn", "cw_inn") == pytest.approx(4.5e-15)


def test_net_wiring_sums_the_extracted_capacitors_of_a_drawn_cell():
    text = ".subckt rt_ota inp inn vss\nCw0 inn inp 1e-15\nCw1 vss inn 2.5e-15\nCw2 inp vss 7e-15\n.ends\n"
    assert noise.net_wiring(text, "rt_ota", "inn", "cw_inn") == pytest.approx(3.5e-15)


def test_net_wiring_fails_without_either():
    text = ".subckt rt_ota inp inn vss\nCw2 inp vss 7e-15\n.ends\n"
    with pytest.raises(ValueError):
        noise.net_wiring(text, "rt_ota", "inn", "cw_inn")
