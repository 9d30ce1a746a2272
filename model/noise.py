"""The CSA output noise as a time series: a seeded Gaussian series with the .noise spectrum.

ngspice's .noise gives the output noise density e(f) (V/rtHz) at `out` on its frequency points; the output
noise power is the integral of S(f) = e(f)^2, taken by trapezoids on those points (benches/measure.py's
integrate), so S is linear in f between them. A record of n samples every dt has the frequency bins
f_k = k df, df = 1/(n dt); bin k stands for the band [(k - 1/2) df, (k + 1/2) df] (bin 0 for [0, df/2], the
last for [(n/2 - 1/2) df, n/2 df]) and gets that band's power P_k, the exact integral of the same linear S.
A series

    x(t) = sum_k A_k cos(2 pi f_k t) + B_k sin(2 pi f_k t),   A_k, B_k ~ N(0, P_k) independent,

has variance sum_k P_k at every t: the .noise power up to the Nyquist frequency 1/(2 dt). Each injection of
the tester gets its own record (a fresh segment), drawn from one seeded generator. Bin 0 carries the power
below df/2 as a constant for the record: over a window of a microsecond it is a baseline offset. The
discriminator's low-pass acts on the spectrum (each bin times its transfer) before the inverse FFT.
"""

import numpy as np

Q_E = 1.602176634e-19


def _cumulative(freq, square, at):
    """Integral of S from the first point to each frequency in `at`, with S linear in f between the points
    and 0 outside them (so the whole range gives the trapezoid sum)."""
    freq, square, at = (np.asarray(x, float) for x in (freq, square, at))
    steps = np.concatenate([[0.0], np.cumsum((square[1:] + square[:-1]) / 2 * np.diff(freq))])
    clipped = np.clip(at, freq[0], freq[-1])
    k = np.clip(np.searchsorted(freq, clipped, side="right") - 1, 0, freq.size - 2)
    x = clipped - freq[k]
    slope = (square[k + 1] - square[k]) / (freq[k + 1] - freq[k])
    return steps[k] + square[k] * x + slope * x * x / 2


def band_powers(freq, density, n, dt):
    """P_k (V^2) for the rfft bins k = 0..n/2 of a record of n samples (n even) every dt."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0 or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("noise: needs a rising positive frequency axis and finite non-negative densities")
    if n < 4 or n % 2:
        raise ValueError("noise: the record needs an even number of samples")
    df = 1 / (n * dt)
    edges = np.concatenate([[0.0], (np.arange(n // 2) + 0.5) * df, [n / 2 * df]])
    return np.diff(_cumulative(freq, density ** 2, edges))


def total_power(freq, density, f_max=np.inf):
    """The integral of S up to f_max (V^2), the same trapezoids."""
    return float(_cumulative(freq, np.asarray(density, float) ** 2, [min(f_max, np.asarray(freq)[-1])])[0])


def series(powers, n, count, rng, transfer=None):
    """count records of n samples (shape (count, n)) with band powers P_k, k = 0..n/2; transfer: a complex
    factor per bin applied before the inverse FFT (a filter acting on the noise), or None."""
    powers = np.asarray(powers, float)
    if powers.shape != (n // 2 + 1,) or np.any(powers < 0):
        raise ValueError("noise: one non-negative power a bin, n/2 + 1 bins")
    a = rng.standard_normal((count, powers.size))
    b = rng.standard_normal((count, powers.size))
    amplitude = np.sqrt(powers) * n / 2
    bins = amplitude * (a - 1j * b)
    bins[:, 0] = a[:, 0] * np.sqrt(powers[0]) * n
    bins[:, -1] = a[:, -1] * np.sqrt(powers[-1]) * n
    if transfer is not None:
        bins = bins * np.asarray(transfer)
    return np.fft.irfft(bins, n, axis=-1)
