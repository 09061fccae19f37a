import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spectrum import shaping_slope

FS = 50e6
SAMPLES = 1 << 14
STEP = 30e-12


def gated_ring_error(samples=SAMPLES, seed=0):
    """TDC error when a slowly ramped window is measured by a ring that keeps its phase.

    The ring phase, a ramp, is quantized uniformly, and each reading is the difference of two
    quantized phases, so the error is the first difference of the quantization error.
    """
    rng = np.random.default_rng(seed)
    window = (2e-9 + np.linspace(0, 1e-9, samples + 1)) / STEP
    phase = rng.uniform() + np.cumsum(window)
    reading = np.diff(np.floor(phase))
    return reading - window[1:]


def test_first_order_shaping():
    for seed in range(3):
        assert shaping_slope(gated_ring_error(seed=seed), FS) == pytest.approx(20, abs=2)


def test_first_order_shaping_with_band():
    slope = shaping_slope(gated_ring_error(), FS, band=(FS / 200, FS / 20))
    assert slope == pytest.approx(20, abs=2)


def test_white_error():
    rng = np.random.default_rng(1)
    assert shaping_slope(rng.uniform(-0.5, 0.5, SAMPLES), FS) == pytest.approx(0, abs=2)


def test_second_order_shaping():
    assert shaping_slope(np.diff(gated_ring_error()), FS) == pytest.approx(40, abs=3)


def test_scale_does_not_change_slope():
    error = gated_ring_error()
    assert shaping_slope(error * STEP, FS) == pytest.approx(shaping_slope(error, FS), abs=1e-6)


def test_unshaped_quantization_is_not_first_order():
    rng = np.random.default_rng(2)
    window = rng.uniform(60, 70, SAMPLES)
    assert abs(shaping_slope(np.floor(window) - window, FS)) < 3


def test_bad_inputs_raise():
    error = gated_ring_error()
    with pytest.raises(ValueError, match="samples"):
        shaping_slope(error[:256], FS)
    with pytest.raises(ValueError, match="band"):
        shaping_slope(error, FS, band=(FS / 10, FS / 100))
    with pytest.raises(ValueError, match="band"):
        shaping_slope(error, FS, band=(FS / 100, FS))
    with pytest.raises(ValueError, match="finite"):
        shaping_slope(np.where(np.arange(SAMPLES) == 9, np.nan, error), FS)
    with pytest.raises(ValueError, match="power"):
        shaping_slope(np.zeros(SAMPLES), FS)


def test_gain_error_on_the_ramp_is_ignored():
    error = gated_ring_error()
    ramp = np.linspace(-5, 5, SAMPLES)
    assert shaping_slope(error + ramp, FS) == pytest.approx(shaping_slope(error, FS), abs=0.05)
