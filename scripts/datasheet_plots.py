#!/usr/bin/env python3
"""Datasheet plots from one signoff run's spec folder."""

import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import adc_measure  # noqa: E402
import blockparams  # noqa: E402
import model  # noqa: E402
import ota_measure  # noqa: E402

RESIDUE_LIMIT_MV = 125.0
SIZE = (6.0, 3.6)


class PlotError(Exception):
    pass


def ota1_ac(spec, out):
    table = spec / "ota1_ac" / "tt" / "ota1_ac.dat"
    frequency, responses = ota_measure.complex_columns(str(table))
    response = responses["mid"]
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    gain.semilogx(frequency, 20 * np.log10(np.abs(response)))
    gain.set_ylabel("gain (dB)")
    gain.axhline(0, color="grey", linewidth=0.5)
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))))
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("ota1, tt, vcmi, 400 fF a side")
    figure.tight_layout()
    figure.savefig(out / "ota1_ac.png", dpi=90)
    plt.close(figure)


def sar_residue(spec, out):
    runs = sorted((spec / "sar_ramp").glob("*/sar_ramp_residue.txt"))
    if not runs:
        raise PlotError(f"{spec / 'sar_ramp'}: no residue files")
    figure, axis = plt.subplots(figsize=SIZE)
    for run in runs:
        data = np.loadtxt(run, ndmin=2)
        if data.shape[1] != 3:
            raise PlotError(f"{run}: not 'vdiff k residue' lines")
        axis.plot(data[:, 0], data[:, 2], ".", markersize=3, color="tab:blue")
    for limit in (-RESIDUE_LIMIT_MV, RESIDUE_LIMIT_MV):
        axis.axhline(limit, color="tab:red", linewidth=0.8)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("residue (mV)")
    axis.set_title(f"coarse residue, {len(runs)} runs (corners and mismatch samples)")
    figure.tight_layout()
    figure.savefig(out / "sar_residue.png", dpi=90)
    plt.close(figure)


def weights(folder):
    """Step weights that the bench's calibration wrote, as 'step next weight' lines."""
    found = {}
    for line in (folder / "weights.txt").read_text().splitlines():
        step, _, weight = line.split()
        found[int(step)] = float(weight)
    return found


def worst_run(spec, bench, figure, key):
    runs = sorted((spec / bench).glob("*/command.log"))
    if not runs:
        raise PlotError(f"{spec / bench}: no runs")
    return key(runs, key=lambda log: blockparams.figure(log.read_text(), figure)).parent


def model_spectrum(spec, out):
    folder = worst_run(spec, "model_snr", "snr_db", min)
    rows = model.read_results(folder / "snr.txt", model.SNR_FRAMES)
    words = np.asarray(model.calibrated(rows, weights(folder)), dtype=float)
    power = np.abs(np.fft.rfft(words)) ** 2
    power_db = 10 * np.log10(np.maximum(power, 1e-30) / power[model.SNR_BIN])
    frequency = np.arange(power.size) * model.FRAME_RATE / words.size
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], power_db[1:], linewidth=0.7)
    axis.set_xscale("log")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB relative to the tone")
    snr = adc_measure.snr_db(words, model.SNR_BIN)
    axis.set_title(f"model, {folder.name}, {words.size} codes, no window: SNR {snr:.1f} dB")
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=90)
    plt.close(figure)


def model_inl(spec, out):
    folder = worst_run(spec, "model_inl", "inl_lsb13", max)
    rows = model.read_results(folder / "inl.txt", model.INL_FRAMES)
    inputs = adc_measure.group_means([row["vin_mv"] for row in rows], model.INL_GROUP)
    figure, axis = plt.subplots(figsize=SIZE)
    for label, words in (("without calibration", [row["code"] for row in rows]),
                         ("calibrated", model.calibrated(rows, weights(folder)))):
        means = adc_measure.group_means(words, model.INL_GROUP)
        slope, intercept = adc_measure.best_line(inputs, means)
        axis.plot(inputs, (means - (slope * inputs + intercept)) / 8.0, linewidth=0.7, label=label)
    axis.axhline(2, color="tab:red", linewidth=0.8)
    axis.axhline(-2, color="tab:red", linewidth=0.8)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("INL (LSB13)")
    axis.set_title(f"model, {folder.name}, means of {model.INL_GROUP} frames")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_inl.png", dpi=90)
    plt.close(figure)


PLOTS = {"ota1_ac": ota1_ac, "sar_residue": sar_residue, "model_spectrum": model_spectrum,
         "model_inl": model_inl}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="a signoff run's spec folder")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), default=sorted(PLOTS))
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        for name in options.only:
            PLOTS[name](options.spec, options.out)
    except (PlotError, ota_measure.MeasureError, adc_measure.MeasureError, model.ModelError,
            blockparams.ParamsError, OSError, KeyError, ValueError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
