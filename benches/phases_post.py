import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from rotatingtap.phases import COLUMNS, measure  # noqa: E402
from rotatingtap.record import RecordError, read_record  # noqa: E402

CLOCK_PERIOD = 1 / 6e6
PERIOD_TOLERANCE = 0.01
VDD_TOLERANCE = 0.02


def check(record, timing, vdd):
    measured = float(np.median(record["vdd"]))
    if vdd is not None and abs(measured - vdd) > VDD_TOLERANCE * vdd:
        raise RecordError(f"vdd in the record is {measured:.4g} V, the corner sets {vdd:.4g} V")
    if not abs(timing.clock_period - CLOCK_PERIOD) <= PERIOD_TOLERANCE * CLOCK_PERIOD:
        raise RecordError(f"clock period of {timing.clock_period * 1e9:.4g} ns, the testbench "
                          f"needs {CLOCK_PERIOD * 1e9:.4g} ns")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise RecordError("SIGNOFF_DIR is not set")
        vdd = os.environ.get("SIGNOFF_VDD")
        record = read_record(Path(folder) / "phases.dat", COLUMNS)
        timing = measure(record)
        check(record, timing, float(vdd) if vdd else None)
    except (RecordError, ValueError) as error:
        print(f"phases_post: {error}", file=sys.stderr)
        return 1

    print("phase figures from the transistor transient of rt_phases with its switch gates, drawn blocks extracted")
    figures = {
        "gap_ns": timing.gap,
        "lead_ns": timing.lead,
        "gap_rise_ns": timing.gap_rise,
        "gap_fall_ns": timing.gap_fall,
        "lead_phi1_ns": timing.lead_phi1,
        "lead_phi2_ns": timing.lead_phi2,
        "bus_gap_ns": timing.bus_gap,
    }
    for name, value in figures.items():
        print(f"{name} = {value * 1e9:.4g}")
    for name, (first, second) in timing.pairs.items():
        print(f"{name} is set by {first} against {second}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
