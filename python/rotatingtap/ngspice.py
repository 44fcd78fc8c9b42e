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

    # The output goes straight to log files: a pipe that nobody reads until the end would stall a long run.
    # The notes on stderr go to a file of their own, because unbuffered, they split the figure lines.
    def __init__(self, deck, log_path):
        self.log_path = log_path
        self.notes_path = log_path.with_suffix(".notes.log")
        with open(log_path, "w") as log, open(self.notes_path, "w") as notes:
            self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=notes)

    def wait(self):
        self.process.wait()
        log = self.log_path.read_text()
        notes = self.notes_path.read_text()
        if self.process.returncode != 0:
            raise SimulationError(f"ngspice exited with {self.process.returncode}, see {self.log_path}")
        errors = [line for line in (log + "\n" + notes).splitlines() if ERROR.search(line)]
        if errors:
            raise SimulationError(f"ngspice reported: {errors[0].strip()}, see {self.log_path}")
        return log


def start(text, name, workdir):
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    return Run(deck, workdir / f"{name}.log")
