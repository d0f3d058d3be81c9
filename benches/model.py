#!/usr/bin/env python3
"""Real-number model of the converter in Icarus, driven by the sequencer's RTL.

    model.py snr | inl | trim        command benches (model_snr, model_inl, model_trim)
    model.py convert VIN_MV [PARAMS] one DC frame at 0.5 V common mode, no noise

The benches take the block figures of their corner and sample from the
parameter script, write them to params.txt in the run folder, and run the model
there. Every record that judges the output words first calibrates the coarse
step weights on a ramp of its own.
"""

import importlib
import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import adc_measure  # noqa: E402
import calibration  # noqa: E402
import spicerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/fine_weight_pkg.sv", "rtl/sar_search.sv", "rtl/sequencer.sv",
           "rtl/model/rakezoom_model.sv", "rtl/model/model_bench.sv"]
NOMINAL_PARAMS = ROOT / "tests" / "cases" / "model_params_nominal.txt"

CLOCK_HZ = 2e6
FRAME_CLOCKS = 128
FRAME_RATE = CLOCK_HZ / FRAME_CLOCKS
COMMON_V = 0.5

# coherent sine: 13 cycles in 2048 frames is 99.18 Hz at 15.625 kS/s
SNR_FRAMES = 2048
SNR_BIN = 13
SNR_LEVEL_DBFS = -3.0

# ramps stop 0.5 mV inside +-VREF/2, where the top word would clip
RAMP_MARGIN_MV = 0.5
CALIBRATION_FRAMES = 1024
INL_FRAMES = 4096
INL_GROUP = 4
TRIM_FRAMES = 32
TRIM_RAMP_FRAMES = 512

# noise seeds of each record; a mismatch sample adds 1000 times its number
SEEDS = {"calibration": 101, "snr": 202, "inl": 303, "trim": 404, "trim_ramp": 505}


class ModelError(Exception):
    pass


def parameter_script():
    """benches/blockparams.py, imported late so that the tests can stand in for it."""
    return importlib.import_module("blockparams")


def seed(record):
    sample = os.environ.get("SIGNOFF_SEED", "") or "0"
    return SEEDS[record] + 1000 * int(sample)


def build(folder):
    """Compile the sequencer, the model and its testbench into folder/model.vvp."""
    vvp = pathlib.Path(folder).resolve() / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *[str(ROOT / source) for source in SOURCES]],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stdout.strip()}")
    return vvp


