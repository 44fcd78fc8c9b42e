from dataclasses import dataclass

import numpy as np

from rotatingtap.record import RecordError, read_record

# A control counts as on from 30% of its swing away from the off rail (0.3 vdd on an NMOS gate, 0.7 vdd
# on a PMOS gate). There every NMOS gate is still under its lowest channel level (vcm - 0.2 V) plus an lvt
# threshold, and every PMOS gate over its highest channel level, so the gaps read are lower bounds.
ON_FRACTION = 0.3


@dataclass(frozen=True)
class Control:
    name: str
    family: str             # phi1, phi2, or either (taken from the clock half it is on in); "" for none
    early: bool = False
    active_low: bool = False
    bus: str = ""           # readback or input, for the bus select gap


def _numbered(stem, count, family, early):
    return [Control(f"{stem}{index}", family, early) for index in range(count)]


CONTROLS = (
    _numbered("read_top", 6, "phi1", False)
    + _numbered("samp_top", 6, "phi1", True)
    + _numbered("chg_top", 5, "phi1", True)
    + [Control("ph1", "phi1"), Control("ph1b", "phi1", active_low=True),
       Control("samp", "phi1", bus="input"), Control("sampb", "phi1", active_low=True, bus="input")]
    + _numbered("dump_top", 5, "phi2", True)
    + [Control("cfrst", "phi2"), Control("cfrstb", "phi2", active_low=True),
       Control("ph2", "phi2"), Control("ph2b", "phi2", active_low=True)]
    + [Control("bufrst", "either"), Control("bufrstb", "either", active_low=True)]
    + [Control("rdbk", "", bus="readback"), Control("rdbkb", "", active_low=True, bus="readback")]
)

COLUMNS = ("time", "clk", "vdd") + tuple(control.name for control in CONTROLS)


@dataclass(frozen=True)
class Intervals:
    """On-intervals of one control in one phase family, in s."""
    name: str
    family: str
    early: bool
    bus: str
    begin: np.ndarray
    end: np.ndarray
    closed: np.ndarray   # False where the interval is still on at the end of the window

    def __len__(self):
        return len(self.begin)


@dataclass(frozen=True)
class Timing:
    gap_rise: float      # phi2 family off to phi1 family on, s
    gap_fall: float      # phi1 family off to phi2 family on, s
    lead_phi1: float     # phi1e controls off before phi1 controls, s
    lead_phi2: float     # phi2e controls off before phi2 controls, s
    bus_gap: float       # readback gate against input gate, s
    pairs: dict          # figure name to the two controls that set it
    clock_period: float  # median, s

    @property
    def gap(self):
        return min(self.gap_rise, self.gap_fall)

    @property
    def lead(self):
        return min(self.lead_phi1, self.lead_phi2)


# CROSSINGS
def _crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def on_intervals(time, values, level, active_low, start):
    """Begin and end of every stretch after start where the control is on, and whether it has ended."""
    sense = -1.0 if active_low else 1.0
    keep = time >= start
    time = time[keep]
    signed = sense * values[keep]
    threshold = sense * level
    begins = _crossings(time, signed, threshold, rising=True)
    ends = _crossings(time, signed, threshold, rising=False)
    if signed[0] >= threshold:
        begins = np.concatenate(([time[0]], begins))
    closed = np.ones(len(begins), dtype=bool)
    if signed[-1] >= threshold:
        ends = np.concatenate((ends, [time[-1]]))
        closed[-1] = False
    return begins, ends, closed


# FAMILIES
def _split(control, begin, end, closed, clock_high):
    if control.family != "either":
        return [Intervals(control.name, control.family, control.early, control.bus, begin, end,
                          closed)]
    high = clock_high((begin + end) / 2)
    return [Intervals(control.name, family, control.early, control.bus, begin[mask], end[mask],
                      closed[mask])
            for family, mask in (("phi1", high), ("phi2", ~high)) if mask.any()]


