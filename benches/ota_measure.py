"""Figures of the integrator amplifier benches, read from the tables the decks write."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Names and columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return names, data


def complex_columns(path):
    """Scale and one complex response per name; wrdata names the real and the imaginary column alike."""
    names, data = read_table(path)
    pairs = names[1:]
    if len(pairs) < 2 or len(pairs) % 2 or pairs[0::2] != pairs[1::2]:
        raise MeasureError(f"{path}: not a complex table")
    responses = {}
    for index, name in enumerate(pairs[0::2]):
        responses[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return data[:, 0], responses


def real_columns(path):
    names, data = read_table(path)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: not a real table")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


def loop_figures(frequency, response):
    """DC gain in dB, unity-gain frequency in MHz and phase margin in degrees.

    The response must be positive where its magnitude peaks, so a feedback
    polarity that is the wrong way round fails here instead of giving a margin.
    The peak, not the lowest frequency, is checked because gate leakage at a cut
    capacitive node leads the phase below a few kHz.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(response):
        raise MeasureError("too few points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency not rising")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("zero response")
    phase = np.degrees(np.unwrap(np.angle(response)))
    peak = int(np.argmax(magnitude))
    if abs(phase[peak]) > 30:
        raise MeasureError(f"phase {phase[peak]:.1f} deg at the largest gain, expected near 0")
    if magnitude[0] <= 1:
        raise MeasureError("no gain at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls below unity")
    upper = below[0]
    lower = upper - 1
    log_f = np.log10(frequency[[lower, upper]])
    log_m = np.log10(magnitude[[lower, upper]])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossing = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    return {
        "gain_db": 20 * math.log10(magnitude[0]),
        "ugbw_mhz": crossing / 1e6,
        "pm_deg": 180 + phase_at,
    }


def swing_gain_db(drive, output, target, window=0.005):
    """Incremental gain in dB where a transfer curve passes target.

    The drive is fitted as a quadratic in the output over the points whose
    output lies within window of target, and the gain is the inverse of its
    slope at target. The curve must rise through target exactly once, so a
    sweep that stops short of the swing or an inverted amplifier fails.
    """
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(drive) < 3 or len(drive) != len(output):
        raise MeasureError("too few points")
    if np.any(np.diff(drive) <= 0):
        raise MeasureError("drive not rising")
    above = output >= target
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if len(crossings) != 1 or above[0]:
        raise MeasureError(f"the output does not rise through {target * 1e3:g} mV once")
    near = np.abs(output - target) <= window
    if np.count_nonzero(near) < 4:
        raise MeasureError(f"fewer than 4 points within {window * 1e3:g} mV of {target * 1e3:g} mV")
    fit = np.polyfit(output[near] - target, drive[near], 2)
    if fit[1] <= 0:
        raise MeasureError(f"falling slope at {target * 1e3:g} mV")
    return -20 * math.log10(fit[1])


def worst(figures_by_case):
    """Lowest value of each figure over the cases."""
    if not figures_by_case:
        raise MeasureError("no cases")
    keys = next(iter(figures_by_case.values())).keys()
    return {key: min(figures[key] for figures in figures_by_case.values()) for key in keys}


def cycle_mean(time, values, end, period):
    """Mean over the clock period that ends at end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[0] > end - period or time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the run does not cover {end - period:.3g} to {end:.3g} s")
    grid = np.linspace(end - period, end, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def ac_bench(directory, swing=0.215):
    frequency, responses = complex_columns(os.path.join(directory, "ota1_ac.dat"))
    drive, curves = real_columns(os.path.join(directory, "ota1_dc.dat"))
    expected = ["lo", "mid", "hi"]
    for found in (responses, curves):
        if sorted(found) != sorted(expected):
            raise MeasureError(f"cases {sorted(found)}, expected {expected}")
    figures = {case: loop_figures(frequency, responses[case]) for case in expected}
    lines = [(f"{key}_{case}", value) for case in expected for key, value in figures[case].items()]
    gains = [figures[case]["gain_db"] for case in expected]
    for case in expected:
        for sign, label in ((1, "pos"), (-1, "neg")):
            gain = swing_gain_db(drive, curves[case], sign * swing)
            lines.append((f"gain_db_{case}_{label}", gain))
            gains.append(gain)
    total = worst(figures)
    total["gain_db"] = min(gains)
    lines += list(total.items())
    return lines


def loop_bench(directory):
    frequency, responses = complex_columns(os.path.join(directory, "ota2_ac.dat"))
    for name in ("open", "returned"):
        if name not in responses:
            raise MeasureError(f"no {name} response")
    amplifier = loop_figures(frequency, responses["open"])
    loop = loop_figures(frequency, responses["returned"])
    return [
        ("gain_db", amplifier["gain_db"]),
        ("ugbw_mhz", amplifier["ugbw_mhz"]),
        ("pm_open_deg", amplifier["pm_deg"]),
        ("loop_ugbw_mhz", loop["ugbw_mhz"]),
        ("pm_deg", loop["pm_deg"]),
    ]


def cm_bench(directory, end=9e-6, period=500e-9):
    time, columns = real_columns(os.path.join(directory, "cm_start.dat"))
    errors = {}
    for name in ("cm1", "cm2"):
        if name not in columns:
            raise MeasureError(f"no {name} column")
        errors[name] = abs(cycle_mean(time, columns[name], end, period)) * 1e3
    return [("cm_error_ota1_mv", errors["cm1"]), ("cm_error_ota2_mv", errors["cm2"]),
            ("cm_error_mv", max(errors.values()))]


def offset_bench(directory, end=6e-6, period=500e-9):
    time, columns = real_columns(os.path.join(directory, "ota1_offset.dat"))
    if "offset" not in columns:
        raise MeasureError("no offset column")
    return [("offset_mv", cycle_mean(time, columns["offset"], end, period) * 1e3)]


BENCHES = {"ac": ac_bench, "loop": loop_bench, "cm": cm_bench, "offset": offset_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: ota_measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        lines = BENCHES[arguments[0]](directory)
    except MeasureError as error:
        print(f"ota_measure: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
