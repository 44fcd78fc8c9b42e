from dataclasses import dataclass, field

import numpy as np

from rotatingtap.phases import COLUMNS, CONTROLS
from synthetic import write_record

PERIOD = 1 / 6e6
EDGE = 0.2e-9
DRIVER_DELAY = 0.5e-9    # clock edge to the first early phase falling
ENABLE_DELAY = 0.7e-9    # clock edge to a sequencer output
FIRST_FRAME = 3.5        # rising edge that opens slot 0, in clock periods

ACTIVE_LOW = {control.name for control in CONTROLS if control.active_low}


@dataclass
class Schedule:
    """Ideal phase controls with linear edges, every time the start of a 0 to 100% ramp."""
    vdd: float = 1.8
    period: float = PERIOD
    frames: int = 6
    gap_rise: float = 4e-9   # phi2 falling to phi1e rising
    gap_fall: float = 4e-9   # phi1 falling to phi2e rising
    lead_phi1: float = 1e-9
    lead_phi2: float = 1e-9
    buffer_reset_opens: bool = True   # bufrst falls between the halves of slot 5
    shifts: dict = field(default_factory=dict)    # control: (begin, end) added to every interval
    extra: list = field(default_factory=list)     # (control, begin, end) pulses added
    stuck: tuple = ()                             # controls held off

    def rise(self, index):
        return (FIRST_FRAME + index) * self.period

    def fall(self, index):
        return self.rise(index) + self.period / 2

    def phases(self, index):
        """Early and main phi1 and phi2 intervals of clock period `index` (phi2 after phi1)."""
        phi2_off = self.rise(index) + DRIVER_DELAY
        early1_on = phi2_off + self.lead_phi2 + self.gap_rise
        early1_off = self.fall(index) + DRIVER_DELAY
        main1_off = early1_off + self.lead_phi1
        early2_on = main1_off + self.gap_fall
        early2_off = self.rise(index + 1) + DRIVER_DELAY
        return {
            "early1": (early1_on, early1_off),
            "main1": (early1_on + self.lead_phi1, main1_off),
            "early2": (early2_on, early2_off),
            "main2": (early2_on + self.lead_phi2, early2_off + self.lead_phi2),
        }

    def intervals(self):
        on = {control.name: [] for control in CONTROLS}
        last = 6 * self.frames
        for index in range(-3, last + 1):
            phase = self.phases(index)
            for name in ("ph1", "ph1b"):
                on[name].append(phase["main1"])
            for name in ("ph2", "ph2b"):
                on[name].append(phase["main2"])
            if index < 0 or index == last:
                on["bufrst"].append(phase["main2"])
                continue

            frame, slot = divmod(index, 6)
            pointer = frame % 6
            if slot < 5:
                on[f"read_top{(pointer - slot) % 6}"].append(phase["main1"])
                on[f"chg_top{slot}"].append(phase["early1"])
                on[f"dump_top{slot}"].append(phase["early2"])
                on["bufrst"].append(phase["main2"])
                continue

            on[f"samp_top{(pointer + 1) % 6}"].append(phase["early1"])
            on["samp"].append(phase["main1"])
            on["cfrst"].append(phase["main2"])
            if self.buffer_reset_opens:
                on["bufrst"] += [phase["main1"], phase["main2"]]
            else:
                on["bufrst"].append((phase["main1"][0], phase["main2"][1]))
            on["rdbk"].append((self.rise(index - 5) + ENABLE_DELAY, self.rise(index) + ENABLE_DELAY))

        on["bufrstb"] = list(on["bufrst"])
        on["sampb"] = list(on["samp"])
        on["cfrstb"] = list(on["cfrst"])
        on["rdbkb"] = list(on["rdbk"])
        for name, (begin_shift, end_shift) in self.shifts.items():
            on[name] = [(begin + begin_shift, end + end_shift) for begin, end in on[name]]
        for name, begin, end in self.extra:
            on[name].append((begin, end))
        for name in self.stuck:
            on[name] = []
        return on

    @property
    def stop(self):
        return self.rise(6 * self.frames - 1) + 0.75 * self.period

    def columns(self):
        waves = {name: _ramps(intervals, self.vdd) for name, intervals in self.intervals().items()}
        clock = [(self.rise(index) - EDGE / 2, self.fall(index) - EDGE / 2)
                 for index in range(-3, 6 * self.frames + 2)]
        waves["clk"] = _ramps(clock, self.vdd)

        time = np.concatenate([points[0] for points in waves.values()]
                              + [np.arange(0.0, self.stop, 10e-9)])
        time = np.unique(time[(time >= 0) & (time <= self.stop)])
        columns = {name: np.interp(time, *points) for name, points in waves.items()}
        for name in ACTIVE_LOW:
            columns[name] = self.vdd - columns[name]
        columns["time"] = time
        columns["vdd"] = np.full(len(time), self.vdd)
        return columns

    def write(self, path, drop=()):
        return write_record(path, self.columns(), names=COLUMNS, drop=drop)


def _ramps(intervals, level):
    # Intervals that meet within an edge merge into one, as a driver's output would.
    merged = []
    for begin, end in sorted(intervals):
        if merged and begin <= merged[-1][1] + EDGE:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([begin, end])
    points = [(0.0, 0.0)]
    for begin, end in merged:
        points += [(begin, 0.0), (begin + EDGE, level), (end, level), (end + EDGE, 0.0)]
    points.append((1.0, 0.0))
    time, values = zip(*points)
    return np.array(time), np.array(values)


def measured(nominal_begin, nominal_end):
    """The on-interval that a 30% threshold reads from ramps starting at these times."""
    return nominal_begin + 0.3 * EDGE, nominal_end + 0.7 * EDGE
