import os
import subprocess
import sys
from pathlib import Path

import pytest

from rotatingtap.logic import LogicError, parse_counts

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH_NAMES = ("failures", "checks")


def case(name):
    return (CASES / name).read_text()


# PARSING
def test_known_counts_keep_their_names():
    assert parse_counts(case("logic_tb_known.log"), BENCH_NAMES, "logic_tb") == {"failures": 3, "checks": 96}
    assert parse_counts(case("logic_reset_tb_known.log"), ("reset_unknowns",), "logic_reset_tb") == {
        "reset_unknowns": 7}


@pytest.mark.parametrize("name, message", [
    ("logic_tb_missing.log", "printed no checks"),
    ("logic_tb_garbled.log", "not a count"),
    ("logic_tb_negative.log", "not a count"),
    ("logic_tb_repeated.log", "more than once"),
    ("logic_tb_no_end.log", "end marker 0 times"),
])
def test_bad_bench_output_fails(name, message):
    with pytest.raises(LogicError, match=message):
        parse_counts(case(name), BENCH_NAMES, "logic_tb")


def test_count_after_end_marker_fails():
    with pytest.raises(LogicError, match="after its end marker"):
        parse_counts(case("logic_reset_tb_late.log"), ("reset_unknowns",), "logic_reset_tb")


def test_end_marker_of_the_other_bench_fails():
    with pytest.raises(LogicError, match="end marker 0 times"):
        parse_counts(case("logic_reset_tb_known.log"), ("reset_unknowns",), "logic_tb")


def test_repeated_end_marker_fails():
    text = case("logic_tb_known.log") + "logic_tb: end\n"
    with pytest.raises(LogicError, match="end marker 2 times"):
        parse_counts(text, BENCH_NAMES, "logic_tb")


# COMMAND
# The bench runs against a stand-in for iverilog and vvp that prints the case logs.
def run_bench(tmp_path, logs, exit_code=0, tools=True):
    folder = tmp_path / "bin"
    folder.mkdir()
    if tools:
        for tool in ("iverilog", "vvp"):
            (folder / tool).symlink_to(CASES / "fake_icarus.py")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PATH"] = f"{folder}{os.pathsep}{os.environ['PATH']}" if tools else str(folder)
    environment["LOGIC_EXIT"] = str(exit_code)
    for bench, name in logs.items():
        environment[f"LOGIC_CASE_{bench}"] = str(CASES / name)
    work = tmp_path / "work"
    work.mkdir()
    environment["SIGNOFF_DIR"] = str(work)
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


KNOWN = {"logic_tb": "logic_tb_known.log", "logic_reset_tb": "logic_reset_tb_known.log"}


def test_command_prints_the_three_counts(tmp_path):
    result = run_bench(tmp_path, KNOWN)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["failures = 3", "checks = 96", "reset_unknowns = 7"]
    assert "en_read 001000" in result.stderr


@pytest.mark.parametrize("logs", [
    {"logic_tb": "logic_tb_no_end.log", "logic_reset_tb": "logic_reset_tb_known.log"},
    {"logic_tb": "logic_tb_known.log", "logic_reset_tb": "logic_reset_tb_late.log"},
    {"logic_tb": "logic_tb_garbled.log", "logic_reset_tb": "logic_reset_tb_known.log"},
])
def test_command_fails_on_bad_output(tmp_path, logs):
    result = run_bench(tmp_path, logs)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_command_fails_when_vvp_fails(tmp_path):
    result = run_bench(tmp_path, KNOWN, exit_code=1)
    assert result.returncode != 0
    assert "vvp exited with 1" in result.stderr


def test_command_fails_without_icarus(tmp_path):
    result = run_bench(tmp_path, KNOWN, tools=False)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
