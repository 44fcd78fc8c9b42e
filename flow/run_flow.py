import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rotatingtap.flow_reports import (  # noqa: E402
    ReportError, antenna_violations, check_setup_clean, drc_violations, unrouted_nets, worst_over_corners,
    worst_slacks)

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rt_sequencer.sdc"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
OWN_FILES = ("flow.log", "variables.log", "physical.*", "sta_*")

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose > {check}
report_worst_slack -max -digits 4 > {slack}
report_worst_slack -min -digits 4 >> {slack}
report_checks -path_delay max -group_path_count 5 -fields {{slew cap fanout}} -digits 3 > {paths}
report_checks -path_delay min -group_path_count 5 -fields {{slew cap fanout}} -digits 3 >> {paths}
"""

PHYSICAL_SCRIPT = """\
read_db {odb}
check_antennas
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  set pins [expr {{[$net getITermCount] + [$net getBTermCount]}}]
  if {{[$net getSigType] in {{SIGNAL CLOCK}} && $pins > 1 && [$net getWire] eq "NULL"}} {{
    puts "unrouted net [$net getName]"
    incr unrouted
  }}
}}
puts "unrouted nets: $unrouted"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd):
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return home


def flow_make(work, *arguments, log):
    command = ["make", "-C", flow_home(), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    return run(command, log, work)


def flow_variables(work, names):
    text = flow_make(work, "-s", *(f"print-{name}" for name in names), log=work / "variables.log")
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail(f"the flow does not set {', '.join(missing)}")
    return values


def existing(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path


def openroad(work, name, script):
    tcl = work / f"{name}.tcl"
    tcl.write_text(script)
    return run(["openroad", "-no_init", "-threads", "1", "-exit", str(tcl)], work / f"{name}.log", work)


def read(path):
    return existing(path).read_text(errors="replace")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # FLOW
    # Every run starts from synthesis, because the flow's make does not see a change of config.mk.
    flow_home()
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    for pattern in OWN_FILES:
        for path in work.glob(pattern):
            path.unlink()
    flow_make(work, log=work / "flow.log")

    variables = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "CORNERS"])
    results = Path(variables["RESULTS_DIR"])
    odb = existing(results / "6_final.odb")
    spef = existing(results / "6_final.spef")
    corners = variables["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        fail(f"the flow's corners are {corners}, expected slow and fast")
    libraries = flow_variables(work, [f"{corner.upper()}_LIB_FILES" for corner in corners])

    # SIGN-OFF TIMING, ONE CORNER A SESSION
    slacks = {}
    for corner in corners:
        liberty = libraries[f"{corner.upper()}_LIB_FILES"]
        if len(liberty.split()) != 1:
            fail(f"corner {corner} has {len(liberty.split())} Liberty files, expected one")
        reports = {kind: work / f"sta_{corner}_{kind}.rpt" for kind in ("check", "slack", "paths")}
        openroad(work, f"sta_{corner}", STA_SCRIPT.format(
            odb=odb, liberty=existing(Path(liberty)), sdc=SDC, spef=spef, **reports))
        try:
            check_setup_clean(read(reports["check"]))
            slacks[corner] = worst_slacks(read(reports["slack"]))
        except ReportError as error:
            fail(f"corner {corner}: {error}")

    # VIOLATIONS
    physical = openroad(work, "physical", PHYSICAL_SCRIPT.format(odb=odb))
    try:
        drc = drc_violations(read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))
        antenna = antenna_violations(physical)
        unrouted = unrouted_nets(physical)
        setup, hold = worst_over_corners(slacks)
    except ReportError as error:
        fail(str(error))

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {drc + antenna + unrouted}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
