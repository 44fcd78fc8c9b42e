import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rotatingtap import configs, ngspice, noise  # noqa: E402


def fail(message):
    print(f"noise bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        fail(f"{error.args[0]} is not set")

    # SIMULATION
    try:
        configs.check_cells(Path(netlist_path).read_text())
        amplifiers, cgg_buffer, cgg_integrator = configs.measure_noise(header, netlist_path, workdir)
        loads = configs.measure_loads(header, netlist_path, workdir, cgg_buffer, cgg_integrator)
    except (ngspice.SimulationError, ValueError) as error:
        fail(str(error))
    ch, taps, cf, load = loads.ch, list(loads.taps), loads.cf, loads.load
    next_stage, cin_buffer, cin_integrator = loads.next_stage, loads.cin_buffer, loads.cin_integrator
    read_v2, dump_v2, output_v2 = list(amplifiers.read_v2), list(amplifiers.dump_v2), amplifiers.output_v2

    # TERMS
    beta_read = ch / (ch + cin_buffer)
    read_loads = [c + ch * cin_buffer / (ch + cin_buffer) for c in taps]
    dump_betas = [cf / (cf + c + cin_integrator) for c in taps]
    dump_loads = [load + cf * (c + cin_integrator) / (cf + c + cin_integrator) for c in taps]
    read_shares = [(c / cf) ** 2 * v for c, v in zip(taps, read_v2)]
    dump_shares = [(c / (cf + c + cin_integrator)) ** 2 * v for c, v in zip(taps, dump_v2)]
    worst_read = noise.worst(read_shares)
    worst_dump = noise.worst(dump_shares)
    terms = [
        ("noise_hold", noise.hold_sampling(ch, taps, cf, temp_c), ch, 1.0),
        ("noise_tap", noise.tap_charge_dump(cf, temp_c), cf, 1.0),
        ("noise_cf_reset", noise.cf_reset(cf, temp_c), cf, 1.0),
        ("noise_buffer_ota", noise.buffer_ota(taps, cf, read_v2), read_loads[worst_read], beta_read),
        ("noise_integrator_frozen", noise.integrator_frozen(taps, cf, cin_integrator, dump_v2),
         dump_loads[worst_dump], dump_betas[worst_dump]),
        ("noise_buffer_reset", noise.buffer_reset(taps, cf, ch, cin_buffer, temp_c), cin_buffer, beta_read),
        ("noise_integrator_output", output_v2, load + next_stage + cf * cin_integrator / (cf + cin_integrator),
         cf / (cf + cin_integrator)),
    ]
    for name, variance, capacitance, beta in terms:
        if not (math.isfinite(variance) and variance > 0):
            fail(f"{name} came out as {variance}")

    # REPORT
    print("note: out_uvrms is an estimate, the root sum of squares of kT/C terms and of .noise of each "
          "phase configuration, because ngspice has no periodic noise analysis")
    print(f"note: buffer worst tap {worst_read}, integrator worst dump {worst_dump}; "
          f"loads in pF and feedback factors from the netlist capacitors and the input pair cgg")
    print("note: tap, Cf and integrator-input capacitances are the array deck's .ac measurement of rt_array")
    print(f"out_uvrms = {noise.total([t[1] for t in terms]) * 1e6:.2f}")
    for name, variance, capacitance, beta in terms:
        print(f"{name}_uvrms = {math.sqrt(variance) * 1e6:.2f}")
        print(f"{name}_load_pf = {capacitance * 1e12:.4f}")
        print(f"{name}_beta = {beta:.4f}")
    print(f"noise_cmfb_point_v = {amplifiers.cmfb_point:.6f}")
    print(f"noise_array_input_ff = {loads.array_input * 1e15:.4f}")


if __name__ == "__main__":
    main()
