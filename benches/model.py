import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rotatingtap import configs, model, ngspice, noise  # noqa: E402
from rotatingtap.record import RecordError, find_frames, read_record, require_frames  # noqa: E402

GAIN_SECTION = ROOT / "benches" / "model_configs.sp"
FILTER_DECK = ROOT / "benches" / "filter.sp"
CELLS = configs.CELLS + ["rt_phases"]

# RECORD
# Six fill frames, as valid needs, then eight outputs of the fs/20 tone, the same frames for model and transistors.
FRAMES = 14
FITTED = np.arange(6, FRAMES)
CYCLES_PER_FRAME = 1 / 20
FS = 1e6
TCLK = 1 / (6 * FS)
AMPLITUDE = 0.4
PEAK_V = 0.4
NON_OVERLAP = 4e-9
# The filter deck's frame k ends slot 5 phi1 at (9 + 6k) clock periods. The run stops a quarter period after
# the last frame's edge, which is all that the sample at that edge needs.
REFERENCE_STOP = (9 + 6 * (FRAMES - 1) + 0.25) * TCLK


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def measure_configurations(header, netlist_path, workdir):
    """The noise bench's configurations with each amplifier's open-loop gain read after its noise."""
    _, body = configs.NOISE_DECK.read_text().split("\n", 1)
    title = "* rotatingtap model bench: noise and open-loop gain of both amplifiers in their phase configurations"
    deck = configs.fill(f"{title}\n{body}", header, netlist_path, GAIN_SECTION.read_text())
    log = ngspice.run(deck, "model_configs", workdir)
    gain_names = [f"{c}_{q}" for c in configs.READS + configs.DUMPS
                  for q in ("gain", "gain_peak_up", "gain_peak_down")]
    values = noise.parse_figures(log, configs.NOISE_NAMES + gain_names)
    for name in gain_names:
        if values[name] <= 1:
            raise ValueError(f"{name} = {values[name]:.4g}, not the gain of an amplifier")
    return configs.read_noise(values), values


