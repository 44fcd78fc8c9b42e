import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"\berror\b|timestep too small", re.I)


class SimulationError(RuntimeError):
    pass


def run(text, name, workdir):
    """Output of a deck run in batch mode, failing on any error that ngspice reports."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0].strip()}, see {log_path}")
    return log
