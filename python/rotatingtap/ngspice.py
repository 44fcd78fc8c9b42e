import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"\berror\b|timestep too small", re.I)


class SimulationError(RuntimeError):
    pass


def run(text, name, workdir):
    """Output of a deck run in batch mode, failing on any error that ngspice reports."""
    return start(text, name, workdir).wait()


class Run:
    """A deck running in batch mode in the background."""

    # The output goes straight to the log file: a pipe that nobody reads until the end would stall a long run.
    def __init__(self, deck, log_path):
        self.log_path = log_path
        with open(log_path, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                            stderr=subprocess.STDOUT)

    def wait(self):
        self.process.wait()
        log = self.log_path.read_text()
        if self.process.returncode != 0:
            raise SimulationError(f"ngspice exited with {self.process.returncode}, see {self.log_path}")
        errors = [line for line in log.splitlines() if ERROR.search(line)]
        if errors:
            raise SimulationError(f"ngspice reported: {errors[0].strip()}, see {self.log_path}")
        return log


def start(text, name, workdir):
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    return Run(deck, workdir / f"{name}.log")
