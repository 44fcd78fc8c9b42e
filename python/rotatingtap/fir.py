import numpy as np

TAPS = np.array([1.0, 3.0, 4.0, 3.0, 1.0]) / 12.0

# The output of frame j is presented one frame after x[j - 1] is sampled.
LATENCY = 1


def ideal_output(x, frames):
    x = np.asarray(x, dtype=float)
    frames = np.asarray(frames, dtype=int)
    oldest = frames.min() - LATENCY - (len(TAPS) - 1)
    if oldest < 0 or frames.max() - LATENCY >= len(x):
        raise ValueError(f"frames {frames.min()} to {frames.max()} need inputs "
                         f"{oldest} to {frames.max() - LATENCY}, and {len(x)} are given")
    return np.array([sum(TAPS[k] * x[j - LATENCY - k] for k in range(len(TAPS)))
                     for j in frames])


def fir_error_db(x, y, frames, offset):
    frames = np.asarray(frames, dtype=int)
    y = np.asarray(y, dtype=float)
    if frames.max() >= len(y):
        raise ValueError(f"frame {frames.max()} is beyond the {len(y)} outputs")
    ideal = ideal_output(x, frames)
    reference = np.sqrt(np.mean(ideal ** 2))
    if not reference > 0:
        raise ValueError("the ideal output is zero over these frames")
    error = np.sqrt(np.mean((y[frames] - offset - ideal) ** 2))
    return 20 * np.log10(error / reference)