def _separations(first, second):
    """Pairwise separation of on-intervals, negative by the overlap where they overlap."""
    return (np.maximum(first.begin[:, None], second.begin[None, :])
            - np.minimum(first.end[:, None], second.end[None, :]))


def _least_gap(earlier, later, sets):
    """Least gap where an interval of family `later` begins after one of family `earlier`."""
    worst, pair = np.inf, None
    for first in sets:
        if first.family != earlier:
            continue
        for second in sets:
            if second.family != later or second.name == first.name:
                continue
            separation = _separations(first, second)
            follows = second.begin[None, :] >= first.begin[:, None]
            if follows.any() and separation[follows].min() < worst:
                worst, pair = float(separation[follows].min()), (first.name, second.name)
    return worst, pair


def _least_lead(family, sets):
    worst, pair = np.inf, None
    mains = [item for item in sets if item.family == family and not item.early]
    for early in (item for item in sets if item.family == family and item.early):
        for index in range(len(early)):
            if not early.closed[index]:
                continue
            begin, end = early.begin[index], early.end[index]
            leads, unfinished = [], False
            for main in mains:
                overlap = (main.begin < end) & (main.end > begin)
                unfinished |= bool((overlap & ~main.closed).any())
                leads += [(lead, main.name) for lead in main.end[overlap] - end]
            if unfinished:
                continue
            if not leads:
                raise RecordError(f"{early.name} is on from {begin:.6e} to {end:.6e} s with no "
                                  f"{family} main control on")
            lead, name = min(leads)
            if lead < worst:
                worst, pair = float(lead), (early.name, name)
    return worst, pair


def measure(record):
    time = record.time
    vdd = float(np.median(record["vdd"]))
    # The window opens in the middle of the first whole clock low half, where no control moves.
    clock_falls = _crossings(time, record["clk"], 0.5 * vdd, rising=False)
    clock_rises = _crossings(time, record["clk"], 0.5 * vdd, rising=True)
    if len(clock_falls) == 0 or not (clock_rises > clock_falls[0]).any():
        raise RecordError(f"{record.path}: no whole clk low half")
    start = (clock_falls[0] + clock_rises[clock_rises > clock_falls[0]][0]) / 2
    clock_period = float(np.median(np.diff(clock_rises))) if len(clock_rises) > 1 else np.nan

    def clock_high(when):
        return np.interp(when, time, record["clk"]) > 0.5 * vdd

    sets = []
    for control in CONTROLS:
        level = vdd * (1.0 - ON_FRACTION if control.active_low else ON_FRACTION)
        begin, end, closed = on_intervals(time, record[control.name], level, control.active_low,
                                          start)
        if not (closed & (begin > start)).any():
            raise RecordError(f"{record.path}: {control.name} never switches on and off after "
                              f"{start:.6e} s")
        sets += _split(control, begin, end, closed, clock_high)

    figures = {
        "gap_rise": _least_gap("phi2", "phi1", sets),
        "gap_fall": _least_gap("phi1", "phi2", sets),
        "lead_phi1": _least_lead("phi1", sets),
        "lead_phi2": _least_lead("phi2", sets),
    }
    bus_gap = (np.inf, None)
    for first in (item for item in sets if item.bus == "readback"):
        for second in (item for item in sets if item.bus == "input"):
            separation = float(_separations(first, second).min())
            if separation < bus_gap[0]:
                bus_gap = (separation, (first.name, second.name))
    figures["bus_gap"] = bus_gap

    for name, (value, _) in figures.items():
        if not np.isfinite(value):
            raise RecordError(f"{record.path}: no {name} edge in the record")
    return Timing(**{name: value for name, (value, _) in figures.items()},
                  pairs={name: pair for name, (_, pair) in figures.items()},
                  clock_period=clock_period)


def read_timing(path):
    return measure(read_record(path, COLUMNS))
