import numpy as np
from scipy import signal

BINS_BELOW_BAND = 4
BINS_IN_BAND = 6


def shaping_slope(err, fs, band=None, segment=None):
    """Slope in dB per decade of the power spectrum of err, fitted over band (Hz).

    The spectrum is a Welch average of Hann-windowed segments, each with its linear trend
    removed so that a TDC gain error on the ramped input stays out of the band. The default
    band is fs/100 to fs/10. The default segment is the shortest power of two that puts four
    bins below the lower edge of the band, which keeps the window's main lobe clear of DC.
    """
    err = np.asarray(err, dtype=float)
    if err.ndim != 1 or not np.all(np.isfinite(err)):
        raise ValueError("error sequence must be one-dimensional and finite")
    if not fs > 0:
        raise ValueError(f"sample rate {fs} is not positive")
    low, high = band if band is not None else (fs / 100, fs / 10)
    if not 0 < low < high <= fs / 2:
        raise ValueError(f"band ({low}, {high}) Hz does not fit below fs/2 = {fs / 2}")

    if segment is None:
        segment = 1 << int(np.ceil(np.log2(BINS_BELOW_BAND * fs / low)))
    if segment > len(err):
        raise ValueError(f"{len(err)} samples, band needs segments of {segment}")
    frequencies, power = signal.welch(err, fs=fs, window="hann", nperseg=segment,
                                      noverlap=segment // 2, detrend="linear")

    chosen = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(chosen) < BINS_IN_BAND:
        raise ValueError(f"{np.count_nonzero(chosen)} bins in band, need {BINS_IN_BAND}")
    if np.any(power[chosen] <= 0):
        raise ValueError("zero power inside the band")
    slope, _ = np.polyfit(np.log10(frequencies[chosen]), 10 * np.log10(power[chosen]), 1)
    return float(slope)
