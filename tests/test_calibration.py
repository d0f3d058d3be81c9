import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import calibration  # noqa: E402

NOMINAL = 4096 * 65536 / 87955


def true_weights():
    """Unequal steps: each a few counts off, heavier above zero than below."""
    return {j: NOMINAL * (1 + 0.002 * j) + (3 if j % 2 else -2) for j in calibration.TRANSITIONS}


def ramp_frames(weights, frames=1024, noise=0.0, seed=5):
    """(k, fine, ovr, input in counts) of a converter whose steps weigh weights, over a ramp."""
    offsets = calibration.level_offsets(weights)
    rng = np.random.default_rng(seed)
    rows = []
    for counts in np.linspace(-8.2 * NOMINAL, 8.2 * NOMINAL, frames):
        k = int(np.clip(np.floor(counts / NOMINAL + 0.5), -8, 8))
        fine = round(counts - offsets[k] + rng.normal(0.0, noise))
        rows.append((k, fine, 0, counts))
    return rows


def test_decoder_constants_of_the_package():
    assert calibration.fine_weight() == (16, 87955, -33)
    assert calibration.nominal_weight() == pytest.approx(3052.0, abs=0.1)


def test_missing_decoder_constant_fails(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("localparam int FINE_SHIFT = 16;\nlocalparam int FINE_GAIN = 87955;\n")
    with pytest.raises(calibration.CalibrationError, match="FINE_OFFSET"):
        calibration.fine_weight(package)


def test_weights_recovered_from_a_clean_ramp():
    weights = true_weights()
    found = calibration.step_weights([(k, fine) for k, fine, _, _ in ramp_frames(weights)])
    for j in calibration.TRANSITIONS:
        assert found[j] == pytest.approx(weights[j], abs=0.5)


def test_weights_recovered_through_noise():
    weights = true_weights()
    found = calibration.step_weights([(k, fine) for k, fine, _, _ in ramp_frames(weights, noise=1.5)])
    for j in calibration.TRANSITIONS:
        assert found[j] == pytest.approx(weights[j], abs=2.0)


def test_a_heavier_step_reads_heavier():
    weights = calibration.nominal_weights()
    weights[3] *= 1.01
    found = calibration.step_weights([(k, fine) for k, fine, _, _ in ramp_frames(weights)])
    assert found[3] - found[2] == pytest.approx(0.01 * NOMINAL, abs=1.0)


def test_calibrated_codes_follow_the_input():
    weights = true_weights()
    rows = ramp_frames(weights)
    found = calibration.step_weights([(k, fine) for k, fine, _, _ in rows])
    words = calibration.codes([(k, fine, ovr) for k, fine, ovr, _ in rows], found)
    raw = calibration.codes([(k, fine, ovr) for k, fine, ovr, _ in rows], calibration.nominal_weights())
    ideal = [counts * 8192 / (2 * NOMINAL) for _, _, _, counts in rows]
    calibrated_error = max(abs(word - value) for word, value in zip(words, ideal) if abs(value) < 32767)
    raw_error = max(abs(word - value) for word, value in zip(raw, ideal) if abs(value) < 32767)
    assert calibrated_error < 3.0
    assert raw_error > 40.0


def test_nominal_weights_give_the_sequencer_word():
    offsets = calibration.level_offsets(calibration.nominal_weights())
    for k, fine in [(0, 1038), (-6, -590), (7, 444), (1, -1474), (3, 56), (8, 2000), (-8, -2000), (0, -1)]:
        sequencer = k * 4096 + ((fine * 87955 + 33 + 2 ** 15) >> 16)
        assert calibration.code(k, fine, 0, offsets) == max(-32768, min(32767, sequencer))


def test_over_range_reads_full_scale():
    offsets = calibration.level_offsets(calibration.nominal_weights())
    assert calibration.code(8, -1000, 1, offsets) == 32767


def test_level_out_of_range_fails():
    offsets = calibration.level_offsets(calibration.nominal_weights())
    with pytest.raises(calibration.CalibrationError):
        calibration.code(9, 0, 0, offsets)


def test_offsets_sum_the_steps_outward():
    weights = {j: 3000.0 + j for j in calibration.TRANSITIONS}
    offsets = calibration.level_offsets(weights)
    assert offsets[2] == 3000.0 + 3001.0
    assert offsets[-2] == -(2999.0 + 2998.0)


def test_missing_step_weight_fails():
    weights = calibration.nominal_weights()
    del weights[-8]
    with pytest.raises(calibration.CalibrationError):
        calibration.level_offsets(weights)


def test_ramp_that_misses_a_transition_fails():
    rows = [(k, fine) for k, fine, _, counts in ramp_frames(true_weights()) if counts < 7 * NOMINAL]
    with pytest.raises(calibration.CalibrationError, match="7 to 8"):
        calibration.step_weights(rows)


def test_weight_far_from_nominal_fails():
    weights = calibration.nominal_weights()
    weights[0] *= 1.5
    with pytest.raises(calibration.CalibrationError, match="0 to 1"):
        calibration.step_weights([(k, fine) for k, fine, _, _ in ramp_frames(weights)])


def test_no_frames_or_garbled_fine_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.step_weights([])
    rows = [(k, fine) for k, fine, _, _ in ramp_frames(true_weights())]
    rows[10] = (rows[10][0], float("nan"))
    with pytest.raises(calibration.CalibrationError):
        calibration.step_weights(rows)


def test_over_range_clips_to_its_own_end():
    offsets = calibration.level_offsets(calibration.nominal_weights())
    assert calibration.code(8, 3000, 1, offsets) == calibration.CODE_MAX
    assert calibration.code(-8, -3000, 1, offsets) == calibration.CODE_MIN
    assert calibration.code(-8, 100, 0, offsets) != calibration.CODE_MIN