def reference_deck(header, netlist_path):
    """The filter bench's deck, cut to the fs/20 record, on the bench's own netlist."""
    text = FILTER_DECK.read_text()
    lines = text.splitlines()
    kept = [line for line in lines[1:] if not line.lower().startswith(".include ../cells/")]
    deck = "\n".join(kept)
    for pattern, replacement in ((r"^\.param vdd=.*$", ""),
                                 (r"^\.param tstop=.*$", f".param tstop={REFERENCE_STOP!r}")):
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        if count != 1:
            raise ValueError(f"the filter deck has {count} lines matching {pattern}")
    deck = deck.replace("$ROOT", str(ROOT))
    title = "* rotatingtap model bench: transistor reference at fs/20"
    includes = [f".include {header}", f".include {netlist_path}", f".include {ROOT / 'cells' / 'rt_filter.spice'}"]
    return "\n".join([title] + includes + [deck]) + "\n"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except KeyError as error:
        fail(f"{error.args[0]} is not set")
    try:
        configs.check_cells(Path(netlist_path).read_text(), CELLS)
    except ValueError as error:
        fail(str(error))

    # BLOCK RUNS
    # The transistor record runs beside the block runs, which it does not depend on, to shorten the bench.
    try:
        reference = ngspice.start(reference_deck(header, netlist_path), "reference", workdir)
    except (OSError, ValueError) as error:
        fail(f"transistor record: {error}")

    def stop(message):
        reference.process.kill()
        reference.process.wait()
        fail(message)

    try:
        (amplifiers, cgg_buffer, cgg_integrator), gains = measure_configurations(header, netlist_path, workdir)
        loads = configs.measure_loads(header, netlist_path, workdir, cgg_buffer, cgg_integrator)
        beta_read = loads.ch / (loads.ch + loads.cin_buffer)
        settle_time = TCLK / 2 - NON_OVERLAP
        read_crossings = [model.crossover(*model.read_gain_table(workdir / f"{c}_gain.dat"), beta_read)
                          for c in configs.READS]
        dump_crossings = [model.crossover(*model.read_gain_table(workdir / f"{c}_gain.dat"),
                                          loads.cf / (loads.cf + loads.cin_integrator + tap))
                          for c, tap in zip(configs.DUMPS, loads.taps)]
    except (ngspice.SimulationError, ValueError) as error:
        stop(str(error))

    def inverse(configurations, quantity):
        return float(np.mean([1 / gains[f"{c}_{q}"] for c in configurations for q in quantity]))

    parameters = {
        "inverse_gain_buffer": inverse(configs.READS, ["gain"]),
        "inverse_gain_buffer_peak": inverse(configs.READS, ["gain_peak_up", "gain_peak_down"]),
        "inverse_gain_integrator": inverse(configs.DUMPS, ["gain"]),
        "inverse_gain_integrator_peak": inverse(configs.DUMPS, ["gain_peak_up", "gain_peak_down"]),
        "peak_v": PEAK_V,
        "residual_buffer": max(model.settling_residual(f, settle_time) for f in read_crossings),
        "residual_integrator": max(model.settling_residual(f, settle_time) for f in dump_crossings),
        "ch": loads.ch,
        "buffer_input": loads.cin_buffer,
        "cf": loads.cf,
        "integrator_input": loads.cin_integrator,
        "kt": noise.kt(temp_c),
        "noise_output": math.sqrt(amplifiers.output_v2),
        "noise_on": 1,
        "seed": seed,
    }
    for k in range(5):
        parameters[f"tap{k}"] = loads.taps[k]
        parameters[f"noise_read{k}"] = math.sqrt(amplifiers.read_v2[k])
        parameters[f"noise_dump{k}"] = math.sqrt(amplifiers.dump_v2[k])
    parameter_path = workdir / "model_params.txt"

    # MODEL AND TRANSISTORS
    try:
        model.write_parameters(parameter_path, parameters)
        record = model.run_model(workdir, "model.dat", FRAMES, CYCLES_PER_FRAME * FS, AMPLITUDE, parameter_path)
        if not record["valid"][FITTED].all():
            raise model.ModelError("valid is low in a fitted frame of the model record")
        model_gain = model.tone_gain_db(record["x"], record["y"], FITTED, CYCLES_PER_FRAME)
    except (model.ModelError, ValueError) as error:
        stop(str(error))
    try:
        reference.wait()
        frames = find_frames(read_record(workdir / "filter.dat"))
        require_frames(frames, FRAMES, FITTED, workdir / "filter.dat")
        transistor_gain = model.tone_gain_db(frames.x, frames.y, FITTED, CYCLES_PER_FRAME)
    except (model.ModelError, ngspice.SimulationError, RecordError, ValueError) as error:
        fail(str(error))

    # REPORT
    print("note: model_gain_db is rt_filter_model in Icarus with this corner's block figures; transistor_gain_db "
          f"is the schematic filter with the sequencer in d_cosim; both fit the fs/20 tone over frames "
          f"{FITTED[0]} to {FITTED[-1]}")
    print(f"gain_error_db = {abs(model_gain - transistor_gain):.6f}")
    print(f"model_gain_db = {model_gain:.6f}")
    print(f"transistor_gain_db = {transistor_gain:.6f}")
    print(f"buffer_gain = {1 / parameters['inverse_gain_buffer']:.2f}")
    print(f"buffer_gain_peak = {1 / parameters['inverse_gain_buffer_peak']:.2f}")
    print(f"integrator_gain = {1 / parameters['inverse_gain_integrator']:.2f}")
    print(f"integrator_gain_peak = {1 / parameters['inverse_gain_integrator_peak']:.2f}")
    print(f"buffer_crossover_mhz = {min(read_crossings) / 1e6:.3f}")
    print(f"integrator_crossover_mhz = {min(dump_crossings) / 1e6:.3f}")
    print(f"buffer_residual = {parameters['residual_buffer']:.4g}")
    print(f"integrator_residual = {parameters['residual_integrator']:.4g}")


if __name__ == "__main__":
    main()
