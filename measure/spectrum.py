from functools import lru_cache

import numpy as np
from scipy import optimize, signal

FIT_START = 1
# a quarter of the record tapered: a Hann taper loses too many bins, none leaves the ends' step in every bin
TAPER_FRACTION = 0.25
MISFIT_LIMIT = 2.0


def shaper_gain(f, fs):
    """|1 - z^-1|^2 on the unit circle, the power gain of a first-order shaper."""
    return 4 * np.sin(np.pi * np.asarray(f, dtype=float) / fs) ** 2


@lru_cache(maxsize=8)
def expected_periodogram(samples):
    """Expected tapered periodogram of a white and a differenced white sequence of unit variance.

    Each reading's error is modelled as q[n] - q[n-1] + w[n], with q and w white. After the linear
    trend is removed and the taper applied, the periodogram's expectation is exactly
    a * shaped + b * white, where a and b are the variances of q and w.
    """
    n = np.arange(samples)
    taper = signal.windows.tukey(samples, TAPER_FRACTION)
    basis = np.column_stack([np.ones(samples), n - n.mean()])
    projection = np.eye(samples) - basis @ np.linalg.pinv(basis)
    kernel = taper[:, None] * projection
    bins = np.arange(samples // 2 + 1)
    fourier = np.exp(-2j * np.pi * np.outer(bins, n) / samples)
    rows = fourier @ kernel
    scale = np.sum(taper ** 2)
    white = np.sum(np.abs(rows) ** 2, axis=1) / scale
    difference = rows[:, 1:] - rows[:, :-1]
    shaped = (np.sum(np.abs(difference) ** 2, axis=1) + np.abs(rows[:, 0]) ** 2 + np.abs(rows[:, -1]) ** 2) / scale
    return shaped, white


def fit_shaper(err):
    """Variances (shaped, white) of the first-order shaper plus white error that best explain err.

    The fit is the Whittle likelihood of the tapered periodogram over every bin but DC and fs/2.
    """
    err = np.asarray(err, dtype=float)
    samples = err.size
    taper = signal.windows.tukey(samples, TAPER_FRACTION)
    n = np.arange(samples)
    trend = np.polyval(np.polyfit(n, err, 1), n)
    periodogram = np.abs(np.fft.rfft((err - trend) * taper)) ** 2 / np.sum(taper ** 2)
    shaped, white = expected_periodogram(samples)
    chosen = slice(FIT_START, samples // 2)
    power, shaped, white = periodogram[chosen], shaped[chosen], white[chosen]
    if not np.all(power > 0):
        raise ValueError("zero power inside the band")

    def cost(log_variances):
        expected = np.exp(log_variances[0]) * shaped + np.exp(log_variances[1]) * white
        return np.sum(np.log(expected) + power / expected)

    total = np.mean(power)
    best = None
    for start in ([total, total * 1e-4], [total * 1e-4, total], [total / 2, total / 2]):
        result = optimize.minimize(cost, np.log(start), method="Nelder-Mead",
                                   options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 4000})
        if best is None or result.fun < best.fun:
            best = result
    a, b = np.exp(best.x)
    expected = a * shaped + b * white
    return a, b, power / expected


def shaping_slope(err, fs, band=None):
    """Slope of the error spectrum over band, in dB per decade of the shaper's magnitude |1 - z^-1|.

    The record is modelled as first-order shaped error plus white error, fitted to its whole
    spectrum, and the figure is the slope of that fitted spectrum between the band edges. Against
    |1 - z^-1| an ideal first-order shaper reads exactly 20 and white error 0, and well below fs
    this axis is plain frequency. White error of variance b on a shaped error of variance a reads
    lower: over fs/32 to fs/4, b/a of 0.03 (0.05 LSB rms on uniform quantization) gives 17.
    The default band is fs/32 to fs/4.

    A spectrum that the model cannot describe (a misfit by more than MISFIT_LIMIT in the mean
    power of the lower, middle or upper third of the bins, as second-order shaping or a large
    tone gives) raises ValueError instead of reading a slope.
    """
    err = np.asarray(err, dtype=float)
    if err.ndim != 1 or not np.all(np.isfinite(err)):
        raise ValueError("error sequence must be one-dimensional and finite")
    if not fs > 0:
        raise ValueError(f"sample rate {fs} is not positive")
    low, high = band if band is not None else (fs / 32, fs / 4)
    if not 0 < low < high <= fs / 2:
        raise ValueError(f"band ({low}, {high}) Hz does not fit below fs/2 = {fs / 2}")
    if err.size < 64:
        raise ValueError(f"{err.size} samples, the fit needs at least 64")
    if low < 4 * fs / err.size:
        raise ValueError(f"{err.size} samples are too few to resolve the band's lower edge")

    a, b, ratio = fit_shaper(err)
    for part in np.array_split(ratio, 3):
        if not 1 / MISFIT_LIMIT < part.mean() < MISFIT_LIMIT:
            raise ValueError(f"spectrum is not a first-order shaper plus white error (power ratio {part.mean():.2f})")
    gain_low, gain_high = shaper_gain(low, fs), shaper_gain(high, fs)
    rise = np.log10((a * gain_high + b) / (a * gain_low + b))
    return float(20 * rise / np.log10(gain_high / gain_low))
