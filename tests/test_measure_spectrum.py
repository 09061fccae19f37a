import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spectrum import fit_shaper, shaping_slope

FS = 50e6
READINGS = 256
SEEDS = range(20)
STEP = 30e-12


def held_ring_error(seed, readings=READINGS, step=STEP):
    """Error of a ring that keeps its phase, on a slowly ramped window with a fixed-seed dither.

    Each reading is the rise of the quantized phase, so its error is the first difference of the
    quantization error.
    """
    rng = np.random.default_rng(seed)
    window = (1.5e-9 + np.arange(readings) * 3e-12 + rng.uniform(0, 40e-12, readings)) / step
    phase = rng.uniform() + np.concatenate([[0], np.cumsum(window)])
    return np.diff(np.floor(phase)) - window


def differenced_white(seed, readings=READINGS):
    return np.diff(np.random.default_rng(seed).uniform(-0.5, 0.5, readings + 1))


def with_white(error, rms, seed):
    return error + rms * np.random.default_rng(1000 + seed).standard_normal(error.size)


def slopes(make):
    return np.array([shaping_slope(make(seed), FS) for seed in SEEDS])


def test_held_ring_on_a_ramp_reads_20():
    readings = slopes(held_ring_error)
    assert abs(readings.mean() - 20) < 1
    assert readings.std() < 0.5


def test_differenced_white_error_reads_20():
    readings = slopes(differenced_white)
    assert abs(readings.mean() - 20) < 1
    assert readings.std() < 0.5


def test_white_error_reads_near_0():
    readings = slopes(lambda seed: np.random.default_rng(seed).uniform(-0.5, 0.5, READINGS))
    assert abs(readings.mean()) < 1.5
    assert readings.max() < 3


def test_tenth_of_a_step_of_white_error_reads_well_below_17():
    readings = slopes(lambda seed: with_white(held_ring_error(seed), 0.1, seed))
    assert readings.mean() < 15
    assert np.percentile(readings, 90) < 17


def test_white_fraction_is_recovered():
    # uniform quantization has variance 1/12; 0.3 steps rms of white error is 0.09
    shaped, white, _ = fit_shaper(with_white(differenced_white(7, 4096), 0.3, 7))
    assert shaped == pytest.approx(1 / 12, rel=0.1)
    assert white == pytest.approx(0.09, rel=0.15)


def test_scale_sign_and_ramp_do_not_move_the_figure():
    error = held_ring_error(3)
    figure = shaping_slope(error, FS)
    assert shaping_slope(error * STEP, FS) == pytest.approx(figure, abs=1e-3)
    assert shaping_slope(-error, FS) == pytest.approx(figure, abs=1e-3)
    assert shaping_slope(error + np.linspace(-5, 5, error.size), FS) == pytest.approx(figure, abs=0.05)


def test_a_doubled_sample_rate_is_caught():
    error = with_white(held_ring_error(2), 0.1, 2)
    band = (FS / 32, FS / 4)
    assert shaping_slope(error, 2 * FS, band=band) < shaping_slope(error, FS, band=band) - 2


def test_second_order_shaping_fails():
    with pytest.raises(ValueError, match="first-order"):
        shaping_slope(np.diff(differenced_white(5, READINGS + 1)), FS)


def test_bad_inputs_raise():
    error = held_ring_error(0)
    with pytest.raises(ValueError, match="samples"):
        shaping_slope(error[:40], FS)
    with pytest.raises(ValueError, match="band"):
        shaping_slope(error, FS, band=(FS / 4, FS / 32))
    with pytest.raises(ValueError, match="band"):
        shaping_slope(error, FS, band=(FS / 32, FS))
    with pytest.raises(ValueError, match="finite"):
        shaping_slope(np.where(np.arange(error.size) == 9, np.nan, error), FS)
    with pytest.raises(ValueError, match="power"):
        shaping_slope(np.zeros(READINGS), FS)
    with pytest.raises(ValueError, match="one-dimensional"):
        shaping_slope(error.reshape(2, -1), FS)
