import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from phase_schedule import EDGE, Schedule
from rotatingtap.phases import on_intervals, read_timing
from rotatingtap.record import RecordError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NAMES = {"gap_ns", "lead_ns", "gap_rise_ns", "gap_fall_ns", "lead_phi1_ns", "lead_phi2_ns",
         "bus_gap_ns"}

# Ramps read at 30% of the swing: a rising edge counts 0.3 EDGE late, a falling one 0.7 EDGE late.
THRESHOLD_SHIFT = 0.4 * EDGE


def timing_of(tmp_path, schedule, **options):
    return read_timing(schedule.write(tmp_path / "phases.dat", **options))


# INTERVALS
@pytest.mark.parametrize("active_low", [False, True])
def test_on_intervals_of_a_ramp(active_low):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    high = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    values = 1.0 - high if active_low else high
    level = 0.7 if active_low else 0.3
    begin, end, closed = on_intervals(time, values, level, active_low, start=0.0)
    assert begin == pytest.approx([1.3])
    assert end == pytest.approx([3.7])
    assert closed.all()


def test_interval_open_at_the_end():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    begin, end, closed = on_intervals(time, np.array([1.0, 0.0, 0.0, 1.0]), 0.5, False, 0.0)
    assert begin == pytest.approx([0.0, 2.5])
    assert end == pytest.approx([0.5, 3.0])
    assert list(closed) == [True, False]


# FIGURES OF KNOWN SCHEDULES
def test_nominal_schedule(tmp_path):
    timing = timing_of(tmp_path, Schedule())
    assert timing.gap_rise == pytest.approx(4e-9 - THRESHOLD_SHIFT, abs=1e-12)
    assert timing.gap_fall == pytest.approx(4e-9 - THRESHOLD_SHIFT, abs=1e-12)
    assert timing.lead_phi1 == pytest.approx(1e-9, abs=1e-12)
    assert timing.lead_phi2 == pytest.approx(1e-9, abs=1e-12)
    # Readback gate off 0.7 ns after the edge; input gate on after phi2, its gap and phi1's lead.
    assert timing.bus_gap == pytest.approx(0.5e-9 + 1e-9 + 4e-9 + 1e-9 - 0.7e-9 - THRESHOLD_SHIFT,
                                           abs=1e-12)
    assert timing.clock_period == pytest.approx(1 / 6e6, rel=1e-9)


def test_half_gap_reads_half(tmp_path):
    timing = timing_of(tmp_path, Schedule(gap_rise=2e-9, gap_fall=2e-9))
    assert timing.gap == pytest.approx(2e-9 - THRESHOLD_SHIFT, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(2.5e-9, 4.5e-9), (4.5e-9, 2.5e-9)])
def test_each_clock_edge_apart(tmp_path, rise, fall):
    timing = timing_of(tmp_path, Schedule(gap_rise=rise, gap_fall=fall))
    assert timing.gap_rise == pytest.approx(rise - THRESHOLD_SHIFT, abs=1e-12)
    assert timing.gap_fall == pytest.approx(fall - THRESHOLD_SHIFT, abs=1e-12)
    assert timing.gap == pytest.approx(min(rise, fall) - THRESHOLD_SHIFT, abs=1e-12)


@pytest.mark.parametrize("phi1, phi2", [(0.6e-9, 1.4e-9), (1.4e-9, 0.6e-9)])
def test_each_early_phase_apart(tmp_path, phi1, phi2):
    timing = timing_of(tmp_path, Schedule(lead_phi1=phi1, lead_phi2=phi2))
    assert timing.lead_phi1 == pytest.approx(phi1, abs=1e-12)
    assert timing.lead_phi2 == pytest.approx(phi2, abs=1e-12)
    assert timing.lead == pytest.approx(min(phi1, phi2), abs=1e-12)


def test_overlap_reads_negative(tmp_path):
    timing = timing_of(tmp_path, Schedule(gap_fall=-0.5e-9))
    assert timing.gap_fall == pytest.approx(-0.5e-9 - THRESHOLD_SHIFT, abs=1e-12)
    assert timing.gap < 0


def test_swapped_early_edge_reads_negative(tmp_path):
    timing = timing_of(tmp_path, Schedule(lead_phi2=-0.8e-9))
    assert timing.lead_phi2 == pytest.approx(-0.8e-9, abs=1e-12)
    assert timing.lead < 0


