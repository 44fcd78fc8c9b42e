import cmath
import math
import os
import re
from pathlib import Path

KIT_MODELS = Path("sky130A/libs.tech/combined/continuous")
CAP_CORNERS = {"typ": "nom", "nom": "nom", "high": "high", "low": "low"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit_folder(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's matching data cannot be read")
    return Path(root) / KIT_MODELS


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error


# KIT MATCHING DATA
def read_matching(folder, cap="nom"):
    """sw_mm_cmim and the nominal sw_cap_mim_dw (m) of a capacitor corner, as the kit gives them."""
    if cap not in CAP_CORNERS:
        raise ValueError(f"capacitor corner {cap!r} is none of {', '.join(CAP_CORNERS)}")
    folder = Path(folder)
    models = folder / "models_global.spice"
    found = re.search(rf"^\s*(?:\.param|\+)\s*sw_mm_cmim\s*=\s*({NUMBER})", _read(models), re.M | re.I)
    if not found:
        raise ValueError(f"{models} has no sw_mm_cmim")
    matching = float(found[1])

    # Every section of the kit's library sets corner_factor to 1.
    parameters = folder / f"parameters_cap_{CAP_CORNERS[cap]}.spice"
    found = re.search(rf"^\s*\.param\s+sw_cap_mim_dw\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                      _read(parameters), re.M | re.I)
    if not found:
        raise ValueError(f"{parameters} has no sw_cap_mim_dw in the form nominal + corner_factor*shift")
    return matching, float(found[1]) + float(found[2])


def unit_sigma(width, length, folder, cap="nom"):
    """Relative standard deviation of one cap_mim_m3_1 of w x l um, as its kit subcircuit draws it."""
    matching, widening = read_matching(folder, cap)
    drawn_width = width + widening * 1e6
    drawn_length = length + widening * 1e6
    if drawn_width <= 0 or drawn_length <= 0:
        raise ValueError(f"cap_mim_m3_1 of {width} x {length} um has no area")
    return matching / math.sqrt(drawn_width * drawn_length)


# PREDICTOR
def residual_sigma(tap_units, sigma_unit, sides=2, frequency=1 / 3):
    """Standard deviations of Re and Im of H(f)/H(DC) when every unit varies on its own.

    To first order the ratio moves by sum(n_k d_k (w^k - R0)) / N, where d_k is the mean error of
    tap k's units over the averaged sides (variance sigma_unit^2 / (sides n_k)), w = exp(-j 2 pi f),
    N the total tap units and R0 the nominal ratio. Cf scales every weight alike, so it cancels.
    """
    if not tap_units or min(tap_units) <= 0:
        raise ValueError(f"tap unit counts {tap_units} must all be positive")
    if sigma_unit <= 0 or sides < 1:
        raise ValueError(f"sigma_unit {sigma_unit} and sides {sides} must be positive")
    total = sum(tap_units)
    turns = [cmath.exp(-2j * math.pi * frequency * k) for k in range(len(tap_units))]
    nominal = sum(n * w for n, w in zip(tap_units, turns)) / total
    scale = sigma_unit ** 2 / (sides * total ** 2)
    variance_re = scale * sum(n * (w - nominal).real ** 2 for n, w in zip(tap_units, turns))
    variance_im = scale * sum(n * (w - nominal).imag ** 2 for n, w in zip(tap_units, turns))
    return math.sqrt(variance_re), math.sqrt(variance_im)


def mean_residual(tap_units, sigma_unit, sides=2):
    """Mean of |H(fs/3)/H(DC)| for unit counts that put a zero at fs/3.

    With a zero there, Re and Im are uncorrelated with equal sigma, so the residual is Rayleigh
    distributed with mean sigma sqrt(pi/2).
    """
    groups = [sum(tap_units[phase::3]) for phase in range(3)]
    if len(set(groups)) != 1:
        raise ValueError(f"tap unit counts {tap_units} put no zero at fs/3 (groups {groups} differ)")
    sigma_re, sigma_im = residual_sigma(tap_units, sigma_unit, sides)
    return math.sqrt(sigma_re ** 2 + sigma_im ** 2) / math.sqrt(2) * math.sqrt(math.pi / 2)
