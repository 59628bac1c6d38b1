import numpy as np


class SpectrumError(ValueError):
    pass


def hann_spectrum(x):
    """Power in each FFT bin of a Hann-windowed record, scaled so that a sine of
    amplitude a sums to a^2/2 over its main lobe."""
    x = np.asarray(x, dtype=float)
    window = np.hanning(len(x))
    return np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2 * 2 / (np.sum(window) ** 2 * 1.5)


def sndr(x, fclk, signal_bin, band_hz, lobe=3):
    """Signal over noise and distortion in dB, from DC to band_hz, of a record
    x (one value a clock) holding a sine coherent with the record at
    signal_bin. The DC bins and the sine's main lobe (lobe bins each side) are
    set apart; every other bin of the band counts as noise or distortion."""
    n = len(x)
    if n < 1024 or n & (n - 1):
        raise SpectrumError(f"the record has {n} points, not a power of two of 1024 or more")
    if not np.all(np.isfinite(np.asarray(x, dtype=float))):
        raise SpectrumError("the record holds a value that is not finite")
    top = int(band_hz * n / fclk)
    if not (lobe < signal_bin - lobe and signal_bin + lobe < top <= n // 2):
        raise SpectrumError(f"the sine's bin {signal_bin} and its lobe do not lie inside the band's {top} bins")
    power = hann_spectrum(x)
    signal = power[signal_bin - lobe:signal_bin + lobe + 1].sum()
    rest = power[lobe:top + 1].sum() - signal
    if rest <= 0 or signal <= 0:
        raise SpectrumError("no noise or no signal in the band")
    return 10 * np.log10(signal / rest)
