import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rotatingtap import array, ngspice, noise  # noqa: E402

TEMPLATE = ROOT / "benches" / "noise_configs.sp"
READS = [f"read{k}" for k in range(5)]
DUMPS = [f"dump{k}" for k in range(5)]
CONFIGS = READS + DUMPS + ["output"]
OCM_LIMIT_MV = 10
CELLS = ["rt_ota", "rt_bias", "rt_sampler", "rt_holdbank", "rt_array", "rt_taps"]


def fail(message):
    print(f"noise bench: {message}", file=sys.stderr)
    sys.exit(1)


def capacitors(netlist, measured):
    caps = noise.read_capacitors(netlist)
    caps["taps"] = measured.taps
    caps["cf"] = measured.cf
    noise.check_design(caps)
    return caps


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        fail(f"{error.args[0]} is not set")
    netlist = Path(netlist_path).read_text()
    template = TEMPLATE.read_text()
    present = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    missing = [cell for cell in CELLS if cell not in present]
    if missing:
        fail(f"the netlist lacks {', '.join(missing)}, which the noise decks instantiate; "
             f"the bench's cell list must hold {', '.join(CELLS)}")

    # CAPACITORS
    try:
        measured = array.measure(header, netlist_path, workdir)
        caps = capacitors(netlist, measured)
    except (ngspice.SimulationError, ValueError) as error:
        fail(f"array capacitances: {error}")
    ch = noise.worst_side(caps["ch"])
    taps = [noise.worst_side(pair) for pair in caps["taps"]]
    cf = noise.worst_side(caps["cf"])
    load = noise.worst_side(caps["load"])
    next_stage = noise.spice_number(re.search(r"^cnextp\s+\S+\s+\S+\s+(\S+)", template, re.M)[1])
    buffer_wires = noise.read_wire(netlist, "rt_holdbank", "cw_topp") + noise.read_wire(netlist, "rt_ota", "cw_inn")
    integrator_wires = (noise.worst_parasitic(measured.input) + noise.read_wire(netlist, "rt_taps", "cw_sump")
                        + noise.read_wire(netlist, "rt_ota", "cw_inn"))

    # SIMULATION
    try:
        log = ngspice.run(template.replace("{header}", header).replace("{netlist}", netlist_path),
                          "noise_configs", workdir)
    except ngspice.SimulationError as error:
        fail(str(error))
    names = ["cmfb_point_v"] + [f"{c}_{q}" for c in CONFIGS for q in ("noise_v", "ocm_mv", "cgg_f")]
    values = noise.parse_figures(log, names)
    for config in CONFIGS:
        if abs(values[f"{config}_ocm_mv"]) > OCM_LIMIT_MV:
            fail(f"{config} output common mode is {values[f'{config}_ocm_mv']:.1f} mV from vcm at the "
                 f"imposed CMFB point, so its noise is not that of a working amplifier")
    read_v2 = [values[f"{c}_noise_v"] ** 2 for c in READS]
    dump_v2 = [values[f"{c}_noise_v"] ** 2 for c in DUMPS]
    output_v2 = values["output_noise_v"] ** 2
    cin_buffer = values["read0_cgg_f"] + buffer_wires
    cin_integrator = values["dump0_cgg_f"] + integrator_wires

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
    print(f"noise_cmfb_point_v = {values['cmfb_point_v']:.6f}")
    print(f"noise_array_input_ff = {noise.worst_parasitic(measured.input) * 1e15:.4f}")


if __name__ == "__main__":
    main()
