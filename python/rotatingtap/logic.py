import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ["rtl/rt_sequencer.sv", "rtl/rt_filter_model.sv"]
COUNT = re.compile(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$")


class LogicError(RuntimeError):
    pass


def end_marker(bench):
    return f"{bench}: end"


def parse_counts(text, names, bench):
    """Counts printed once each as 'name = N' ahead of the testbench's end marker."""
    lines = text.splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip() == end_marker(bench)]
    if len(ends) != 1:
        raise LogicError(f"{bench} printed its end marker {len(ends)} times, not once")
    values = {}
    for number, line in enumerate(lines):
        match = COUNT.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in values:
            raise LogicError(f"{bench} printed {name} more than once")
        if number > ends[0]:
            raise LogicError(f"{bench} printed {name} after its end marker")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{bench} printed {name} = {value}, not a count")
        values[name] = int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise LogicError(f"{bench} printed no {', '.join(missing)}")
    return values


def run_bench(bench, workdir, root=ROOT):
    """Output of one testbench compiled with the RTL and run in vvp."""
    workdir = Path(workdir)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    binary = workdir / f"{bench}.vvp"
    sources = [Path(root) / "benches" / f"{bench}.sv"] + [Path(root) / path for path in RTL]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}: {(compiled.stdout + compiled.stderr).strip()[:800]}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path = workdir / f"{bench}.log"
    log_path.write_text(log)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode} on {bench}, see {log_path}")
    return log
