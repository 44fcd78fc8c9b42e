import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from rotatingtap.fir import fir_error_db  # noqa: E402
from rotatingtap.record import RecordError, find_frames, mean_power, read_record, require_frames  # noqa: E402
from rotatingtap.spectrum import amplitude, folding_dbc, gain_db, thd_db  # noqa: E402

# RECORD LAYOUT
FRAME_COUNT = 38
PASSBAND = np.arange(6, 26)   # one cycle at fs/20
STOPBAND = np.arange(32, 38)  # two cycles at fs/3
PASSBAND_BIN = 1
STOPBAND_BIN = 2
CHECKED = np.arange(6, FRAME_COUNT)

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


def measure(folder, vdd, lp):
    record = read_record(Path(folder) / "filter.dat")
    frames = find_frames(record)
    require_frames(frames, FRAME_COUNT, CHECKED, record.path)

    # SUPPLY AND CLOCK
    if vdd is not None:
        measured = float(np.median(record["vdd"]))
        if abs(measured - vdd) > VDD_TOLERANCE * vdd:
            raise PostError(f"vdd in the record is {measured:.4g} V, the corner sets {vdd:.4g} V")
    period = FRAME_PERIOD[lp]
    spacing = np.diff(frames.time[:FRAME_COUNT])
    worst = spacing[np.argmax(np.abs(spacing - period))]
    if abs(worst - period) > PERIOD_TOLERANCE * period:
        raise PostError(f"frame spacing of {worst * 1e6:.4g} us where lp = {lp} needs "
                        f"{period * 1e6:.4g} us")

    x, y = frames.x, frames.y
    offset = float(np.mean(y[PASSBAND]))

    def folding():
        return folding_dbc(y[STOPBAND], offset, amplitude(x[STOPBAND - 1], STOPBAND_BIN))

    measures = {
        "gain_db": lambda: gain_db(x[PASSBAND - 1], y[PASSBAND], PASSBAND_BIN),
        "thd_db": lambda: thd_db(y[PASSBAND], PASSBAND_BIN),
        "atten_db": lambda: (figures["gain_db"]
                             - gain_db(x[STOPBAND - 1], y[STOPBAND], STOPBAND_BIN)),
        "fir_error_db": lambda: fir_error_db(x, y, np.concatenate((PASSBAND, STOPBAND)), offset),
        "power_mw": lambda: 1e3 * mean_power(record, frames.time[PASSBAND[0]],
                                             frames.time[FRAME_COUNT - 1]),
        "offset_mv": lambda: 1e3 * offset,
        "fold_dc_dbc": lambda: folding()[0],
        "fold_fs6_dbc": lambda: folding()[1],
        "buffer_reset_mv": lambda: 1e3 * float(np.max(frames.buffer_reset[CHECKED])),
    }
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
        with np.errstate(divide="ignore"):
            figures = measure(folder, _setting("SIGNOFF_VDD"), int(lp))
    except (PostError, RecordError, ValueError) as error:
        print(f"filter_post: {error}", file=sys.stderr)
        return 1

    print("filter figures from the transistor transient of rt_filter, drawn blocks extracted")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