def read_results(path, frames):
    """Lines 'frame k fine code ovr vin_mv' of the model's testbench."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            frame, k, fine, word, ovr = (int(field) for field in fields[:5])
            vin_mv = float(fields[5])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: not 'frame k fine code ovr vin_mv': {line!r}") from None
        if (len(fields) != 6 or frame != len(rows) or not -8 <= k <= 8 or not -32768 <= word <= 32767
                or ovr not in (0, 1) or not math.isfinite(vin_mv)):
            raise ModelError(f"{path}:{number}: impossible line {line!r}")
        rows.append({"k": k, "fine": fine, "code": word, "ovr": ovr, "vin_mv": vin_mv})
    if len(rows) != frames:
        raise ModelError(f"{path}: {len(rows)} of {frames} frames")
    return rows


def simulate(folder, vvp, params, name, frames, noise, noise_seed, stimulus, common_v=COMMON_V):
    """Run the model for frames frames of stimulus (plusargs) and return its rows."""
    folder = pathlib.Path(folder).resolve()
    params = pathlib.Path(params).resolve()
    results = folder / f"{name}.txt"
    if results.exists():
        results.unlink()
    arguments = [f"+model_params={params}", f"+model_seed={noise_seed}", f"+model_noise={int(noise)}",
                 f"+codes={results}", f"+frames={frames}", f"+common_v={common_v}"]
    arguments += [f"+{key}={value}" for key, value in stimulus.items()]
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout:
        lines = result.stdout.strip().splitlines()
        said = [line for line in lines if "FATAL" in line] or lines[-2:]
        raise ModelError(f"model run {name} stopped (exit {result.returncode}): {' / '.join(said)}")
    return rows_and_report(results, frames, result.stdout)


def rows_and_report(results, frames, log):
    rows = read_results(results, frames)
    return rows, [line for line in log.splitlines() if line.startswith("model:")]


def ramp(vref, frames):
    end_mv = vref * 500.0 - RAMP_MARGIN_MV
    return {"input": "ramp", "start_mv": f"{-end_mv:.4f}", "stop_mv": f"{end_mv:.4f}"}, frames


def calibrate(folder, vvp, params, vref):
    stimulus, frames = ramp(vref, CALIBRATION_FRAMES)
    rows, _ = simulate(folder, vvp, params, "calibration", frames, True, seed("calibration"), stimulus)
    weights = calibration.step_weights([(row["k"], row["fine"]) for row in rows])
    with open(pathlib.Path(folder) / "weights.txt", "w") as handle:
        for step, weight in weights.items():
            handle.write(f"{step:3d} {step + 1:3d} {weight:10.3f}\n")
    return weights


def calibrated(rows, weights):
    return calibration.codes([(row["k"], row["fine"], row["ovr"]) for row in rows], weights)


def record_snr(folder, vvp, params, vref, weights):
    amplitude_mv = vref * 500.0 * 10 ** (SNR_LEVEL_DBFS / 20)
    frequency = SNR_BIN * FRAME_RATE / SNR_FRAMES
    stimulus = {"input": "sine", "amplitude_mv": f"{amplitude_mv:.6f}", "frequency_hz": f"{frequency:.9f}"}
    rows, report = simulate(folder, vvp, params, "snr", SNR_FRAMES, True, seed("snr"), stimulus)
    print("\n".join(report))
    print(f"sine: {amplitude_mv:.2f} mV at {frequency:.3f} Hz, bin {SNR_BIN} of {SNR_FRAMES} frames, no window")
    print(f"snr_db = {adc_measure.snr_db(calibrated(rows, weights), SNR_BIN):.2f}")
    print(f"snr_raw_db = {adc_measure.snr_db([row['code'] for row in rows], SNR_BIN):.2f}")


def record_inl(folder, vvp, params, vref, weights):
    stimulus, frames = ramp(vref, INL_FRAMES)
    rows, report = simulate(folder, vvp, params, "inl", frames, True, seed("inl"), stimulus)
    print("\n".join(report))
    inputs = [row["vin_mv"] * 65.536 / vref for row in rows]
    print(f"ramp: {frames} frames from {stimulus['start_mv']} to {stimulus['stop_mv']} mV, "
          f"best straight line, means of {INL_GROUP} frames")
    # the row judges the largest |INL|; the signed worst is printed beside it
    inl = adc_measure.inl_lsb13(inputs, calibrated(rows, weights), INL_GROUP)
    raw = adc_measure.inl_lsb13(inputs, [row['code'] for row in rows], INL_GROUP)
    print(f"inl_signed_lsb13 = {inl:.3f}")
    print(f"inl_lsb13 = {abs(inl):.3f}")
    print(f"inl_raw_lsb13 = {abs(raw):.3f}")


def record_trim(folder, vvp, params, vref, weights):
    """Offset of the best straight line after the code at zero input is trimmed away."""
    rows, report = simulate(folder, vvp, params, "trim", TRIM_FRAMES, True, seed("trim"),
                            {"input": "dc", "start_mv": "0"})
    print("\n".join(report))
    trim = round(sum(calibrated(rows, weights)) / TRIM_FRAMES)
    stimulus, frames = ramp(vref, TRIM_RAMP_FRAMES)
    line, _ = simulate(folder, vvp, params, "trim_ramp", frames, True, seed("trim_ramp"), stimulus)
    inputs = [row["vin_mv"] * 65.536 / vref for row in line]
    words = calibrated(line, weights)
    to_mv = vref * 1000.0 / 65536
    print(f"trim: {trim} LSB16, the mean of {TRIM_FRAMES} frames at 0 V")
    print(f"offset_raw_mv = {adc_measure.offset_at_zero(inputs, words) * to_mv:.4f}")
    print(f"offset_mv = {adc_measure.offset_at_zero(inputs, [word - trim for word in words]) * to_mv:.4f}")


def unit_spread_pct(values):
    values = list(values)
    return 100.0 * (max(values) - min(values)) / (sum(values) / len(values))


def check_spread(params):
    """Print the drawn spread of the units, which a mismatch sample must show."""
    sar = unit_spread_pct(params[f"sar_unit_{i}"] for i in range(8))
    c11 = unit_spread_pct([params[f"c11{side}_{i}"] for side in "pn" for i in range(16)])
    print(f"sar_unit_spread_pct = {sar:.4f}")
    print(f"c11_spread_pct = {c11:.4f}")
    sample = os.environ.get("SIGNOFF_SEED", "")
    if sample and (sar == 0.0 or c11 == 0.0):
        raise ModelError(f"mismatch sample {sample} drew no spread between the units")


RECORDS = {"snr": record_snr, "inl": record_inl, "trim": record_trim}


def bench(kind):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    script = parameter_script()
    params = script.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            float(os.environ["SIGNOFF_TEMP"]))
    params_path = folder / "params.txt"
    script.write(params_path, params)
    if kind == "inl":
        check_spread(params)

    vvp = build(folder)
    weights = calibrate(folder, vvp, params_path, params["vref"])
    nominal = calibration.nominal_weight()
    print("step weights (counts, nominal {:.1f}): {}".format(
        nominal, " ".join(f"{weights[step]:.1f}" for step in calibration.TRANSITIONS)))
    RECORDS[kind](folder, vvp, params_path, params["vref"], weights)
    spicerun.print_cpu()


def model_code(vin_mv, common_v, params, folder):
    """k, fine and code of one noiseless DC frame of the model with these parameters."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.txt"
    parameter_script().write(params_path, params)
    return frame_at(vin_mv, common_v, params_path, folder)


def frame_at(vin_mv, common_v, params_path, folder):
    vvp = build(folder)
    rows, _ = simulate(folder, vvp, params_path, "dc", 1, False, SEEDS["calibration"],
                       {"input": "dc", "start_mv": f"{vin_mv:.6f}"}, common_v)
    return rows[0]


def convert(argv):
    vin_mv = float(argv[0])
    params = pathlib.Path(argv[1]) if len(argv) > 1 else NOMINAL_PARAMS
    folder = ROOT / "build" / "model" / "convert"
    folder.mkdir(parents=True, exist_ok=True)
    row = frame_at(vin_mv, COMMON_V, params.resolve(), folder)
    ideal = max(-32768, min(32767, round(vin_mv * 65.536)))
    print(f"model: {vin_mv} mV at {COMMON_V} V, k {row['k']}, fine {row['fine']}, code {row['code']} "
          f"(ideal {ideal}), parameters {params}")


def main(argv):
    usage = argv[1:2] not in ([kind] for kind in RECORDS) or len(argv) != 2
    if argv[1:2] == ["convert"]:
        usage = len(argv) not in (3, 4)
    if usage:
        print("usage: model.py snr|inl|trim, or model.py convert VIN_MV [PARAMS]", file=sys.stderr)
        return 2
    try:
        if argv[1] == "convert":
            convert(argv[2:])
        else:
            bench(argv[1])
    except (ModelError, calibration.CalibrationError, adc_measure.MeasureError, spicerun.SpiceError, KeyError,
            ValueError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
