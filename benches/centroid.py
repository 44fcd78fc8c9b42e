import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from rotatingtap.centroid import CentroidError, measure  # noqa: E402

LAYOUT = "build/gds/rt_array.gds"


def main():
    # The extracted netlist must list the traced units, so the figure is this circuit's.
    netlist = os.environ.get("SIGNOFF_NETLIST") or "build/extracted/rt_array.spice"
    try:
        offsets = measure(LAYOUT, "rt_array", netlist=netlist)
    except CentroidError as error:
        print(f"centroid bench: {error}", file=sys.stderr)
        return 1

    # Offsets from the centre of the 48 active units; the dummy ring carries no signal.
    for name, offset in offsets.items():
        print(f"{name}: centroid {offset:.4f} um from the centre")
    print(f"offset_um = {max(offsets.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
