from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("time", "clk", "enout", "valid", "outp", "outn", "srcp", "srcn",
           "bufp", "bufn", "vdd", "idd")

# The buffer output still slews from its last read for a few ns after slot 5 opens.
BUFFER_BLANKING = 10e-9


class RecordError(ValueError):
    """A record that cannot give a figure."""


@dataclass(frozen=True)
class Record:
    path: Path
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def time(self):
        return self.columns["time"]


@dataclass(frozen=True)
class Frames:
    time: np.ndarray          # end of slot 5 phi1, s
    x: np.ndarray             # srcp - srcn, V
    y: np.ndarray             # outp - outn, V
    valid: np.ndarray         # bool
    buffer_reset: np.ndarray  # largest |bufp - bufn| in slot 5 phi1, V

    def __len__(self):
        return len(self.time)


def _column_name(name):
    # wrdata writes a node vector as v(node) unless the deck renames it.
    lowered = name.lower()
    if lowered.startswith("v(") and lowered.endswith(")"):
        return lowered[2:-1]
    return lowered


def read_record(path, columns=COLUMNS):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from error
    if not lines:
        raise RecordError(f"{path}: empty record")

    names = [_column_name(name) for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} in the header")

    # PARSE ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header "
                              f"names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: unreadable number ({error})") from error
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} data rows")

    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise RecordError(f"{path}:{row + 2}: {names[column]} is {data[row, column]}")

    selected = {name: data[:, names.index(name)] for name in columns}
    step = np.diff(selected["time"])
    if (step < 0).any():
        row = int(np.argmax(step < 0)) + 1
        raise RecordError(f"{path}:{row + 2}: time runs backwards")
    if selected["time"][-1] <= selected["time"][0]:
        raise RecordError(f"{path}: the record spans no time")
    return Record(path, selected)


# EDGES AND SAMPLES
def _crossings(record, name, falling):
    time = record.time
    level = record[name] - 0.5 * record["vdd"]
    if falling:
        index = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    else:
        index = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    fraction = level[index] / (level[index] - level[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def _at(record, name, when):
    return np.interp(when, record.time, record[name])


def _window(record, values, start, stop):
    time = record.time
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                    [np.interp(stop, time, values)]))
    return window_time, window_values


def find_frames(record):
    falls = _crossings(record, "clk", falling=True)
    rises = _crossings(record, "clk", falling=False)
    high = _at(record, "enout", falls) > 0.5 * _at(record, "vdd", falls)
    instants = falls[high]
    if len(instants) == 0:
        raise RecordError(f"{record.path}: no falling clk edge with enout high")

    # x is read at the edge, although the hold pair opens a few ns before it on phi1e.
    differential_out = record["outp"] - record["outn"]
    differential_in = record["srcp"] - record["srcn"]
    differential_buffer = np.abs(record["bufp"] - record["bufn"])
    valid = _at(record, "valid", instants) > 0.5 * _at(record, "vdd", instants)

    # BUFFER RESET IN SLOT 5 PHI1
    buffer_reset = np.empty(len(instants))
    for j, instant in enumerate(instants):
        before = rises[rises < instant]
        if len(before) == 0:
            raise RecordError(f"{record.path}: frame {j} at {instant:.6e} s has no rising "
                              "clk edge before it")
        start = before[-1] + BUFFER_BLANKING
        if start >= instant:
            raise RecordError(f"{record.path}: frame {j} slot 5 phi1 is shorter than "
                              f"{BUFFER_BLANKING * 1e9:.0f} ns")
        buffer_reset[j] = _window(record, differential_buffer, start, instant)[1].max()

    return Frames(time=instants,
                  x=np.interp(instants, record.time, differential_in),
                  y=np.interp(instants, record.time, differential_out),
                  valid=valid,
                  buffer_reset=buffer_reset)


def require_frames(frames, count, recorded, path="record"):
    if len(frames) < count:
        raise RecordError(f"{path}: {len(frames)} frames, the testbench needs {count}")
    invalid = [j for j in recorded if not frames.valid[j]]
    if invalid:
        listed = ", ".join(str(j) for j in invalid[:8])
        raise RecordError(f"{path}: valid is low in recorded frame {listed}")


def mean_power(record, start, stop):
    if not record.time[0] <= start < stop <= record.time[-1]:
        raise RecordError(f"{record.path}: power window {start:.6e} to {stop:.6e} s lies "
                          "outside the record")
    time, power = _window(record, record["vdd"] * record["idd"], start, stop)
    energy = np.sum(np.diff(time) * (power[1:] + power[:-1]) / 2)
    return energy / (stop - start)
