import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rotatingtap.logic import LogicError, parse_counts, run_bench  # noqa: E402

BENCHES = {
    "logic_tb": ("failures", "checks"),
    "logic_reset_tb": ("reset_unknowns",),
}


def measure(workdir):
    counts = {}
    for bench, names in BENCHES.items():
        log = run_bench(bench, workdir)
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"{bench}: {line}", file=sys.stderr)
        counts.update(parse_counts(log, names, bench))
    return counts


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            counts = measure(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                counts = measure(Path(folder))
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

    print("note: rt_filter_model with ideal parameters and its rt_sequencer in Icarus; checks counts the "
          "outputs compared with the five-tap response of their own inputs")
    for name in ("failures", "checks", "reset_unknowns"):
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
