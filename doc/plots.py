"""Draws the datasheet plots from one filter bench record.

Usage: python3 doc/plots.py RUN_FOLDER [OUT_FOLDER]

RUN_FOLDER holds the filter.dat that the filter bench wrote. The PNG files in doc/ were made by this script
from the tt run named in the datasheet.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from rotatingtap.fir import TAPS, ideal_output  # noqa: E402
from rotatingtap.record import find_frames, read_record  # noqa: E402

RECORDED = np.r_[6:26, 32:38]


def samples(frames, out):
    ideal = ideal_output(frames.x, RECORDED)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(frames.time * 1e6, frames.x * 1e3, "-", color="0.7", label="input at the sample instants")
    axis.plot(frames.time[RECORDED] * 1e6, ideal * 1e3, "o", mfc="none", label="ideal five-tap response")
    axis.plot(frames.time[RECORDED] * 1e6, frames.y[RECORDED] * 1e3, "x", label="rt_filter output (schematic, extracted array)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential (mV)")
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "filter_samples.png")


def waveform(record, frames, out):
    start = frames.time[12] - 1e-6
    stop = frames.time[12] + 0.05e-6
    time = record.time
    window = (time >= start) & (time <= stop)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time[window] * 1e6, (record["bufp"] - record["bufn"])[window] * 1e3, lw=0.8, label="buffer output")
    axis.plot(time[window] * 1e6, (record["outp"] - record["outn"])[window] * 1e3, lw=1.2, label="integrator output")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential (mV)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "filter_frame.png")


def response(out):
    frequency = np.linspace(0, 0.5, 501)
    z = np.exp(-2j * np.pi * frequency)
    gain = np.abs(sum(tap * z**k for k, tap in enumerate(TAPS)))
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(frequency, 20 * np.log10(np.maximum(gain, 1e-6)))
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("gain (dB)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "filter_response_ideal.png")


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).resolve().parent
    record = read_record(folder / "filter.dat")
    frames = find_frames(record)
    samples(frames, out)
    waveform(record, frames, out)
    response(out)


if __name__ == "__main__":
    main()
