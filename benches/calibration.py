"""Unit-weight calibration of the coarse steps, and the decimation that applies it.

Each coarse step moves one C11 half, so its true weight in CoI counts is the
jump of the fine result across its transition. A slow ramp crosses every
transition. Near each one, the frames of the two coarse levels are fitted with
one common slope against the frame number, and the difference of the two
intercepts is the step's weight.
"""

import pathlib
import re

import numpy as np

LEVELS = range(-8, 9)
TRANSITIONS = range(-8, 8)
COARSE_LSB16 = 4096
FINE_LSB16 = 8192
CODE_MIN, CODE_MAX = -32768, 32767
PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "fine_weight_pkg.sv"
# frames of each level taken on either side of a transition
WINDOW = 48
LEAST_FRAMES = 4
# a weight this far from its nominal means that the ramp did not cross cleanly
WEIGHT_TOLERANCE = 0.25


class CalibrationError(Exception):
    pass


def fine_weight(path=PACKAGE):
    """(FINE_SHIFT, FINE_GAIN, FINE_OFFSET) of the sequencer's decoder."""
    text = pathlib.Path(path).read_text()
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+int\s+(FINE_\w+)\s*=\s*(-?\d+)\s*;", text)}
    try:
        return found["FINE_SHIFT"], found["FINE_GAIN"], found["FINE_OFFSET"]
    except KeyError as missing:
        raise CalibrationError(f"{path}: no {missing.args[0]}") from None


def nominal_weight(path=PACKAGE):
    """CoI counts of one ideal coarse step, VREF/16."""
    shift, gain, _ = fine_weight(path)
    return COARSE_LSB16 * 2 ** shift / gain


def step_weights(frames, window=WINDOW):
    """Weights of the 16 steps, as {j: counts from level j to j + 1}, from (k, fine) in ramp order."""
    k = np.array([frame[0] for frame in frames], dtype=int)
    fine = np.array([frame[1] for frame in frames], dtype=float)
    if k.size == 0 or not np.all(np.isfinite(fine)):
        raise CalibrationError("no frames, or a fine result that is not a number")
    nominal = nominal_weight()
    weights = {}
    for j in TRANSITIONS:
        below = np.flatnonzero(k == j)
        above = np.flatnonzero(k == j + 1)
        if below.size < LEAST_FRAMES or above.size < LEAST_FRAMES:
            raise CalibrationError(f"transition {j} to {j + 1}: {below.size} and {above.size} frames")

        # the frames of each level nearest the crossing
        crossing = (below.max() + above.min()) / 2
        below = below[np.argsort(abs(below - crossing))[:window]]
        above = above[np.argsort(abs(above - crossing))[:window]]
        if below.size < LEAST_FRAMES or above.size < LEAST_FRAMES:
            raise CalibrationError(f"transition {j} to {j + 1}: too few frames near the crossing")

        chosen = np.concatenate([below, above])
        design = np.column_stack([np.isin(chosen, below), np.isin(chosen, above), chosen]).astype(float)
        (low, high, _), *_ = np.linalg.lstsq(design, fine[chosen], rcond=None)
        weights[j] = low - high
        if abs(weights[j] / nominal - 1) > WEIGHT_TOLERANCE:
            raise CalibrationError(f"transition {j} to {j + 1}: weight {weights[j]:.1f} against {nominal:.1f}")
    return weights


def nominal_weights():
    return {j: nominal_weight() for j in TRANSITIONS}


def level_offsets(weights):
    """CoI counts of each coarse level k, the sum of the steps from 0."""
    if sorted(weights) != list(TRANSITIONS):
        raise CalibrationError(f"weights of steps {sorted(weights)}, not -8 to 7")
    offsets = {0: 0.0}
    for k in range(1, 9):
        offsets[k] = offsets[k - 1] + weights[k - 1]
        offsets[-k] = offsets[-k + 1] - weights[-k]
    return offsets


def code(k, fine, ovr, offsets, package=PACKAGE):
    """Output word with the coarse level's own offset, scaled and clipped as the sequencer does."""
    if k not in offsets:
        raise CalibrationError(f"coarse level {k} out of range")
    # over-range clips to the end of its own side, as the sequencer does at k = 8 and k = -8
    if ovr:
        return CODE_MAX if k > 0 else CODE_MIN
    shift, gain, offset = fine_weight(package)
    word = int(np.floor(((fine + offsets[k]) * gain - offset) / 2 ** shift + 0.5))
    return max(CODE_MIN, min(CODE_MAX, word))


def codes(frames, weights):
    """Calibrated words of (k, fine, ovr) frames."""
    offsets = level_offsets(weights)
    return [code(k, fine, ovr, offsets) for k, fine, ovr in frames]
