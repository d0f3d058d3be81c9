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


PLOTS = {"ota1_ac": ota1_ac, "sar_residue": sar_residue}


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
    except (PlotError, ota_measure.MeasureError, OSError, KeyError, ValueError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
