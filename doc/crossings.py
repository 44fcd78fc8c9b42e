"""Writes doc/crossings.rst from the crossing runs under build/crossings.

Usage: python3 doc/crossings.py [--runs FOLDER] [--out FILE] [--config FILE]

doc/crossings.rst is made by this script, through make crossings, crossings-short or crossings-filter.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rotatingtap.crossings import CrossingError, drawn_cells, read_configuration, write_document  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--config", default="crossings/rotatingtap_crossings.toml")
    arguments = parser.parse_args()
    try:
        rows, corners = read_configuration(ROOT / arguments.config, ROOT)
        drawn = drawn_cells(ROOT / arguments.config, ROOT)
        text = write_document(rows, corners, ROOT / arguments.runs, arguments.config, drawn)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(ROOT / arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
