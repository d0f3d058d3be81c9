"""Converter figures from output words: SNR of a coherent sine, INL and offset of a ramp."""

import numpy as np

LSB16_PER_LSB13 = 8
# harmonics 2 to 9 of the tone are distortion, not noise
LAST_HARMONIC = 9


class MeasureError(Exception):
    pass


def _finite(values, least, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: need at least {least} finite values")
    return values


def harmonic_bins(tone_bin, length, last=LAST_HARMONIC):
    """Bins of harmonics 2 to last, folded into the first Nyquist zone."""
    bins = set()
    for order in range(2, last + 1):
        folded = (order * tone_bin) % length
        bins.add(min(folded, length - folded))
    return bins


def snr_db(words, tone_bin):
    """SNR of a coherently sampled sine in tone_bin, without window.

    The noise is every bin but DC, the tone and its harmonics 2 to 9.
    """
    words = _finite(words, 16, "snr")
    length = words.size
    if not 0 < tone_bin < length // 2:
        raise MeasureError(f"tone bin {tone_bin} outside 1 to {length // 2 - 1}")
    power = np.abs(np.fft.rfft(words)) ** 2
    noise = np.ones(power.size, dtype=bool)
    noise[0] = noise[tone_bin] = False
    for harmonic in harmonic_bins(tone_bin, length):
        if harmonic < power.size:
            noise[harmonic] = False
    if power[noise].sum() == 0.0:
        raise MeasureError("no noise at all: the words are not a converter's")
    if power[tone_bin] < power[noise].max():
        raise MeasureError(f"bin {tone_bin} is not the largest tone")
    return 10 * np.log10(power[tone_bin] / power[noise].sum())


def best_line(inputs, words):
    """Least-squares line through (input, word): slope and intercept."""
    inputs = _finite(inputs, 3, "line")
    words = _finite(words, 3, "line")
    if inputs.size != words.size:
        raise MeasureError(f"{inputs.size} inputs against {words.size} words")
    if np.ptp(inputs) == 0.0:
        raise MeasureError("the inputs do not move")
    slope, intercept = np.polyfit(inputs, words, 1)
    return slope, intercept


def group_means(values, group):
    """Means of consecutive groups; a short last group is dropped."""
    values = np.asarray(values, dtype=float)
    if group < 1:
        raise MeasureError(f"group of {group}")
    whole = values.size // group * group
    return values[:whole].reshape(-1, group).mean(axis=1)


def worst(values):
    """Value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to judge")
    return float(values[np.argmax(np.abs(values))])


def inl_lsb13(inputs, words, group=1):
    """Largest deviation from the best straight line, in LSB13, after averaging groups of frames."""
    inputs = group_means(_finite(inputs, 3, "inl"), group)
    words = group_means(_finite(words, 3, "inl"), group)
    slope, intercept = best_line(inputs, words)
    return worst(words - (slope * inputs + intercept)) / LSB16_PER_LSB13


def offset_at_zero(inputs, words):
    """Value of the best straight line at zero input, in the words' unit."""
    _, intercept = best_line(inputs, words)
    return intercept
