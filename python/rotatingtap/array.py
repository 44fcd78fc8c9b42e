import cmath
import math
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .noise import parse_figures

TAP_COUNT = 5
SIDES = ("p", "n")
PASSBAND = 1 / 20
STOPBAND = 1 / 3

# The deck prints ten digits, which resolve a weight to about 1e-10. A residual below this share of the
# DC gain is taken at this share, so that a nominal array gives a finite lower bound.
RESOLUTION = 1e-9

# A difference of two currents can come out a few 1e-32 F below zero where there is no coupling.
NOISE_FLOOR = 1e-21

DECK = Path(__file__).resolve().parents[2] / "benches" / "array.sp"


@dataclass(frozen=True)
class Capacitances:
    taps: tuple   # (p, n) for each tap, F
    cf: tuple     # (p, n), F
    input: tuple  # Cf top plate to everything but the Cf bottom plate, (p, n), F


@dataclass(frozen=True)
class Parasitics:
    tops: tuple        # each tap top to everything but its own bottom plate, (p, n) for each tap, F
    input: tuple       # Cf top to everything but the Cf bottom plate, (p, n), F
    same_side: tuple   # buffer to integrator output coupling on one side, (bp-fop, bn-fon), F
    cross_side: tuple  # the same across the sides, (bp-fon, bn-fop), F


def figure_names():
    taps = [f"c_tap{k}_{side}" for side in SIDES for k in range(TAP_COUNT)]
    return taps + [f"c_cf_{side}" for side in SIDES] + [f"c_input_{side}" for side in SIDES]


# DECK OUTPUT
def read_capacitances(text):
    """Tap, Cf and integrator-input capacitances from what the array deck printed."""
    values = parse_figures(text, figure_names())
    for name, value in values.items():
        if value < 0 or value == 0 and not name.startswith("c_input"):
            raise ValueError(f"{name} = {value:g} F cannot be a capacitance of the array")
    return Capacitances(
        taps=tuple((values[f"c_tap{k}_p"], values[f"c_tap{k}_n"]) for k in range(TAP_COUNT)),
        cf=(values["c_cf_p"], values["c_cf_n"]),
        input=(values["c_input_p"], values["c_input_n"]),
    )


def parasitic_names():
    tops = [f"c_top{k}_{side}" for side in SIDES for k in range(TAP_COUNT)]
    return tops + ["c_input_p", "c_input_n", "c_bp_fop", "c_bn_fon", "c_bp_fon", "c_bn_fop"]


def read_parasitics(text):
    """The mirror-pair parasitics from what the array deck printed."""
    values = parse_figures(text, parasitic_names())
    for name, value in values.items():
        if value < -NOISE_FLOOR:
            raise ValueError(f"{name} = {value:g} F cannot be a capacitance of the array")
    return Parasitics(
        tops=tuple((values[f"c_top{k}_p"], values[f"c_top{k}_n"]) for k in range(TAP_COUNT)),
        input=(values["c_input_p"], values["c_input_n"]),
        same_side=(values["c_bp_fop"], values["c_bn_fon"]),
        cross_side=(values["c_bp_fon"], values["c_bn_fop"]),
    )


def standalone_deck(deck_text, header, netlist):
    """The array deck with the models and cells that signoff would otherwise supply."""
    title, _, body = deck_text.partition("\n")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def measure(header, netlist, workdir, deck=DECK):
    """Capacitances of the rt_array found in a netlist, by the array deck."""
    text = standalone_deck(Path(deck).read_text(), header, netlist)
    return read_capacitances(ngspice.run(text, "array", workdir))


# RESPONSE
def weights(caps):
    """Differential weights, each tap over Cf averaged over the two sides."""
    return [sum(tap[side] / caps.cf[side] for side in range(2)) / 2 for tap in caps.taps]


def dc_weights(caps):
    """Sum of the tap capacitances over Cf, (p, n)."""
    return tuple(sum(tap[side] for tap in caps.taps) / caps.cf[side] for side in range(2))


def dc_weight(caps):
    """DC weight of the side that lies farther from 1."""
    return max(dc_weights(caps), key=lambda weight: abs(weight - 1))


def response(weights, frequency):
    """H at a frequency normalised to fs."""
    if len(weights) != TAP_COUNT:
        raise ValueError(f"{len(weights)} weights for {TAP_COUNT} taps")
    if not all(math.isfinite(g) for g in weights):
        raise ValueError(f"weights {weights} are not all finite")
    return sum(g * cmath.exp(-2j * math.pi * frequency * k) for k, g in enumerate(weights))


def stopband_ratio(weights):
    """H(fs/3)/H(DC)."""
    dc = response(weights, 0.0)
    if dc == 0:
        raise ValueError("the weights sum to zero, so there is no DC gain to refer to")
    return response(weights, STOPBAND) / dc


def below_resolution(weights):
    return abs(stopband_ratio(weights)) < RESOLUTION


def atten_db(weights):
    """Attenuation at fs/3 relative to the gain at fs/20."""
    residual = max(abs(stopband_ratio(weights)), RESOLUTION)
    passband = abs(response(weights, PASSBAND) / response(weights, 0.0))
    return 20 * math.log10(passband / residual)


# MIRROR PAIRS
def mirror_pairs(parasitics):
    """(name, P value, N value) of each parasitic that the two halves must share."""
    pairs = [(f"tap {k} top", *pair) for k, pair in enumerate(parasitics.tops)]
    pairs.append(("Cf top", *parasitics.input))
    pairs.append(("bp-fop against bn-fon", *parasitics.same_side))
    pairs.append(("bp-fon against bn-fop", *parasitics.cross_side))
    return pairs


def asymmetry(parasitics):
    """(name, |P - N| in F) of the pair that differs most."""
    name, p, n = max(mirror_pairs(parasitics), key=lambda pair: abs(pair[1] - pair[2]))
    return name, abs(p - n)
