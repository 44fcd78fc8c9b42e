from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rotatingtap.fir import ideal_output
from rotatingtap.record import COLUMNS

AMPLITUDE = 0.4  # 0.8 Vppd
EDGE = 0.2e-9
ENABLE_DELAY = 0.7e-9


@dataclass
class Timing:
    fclk: float = 6e6
    vdd: float = 1.8
    frames: int = 38
    start: float = 0.7e-6  # rising edge that opens slot 0 of frame 0
    first_stopband: int = 26  # first input sample at fs/3
    record: int = 0

    @property
    def period(self):
        return 1.0 / self.fclk

    def rise(self, frame, slot):
        return self.start + (6 * frame + slot) * self.period

    def fall(self, frame, slot):
        return self.rise(frame, slot) + self.period / 2

    def instants(self):
        return np.array([self.fall(j, 5) for j in range(self.frames)])

    @property
    def stop(self):
        return self.rise(self.frames, 3)


# STIMULUS
def bench_source(timing, fill=True):
    """The filter testbench source as a function of time, with or without fill frames."""
    instants = timing.instants()
    low = timing.fclk / 120
    high = timing.fclk / 18
    switch = (instants[timing.first_stopband - 1] + instants[timing.first_stopband]) / 2
    begin = 0.0 if fill else (instants[5] + instants[6]) / 2

    def source(time):
        time = np.asarray(time, dtype=float)
        passband = np.where(time >= begin, AMPLITUDE * np.sin(2 * np.pi * low * (time - begin)), 0.0)
        stopband = AMPLITUDE * np.sin(2 * np.pi * high * (time - switch))
        return np.where(time < switch, passband, stopband)

    return source


def ideal_frames(x):
    """Ideal filter outputs for every frame, zero where the delay line is not full."""
    y = np.zeros(len(x))
    frames = np.arange(5, len(x))
    y[frames] = ideal_output(x, frames)
    return y


# WAVEFORMS
def _pwl(points):
    points = sorted(points)
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def _pulse(points, begin, end, level, base=0.0, edge=EDGE):
    points += [(begin, base), (begin + edge, level), (end, level), (end + edge, base)]


@dataclass
class Waves:
    timing: Timing
    source: object
    y: np.ndarray                     # output held in slot 5 phi1 of each frame, V
    buffer_residual: np.ndarray = None  # |bufp - bufn| in slot 5 phi1 after the blanking, V
    first_valid: int = 6
    invalid: tuple = ()
    idd_base: float = 1.0e-3
    idd_clock: float = 0.4e-3         # extra while clk is high
    idd_startup: float = 3.0e-3       # before frame 2 and after the last frame
    vcm: float = 0.6
    noise: float = 1e-7               # rms on each output sample, V

    def columns(self):
        timing = self.timing
        vdd = timing.vdd
        period = timing.period
        count = timing.frames
        first = -4
        noise = self.noise * np.random.default_rng(7).standard_normal(count)
        residual = (np.zeros(count) if self.buffer_residual is None
                    else np.asarray(self.buffer_residual, dtype=float))

        clock, enout, valid, out, buffer, idd = [], [], [], [], [], []
        for frame in range(first, count + 1):
            for slot in range(6):
                rise = timing.rise(frame, slot)
                if rise - EDGE / 2 < 0 or rise > timing.stop:
                    continue
                _pulse(clock, rise - EDGE / 2, rise + period / 2 - EDGE / 2, vdd)
                _pulse(idd, rise - EDGE / 2, rise + period / 2 - EDGE / 2,
                       self.idd_clock, 0.0)
                if slot < 5:
                    _pulse(buffer, rise + 2e-9, rise + period / 2 - 5e-9, 0.3)

            if not 0 <= frame < count:
                continue
            rise = timing.rise(frame, 5)
            fall = timing.fall(frame, 5)
            close = timing.rise(frame + 1, 0)
            _pulse(enout, rise + ENABLE_DELAY, close + ENABLE_DELAY, vdd)
            if frame >= self.first_valid and frame not in self.invalid:
                _pulse(valid, rise + ENABLE_DELAY, close + ENABLE_DELAY, vdd)

            # Output settles in slot 4 phi2 and is reset after the slot 5 falling edge.
            level = self.y[frame] + noise[frame]
            out += [(rise - 40e-9, 0.0), (rise - 20e-9, level), (fall + 4e-9, level),
                    (fall + 14e-9, 0.0)]

            # Switching spike inside the blanking, then the reset residual.
            buffer += [(rise, 0.0), (rise + 3e-9, 0.05), (rise + 8e-9, residual[frame]),
                       (fall - 1e-9, residual[frame]), (fall + 2e-9, 0.0)]

        time = np.concatenate((np.arange(0.0, timing.stop, 50e-9), timing.instants()))
        for points in (clock, enout, valid, out, buffer, idd):
            time = np.concatenate((time, [p[0] for p in points]))
        time = np.unique(time[(time >= 0) & (time <= timing.stop)])

        def sample(points):
            if not points:
                return np.zeros(len(time))
            return np.interp(time, *_pwl(points))

        idd_wave = self.idd_base + sample(idd)
        early = time < timing.rise(2, 0)
        late = time > timing.instants()[-1] + period
        idd_wave[early | late] = self.idd_startup

        x = self.source(time)
        y = sample(out)
        differential_buffer = sample(buffer)
        columns = {
            "time": time,
            "clk": sample(clock),
            "enout": sample(enout),
            "valid": sample(valid),
            "outp": self.vcm + y / 2,
            "outn": self.vcm - y / 2,
            "srcp": self.vcm + x / 2,
            "srcn": self.vcm - x / 2,
            "bufp": self.vcm + differential_buffer / 2,
            "bufn": self.vcm - differential_buffer / 2,
            "vdd": np.full(len(time), vdd),
            "idd": idd_wave,
            "record": np.full(len(time), float(timing.record)),
        }
        return columns

    def expected_power(self):
        return self.timing.vdd * (self.idd_base + self.idd_clock / 2)


def write_record(path, columns, names=COLUMNS + ("record",), drop=()):
    names = [name for name in names if name not in drop]
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def short_timing(**settings):
    """The timing of the filter testbench's short record."""
    settings = {"frames": 22, "first_stopband": 11, "record": 1, **settings}
    return Timing(**settings)


def bench_record(path, timing=None, fill=True, gain=1.0, offset=0.0, **options):
    """A filter.dat of an ideal filter with an optional gain and offset."""
    timing = timing or Timing()
    source = bench_source(timing, fill)
    x = source(timing.instants())
    y = gain * ideal_frames(x) + offset
    waves = Waves(timing, source, y, **options)
    write_record(path, waves.columns())
    return waves, x, y