# WORST OF SEVERAL CONTROLS
# Slot 5 has no dump, so its phi2 opens with the main phase, 1 ns after the gap.
@pytest.mark.parametrize("late, soon", [(2.0e-9, 0.5e-9), (1.0e-9, 1.5e-9)])
def test_worst_gap_whichever_control(tmp_path, late, soon):
    schedule = Schedule(shifts={"samp": (0.0, late), "dump_top3": (-soon, 0.0)})
    timing = timing_of(tmp_path, schedule)
    assert timing.gap_fall == pytest.approx(min(5e-9 - late, 4e-9 - soon) - THRESHOLD_SHIFT,
                                            abs=1e-12)
    expected = "samp" if 5e-9 - late < 4e-9 - soon else "dump_top3"
    assert expected in timing.pairs["gap_fall"]


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_worst_lead_whichever_control(tmp_path, first, second):
    schedule = Schedule(shifts={"chg_top2": (0.0, first), "samp_top4": (0.0, second)})
    timing = timing_of(tmp_path, schedule)
    assert timing.lead_phi1 == pytest.approx(1e-9 - max(first, second), abs=1e-12)
    assert timing.pairs["lead_phi1"][0] == ("chg_top2" if first > second else "samp_top4")


def test_complement_gate_late(tmp_path):
    timing = timing_of(tmp_path, Schedule(shifts={"ph2b": (0.0, 1.5e-9)}))
    assert timing.gap_rise == pytest.approx(2.5e-9 - THRESHOLD_SHIFT, abs=1e-12)
    assert timing.pairs["gap_rise"][0] == "ph2b"


def test_glitch_in_the_other_phase(tmp_path):
    schedule = Schedule()
    middle = schedule.fall(9) + schedule.period / 4
    schedule.extra.append(("read_top2", middle, middle + 1e-9))
    timing = timing_of(tmp_path, schedule)
    assert timing.gap < -1e-9


def test_buffer_reset_held_across_slot5(tmp_path):
    timing = timing_of(tmp_path, Schedule(buffer_reset_opens=False))
    assert timing.gap < 0


# INPUTS THAT GIVE NO FIGURE
def test_missing_column(tmp_path):
    with pytest.raises(RecordError, match="cfrstb"):
        timing_of(tmp_path, Schedule(), drop=("cfrstb",))


def test_garbled_number(tmp_path):
    path = Schedule().write(tmp_path / "phases.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="unreadable"):
        read_timing(path)


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_timing(tmp_path / "phases.dat")


def test_control_that_never_switches(tmp_path):
    with pytest.raises(RecordError, match="samp_top3 never switches"):
        timing_of(tmp_path, Schedule(stuck=("samp_top3",)))


def test_early_control_without_its_phase(tmp_path):
    schedule = Schedule()
    middle = schedule.fall(9) + schedule.period / 4
    schedule.extra.append(("chg_top1", middle, middle + 1e-9))
    with pytest.raises(RecordError, match="no phi1 main control"):
        timing_of(tmp_path, schedule)


# POST SCRIPT
def run_post(folder, vdd):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)})
    return subprocess.run([sys.executable, "benches/phases_post.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_post_prints_figures_in_ns(tmp_path):
    Schedule(gap_rise=3e-9, lead_phi2=0.7e-9).write(tmp_path / "phases.dat")
    result = run_post(tmp_path, 1.8)
    assert result.returncode == 0, result.stderr
    figures = {match.group(1): float(match.group(2))
               for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    assert set(figures) == NAMES
    assert figures["gap_ns"] == pytest.approx(3 - THRESHOLD_SHIFT * 1e9, abs=1e-3)
    assert figures["lead_ns"] == pytest.approx(0.7, abs=1e-3)


def test_post_fails_on_another_supply(tmp_path):
    Schedule(vdd=1.8).write(tmp_path / "phases.dat")
    result = run_post(tmp_path, 1.62)
    assert result.returncode != 0
    assert "vdd" in result.stderr


def test_post_fails_on_another_clock(tmp_path):
    Schedule(period=1 / 1.5e6).write(tmp_path / "phases.dat")
    result = run_post(tmp_path, 1.8)
    assert result.returncode != 0
    assert "clock period" in result.stderr


def test_post_fails_without_a_record(tmp_path):
    result = run_post(tmp_path, 1.8)
    assert result.returncode != 0
    assert "phases.dat" in result.stderr
