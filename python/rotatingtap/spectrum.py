import numpy as np


def _spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2:
        raise ValueError(f"a record of {samples.size} samples has no spectrum")
    if not np.isfinite(samples).all():
        raise ValueError("the record holds a non-finite sample")
    return np.fft.rfft(samples), len(samples)


def amplitude(samples, tone_bin):
    spectrum, length = _spectrum(samples)
    if not 0 <= tone_bin <= length // 2:
        raise ValueError(f"bin {tone_bin} is outside 0 to {length // 2} of a "
                         f"{length}-sample record")
    magnitude = abs(spectrum[tone_bin]) / length

    # DC and the Nyquist bin have no mirror image.
    if tone_bin == 0 or 2 * tone_bin == length:
        return magnitude
    return 2 * magnitude


def fitted_tone(samples, cycles_per_sample):
    """Amplitude and offset of a tone of known frequency, by least squares over part of a cycle or more."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4:
        raise ValueError(f"a tone fit needs at least 4 samples, got {samples.size}")
    if not np.isfinite(samples).all():
        raise ValueError("the record holds a non-finite sample")
    phase = 2 * np.pi * cycles_per_sample * np.arange(len(samples))
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(len(samples))))
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError(f"{len(samples)} samples at {cycles_per_sample:g} cycles a sample cannot "
                         "separate the tone from the offset")
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(cosine, sine)), float(offset)


def tone_gain_db(x, y, frames, cycles_per_sample):
    """Output over input tone amplitude, the output of frame n against the input sampled one frame earlier."""
    frames = np.asarray(frames)
    if frames.min() < 1:
        raise ValueError("the first fitted output needs an input sample before it")
    amplitude_in, _ = fitted_tone(np.asarray(x)[frames - 1], cycles_per_sample)
    if amplitude_in <= 0:
        raise ValueError("the input tone has no amplitude")
    amplitude_out, _ = fitted_tone(np.asarray(y)[frames], cycles_per_sample)
    return 20 * np.log10(amplitude_out / amplitude_in)


def _ratio_db(numerator, denominator, what):
    if not denominator > 0:
        raise ValueError(f"the {what} is zero")
    return 20 * np.log10(numerator / denominator)


def gain_db(x, y, tone_bin):
    return _ratio_db(amplitude(y, tone_bin), amplitude(x, tone_bin), "input tone")


def thd_db(samples, tone_bin):
    spectrum, length = _spectrum(samples)
    if not 0 < 2 * tone_bin <= length // 2:
        raise ValueError(f"bin {tone_bin} leaves no harmonic below Nyquist in a "
                         f"{length}-sample record")
    harmonics = [amplitude(samples, order * tone_bin)
                 for order in range(2, length // (2 * tone_bin) + 1)]
    distortion = np.sqrt(np.sum(np.square(harmonics)))
    return _ratio_db(distortion, amplitude(samples, tone_bin), "fundamental")


def level_dbc(samples, tone_bin, reference):
    return _ratio_db(amplitude(samples, tone_bin), reference, "reference amplitude")


def folding_dbc(samples, offset, reference):
    length = len(samples)
    if length % 6:
        raise ValueError(f"a {length}-sample record has no fs/6 bin")
    dc = level_dbc(np.asarray(samples, dtype=float) - offset, 0, reference)
    sixth = level_dbc(samples, length // 6, reference)
    return dc, sixth
