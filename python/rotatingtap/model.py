import math
import subprocess
from pathlib import Path

import numpy as np

from rotatingtap.spectrum import fitted_tone, tone_gain_db  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCES = [ROOT / "benches" / "model_tb.sv", ROOT / "rtl" / "rt_filter_model.sv",
                 ROOT / "rtl" / "rt_sequencer.sv"]

# Every name that rt_filter_model reads from a parameter file, in the order it is written.
PARAMETERS = (
    "inverse_gain_buffer", "inverse_gain_buffer_peak", "inverse_gain_integrator", "inverse_gain_integrator_peak",
    "peak_v", "residual_buffer", "residual_integrator", "ch", "buffer_input", "cf", "integrator_input",
    "tap0", "tap1", "tap2", "tap3", "tap4", "kt",
    "noise_read0", "noise_read1", "noise_read2", "noise_read3", "noise_read4",
    "noise_dump0", "noise_dump1", "noise_dump2", "noise_dump3", "noise_dump4",
    "noise_output", "noise_on", "seed",
)


class ModelError(RuntimeError):
    pass


# TONE FIT
def fit_tone(values, cycles_per_sample):
    """Amplitude of a tone of known frequency, by least squares with an offset, over any number of cycles."""
    return fitted_tone(values, cycles_per_sample)[0]


# BLOCK FIGURES
def crossover(frequency, magnitude, beta):
    """Frequency where |A| beta falls through 1, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(magnitude, dtype=float) * beta
    if len(frequency) < 2 or len(loop) != len(frequency):
        raise ValueError("the gain table needs at least two frequencies, each with a magnitude")
    if not (np.all(np.isfinite(loop)) and np.all(loop > 0)):
        raise ValueError("the gain table holds a magnitude that is not a finite positive number")
    if loop[0] <= 1:
        raise ValueError(f"the loop gain is {loop[0]:.3g} at {frequency[0]:.3g} Hz, never above 1")
    falls = np.nonzero((loop[:-1] > 1) & (loop[1:] <= 1))[0]
    if len(falls) == 0:
        raise ValueError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    k = falls[0]
    share = math.log(loop[k]) / (math.log(loop[k]) - math.log(loop[k + 1]))
    return math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))


def settling_residual(crossover_hz, time_s):
    """Share of a step left after time_s for a loop that settles with one pole at its crossover."""
    if crossover_hz <= 0 or time_s <= 0:
        raise ValueError("crossover and settling time must be positive")
    return math.exp(-2 * math.pi * crossover_hz * time_s)


def read_gain_table(path):
    path = Path(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable gain table ({error})") from error
    if table.shape[1] < 2 or table.shape[0] < 2:
        raise ValueError(f"{path}: a gain table needs frequency and magnitude columns in two rows or more")
    return table[:, 0], table[:, 1]


# PARAMETER FILE
def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise ValueError(f"model parameters: missing {missing}, unknown {extra}")
    lines = []
    for name in PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
        lines.append(f"{name} {value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUN
def run_model(workdir, out_name, frames, frequency, amplitude=0.4, parameters=None, tclk_ns=1000 / 6, lp=0,
              phase=0.0):
    """Compile and run the model's tone testbench in Icarus, and return its record."""
    workdir = Path(workdir)
    binary = workdir / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(p) for p in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:800]}")
    arguments = ["vvp", "-n", str(binary), f"+frames={int(frames)}", f"+frequency={float(frequency)!r}",
                 f"+amplitude={float(amplitude)!r}", f"+phase={float(phase)!r}", f"+tclk={float(tclk_ns)!r}",
                 f"+lp={int(lp)}", f"+out={out_name}"]
    if parameters is not None:
        arguments.append(f"+model_params={parameters}")
    result = subprocess.run(arguments, cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{Path(out_name).stem}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise ModelError(f"the model run failed: {log.strip()[-800:]}")
    return read_model_record(workdir / out_name, frames)


def read_model_record(path, frames):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the model record ({error.strerror})") from error
    if not lines or lines[0].split() != ["frame", "time_s", "x", "y", "valid"]:
        raise ModelError(f"{path}: the model record has no header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError(f"{len(fields)} fields")
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: unreadable line ({error})") from error
    data = np.array(rows, ndmin=2)
    if len(rows) != frames or not np.array_equal(data[:, 0], np.arange(frames)):
        raise ModelError(f"{path}: {len(rows)} frames in order expected {frames}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return {"time": data[:, 1], "x": data[:, 2], "y": data[:, 3], "valid": data[:, 4] > 0.5}
