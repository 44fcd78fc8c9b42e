import re
from dataclasses import dataclass
from pathlib import Path

from . import array, ngspice, noise

BENCHES = Path(__file__).resolve().parents[2] / "benches"
CIRCUIT = BENCHES / "phase_configs.sp"
NOISE_DECK = BENCHES / "noise_configs.sp"
LOOP_DECK = BENCHES / "loop.sp"
SEARCH_START = "* CMFB SEARCH"
SEARCH_END = "* end of the CMFB search"

READS = [f"read{k}" for k in range(5)]
DUMPS = [f"dump{k}" for k in range(5)]
CONFIGS = READS + DUMPS + ["output"]
NOISE_NAMES = ["cmfb_point_v"] + [f"{c}_{q}" for c in CONFIGS for q in ("noise_v", "ocm_mv", "cgg_f")]
CELLS = ["rt_ota", "rt_bias", "rt_sampler", "rt_holdbank", "rt_array", "rt_taps"]
OCM_LIMIT_MV = 10


@dataclass(frozen=True)
class Loads:
    ch: float              # F, smaller side
    taps: tuple            # F, smaller side of each tap
    cf: float
    load: float            # on-chip output load a side
    next_stage: float      # sampled next stage a side
    cin_buffer: float      # buffer input pair and the wires of its input node
    cin_integrator: float  # integrator input pair, wires and the array's Cf top parasitic
    array_input: float     # the array's share of cin_integrator


@dataclass(frozen=True)
class Noise:
    read_v2: tuple         # buffer output variance in each read, V^2
    dump_v2: tuple         # integrator output variance in each dump
    output_v2: float       # integrator output variance at the next stage
    cmfb_point: float      # imposed sink-gate voltage, V


def cmfb_search(loop_deck=LOOP_DECK):
    """The loop bench's CMFB operating-point search, which the phase-configuration decks run as their own."""
    text = Path(loop_deck).read_text()
    start = text.find(SEARCH_START)
    end = text.find(SEARCH_END)
    if start < 0 or end < start:
        raise ValueError(f"{loop_deck} has no CMFB search between '{SEARCH_START}' and '{SEARCH_END}'")
    return text[start:end + len(SEARCH_END)]


def fill(template, header, netlist_path, config_gains=""):
    return (template.replace("{config_gains}", config_gains).replace("{header}", header)
            .replace("{netlist}", str(netlist_path)).replace("{configs}", str(CIRCUIT))
            .replace("{cmfb_search}", cmfb_search()))


def check_cells(netlist, cells=CELLS):
    present = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    missing = [cell for cell in cells if cell not in present]
    if missing:
        raise ValueError(f"the netlist lacks {', '.join(missing)}, which the bench's decks instantiate; "
                         f"the bench's cell list must hold {', '.join(cells)}")


def check_common_mode(values, configs):
    for config in configs:
        offset = values[f"{config}_ocm_mv"]
        if abs(offset) > OCM_LIMIT_MV:
            raise ValueError(f"{config} output common mode is {offset:.1f} mV from vcm at the imposed "
                             f"CMFB point, so it is not a working amplifier")


def measure_loads(header, netlist_path, workdir, cgg_buffer, cgg_integrator):
    """Capacitors around both amplifiers: the array by its deck, the rest from the netlist."""
    netlist = Path(netlist_path).read_text()
    measured = array.measure(header, netlist_path, workdir)
    caps = noise.read_capacitors(netlist)
    caps["taps"] = measured.taps
    caps["cf"] = measured.cf
    noise.check_design(caps)
    next_stage = noise.spice_number(re.search(r"^cnextp\s+\S+\s+\S+\s+(\S+)", CIRCUIT.read_text(), re.M)[1])
    amplifier_input = noise.net_wiring(netlist, "rt_ota", "inn", "cw_inn")
    buffer_wires = noise.read_wire(netlist, "rt_holdbank", "cw_topp") + amplifier_input
    array_input = noise.worst_parasitic(measured.input)
    integrator_wires = (array_input + noise.read_wire(netlist, "rt_taps", "cw_sump")
                        + amplifier_input)
    return Loads(
        ch=noise.worst_side(caps["ch"]),
        taps=tuple(noise.worst_side(pair) for pair in caps["taps"]),
        cf=noise.worst_side(caps["cf"]),
        load=noise.worst_side(caps["load"]),
        next_stage=next_stage,
        cin_buffer=cgg_buffer + buffer_wires,
        cin_integrator=cgg_integrator + integrator_wires,
        array_input=array_input,
    )


def measure_noise(header, netlist_path, workdir):
    """Output noise of each phase configuration, and the input pair cgg of the first read and dump."""
    log = ngspice.run(fill(NOISE_DECK.read_text(), header, netlist_path), "noise_configs", workdir)
    return read_noise(noise.parse_figures(log, NOISE_NAMES))


def read_noise(values):
    check_common_mode(values, CONFIGS)
    result = Noise(
        read_v2=tuple(values[f"{c}_noise_v"] ** 2 for c in READS),
        dump_v2=tuple(values[f"{c}_noise_v"] ** 2 for c in DUMPS),
        output_v2=values["output_noise_v"] ** 2,
        cmfb_point=values["cmfb_point_v"],
    )
    return result, values["read0_cgg_f"], values["dump0_cgg_f"]
