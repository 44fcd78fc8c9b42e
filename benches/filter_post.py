import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from rotatingtap.fir import fir_error_db  # noqa: E402
from rotatingtap.record import (COLUMNS, RecordError, find_frames, mean_power, read_record,  # noqa: E402
                                require_frames)
from rotatingtap.spectrum import amplitude, fitted_tone, folding_dbc, gain_db, thd_db, tone_gain_db  # noqa: E402

# RECORD LAYOUTS
# Record 0 carries one whole cycle at fs/20 and two at fs/3. Record 1 keeps the six fill frames, fits the
# fs/20 reference to six outputs, one from each hold pair, and switches to fs/3 five frames before its stopband.
@dataclass(frozen=True)
class Layout:
    frames: int
    passband: np.ndarray
    stopband: np.ndarray
    fitted: bool              # fs/20 reference fitted to part of a cycle


LAYOUTS = {
    0: Layout(frames=38, passband=np.arange(6, 26), stopband=np.arange(32, 38), fitted=False),
    1: Layout(frames=22, passband=np.arange(6, 12), stopband=np.arange(16, 22), fitted=True),
}
FIRST_CHECKED = 6
PASSBAND_BIN = 1
STOPBAND_BIN = 2
PASSBAND_CYCLES_PER_FRAME = 1 / 20

FRAME_PERIOD = {0: 1e-6, 1: 4e-6}
PERIOD_TOLERANCE = 0.01
VDD_TOLERANCE = 0.02


class PostError(Exception):
    pass


def _setting(name, default=None):
    value = os.environ.get(name)
    if value is None or value == "":
        return default
    try:
        return float(value)
    except ValueError as error:
        raise PostError(f"{name} = {value!r} is not a number") from error


def _record_ran(record, expected):
    """The record that the deck ran, from its own column, checked against the one the run asked for."""
    flags = np.unique(record["record"])
    if len(flags) != 1 or flags[0] not in LAYOUTS:
        raise PostError(f"the record column holds {', '.join(f'{flag:g}' for flag in flags)}, "
                        f"expected one of {', '.join(str(key) for key in LAYOUTS)}")
    ran = int(flags[0])
    if ran != expected:
        raise PostError(f"the deck ran record {ran}, the run asked for record {expected}")
    return ran


def measure(folder, vdd, lp, expected_record):
    record = read_record(Path(folder) / "filter.dat", COLUMNS + ("record",))
    layout = LAYOUTS[_record_ran(record, expected_record)]
    frames = find_frames(record)
    if len(frames) != layout.frames:
        raise PostError(f"{len(frames)} frames in a record {expected_record} run, which gives "
                        f"exactly {layout.frames}")
    checked = np.arange(FIRST_CHECKED, layout.frames)
    require_frames(frames, layout.frames, checked, record.path)

    # SUPPLY AND CLOCK
    if vdd is not None:
        measured = float(np.median(record["vdd"]))
        if abs(measured - vdd) > VDD_TOLERANCE * vdd:
            raise PostError(f"vdd in the record is {measured:.4g} V, the corner sets {vdd:.4g} V")
    period = FRAME_PERIOD[lp]
    spacing = np.diff(frames.time)
    worst = spacing[np.argmax(np.abs(spacing - period))]
    if abs(worst - period) > PERIOD_TOLERANCE * period:
        raise PostError(f"frame spacing of {worst * 1e6:.4g} us where lp = {lp} needs "
                        f"{period * 1e6:.4g} us")

    x, y = frames.x, frames.y
    passband, stopband = layout.passband, layout.stopband

    # FS/20 REFERENCE
    if layout.fitted:
        _, offset = fitted_tone(y[passband], PASSBAND_CYCLES_PER_FRAME)

        def passband_gain():
            return tone_gain_db(x, y, passband, PASSBAND_CYCLES_PER_FRAME)
    else:
        offset = float(np.mean(y[passband]))

        def passband_gain():
            return gain_db(x[passband - 1], y[passband], PASSBAND_BIN)

    def folding():
        return folding_dbc(y[stopband], offset, amplitude(x[stopband - 1], STOPBAND_BIN))

    measures = {
        "gain_db": passband_gain,
        "thd_db": lambda: thd_db(y[passband], PASSBAND_BIN),
        "atten_db": lambda: (figures["gain_db"]
                             - gain_db(x[stopband - 1], y[stopband], STOPBAND_BIN)),
        "fir_error_db": lambda: fir_error_db(x, y, np.concatenate((passband, stopband)), offset),
        "power_mw": lambda: 1e3 * mean_power(record, frames.time[passband[0]], frames.time[-1]),
        "offset_mv": lambda: 1e3 * offset,
        "fold_dc_dbc": lambda: folding()[0],
        "fold_fs6_dbc": lambda: folding()[1],
        "buffer_reset_mv": lambda: 1e3 * float(np.max(frames.buffer_reset[checked])),
    }

    # THD and the error against the ideal response need the whole fs/20 cycle and its transition.
    if layout.fitted:
        del measures["thd_db"], measures["fir_error_db"]

    figures = {}
    for name, function in measures.items():
        try:
            value = function()
        except ValueError as error:
            raise PostError(f"{name}: {error}") from error
        if not np.isfinite(value):
            raise PostError(f"{name} is {value}")
        figures[name] = value
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        lp = _setting("SIGNOFF_LP", 0.0)
        if lp not in (0.0, 1.0):
            raise PostError(f"SIGNOFF_LP = {lp:g}, expected 0 or 1")
        expected_record = _setting("SIGNOFF_RECORD", 0.0)
        if expected_record not in LAYOUTS:
            raise PostError(f"SIGNOFF_RECORD = {expected_record:g}, expected 0 or 1")
        with np.errstate(divide="ignore"):
            figures = measure(folder, _setting("SIGNOFF_VDD"), int(lp), int(expected_record))
    except (PostError, RecordError, ValueError) as error:
        print(f"filter_post: {error}", file=sys.stderr)
        return 1

    print("filter figures from the transistor transient of rt_filter, drawn blocks extracted")
    if "thd_db" not in figures:
        print("note: record 1 is the short record, which gives no thd_db or fir_error_db")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
