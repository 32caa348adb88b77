import numpy as np
from scipy.interpolate import CubicSpline

from .wrdata import MeasureError


def interpolate(x, y, at, what):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < x[0] or at.max() > x[-1]:
        raise MeasureError(f"{what}: {at.min():g} to {at.max():g} lies outside the data")
    if np.iscomplexobj(y):
        return np.interp(at, x, y.real) + 1j * np.interp(at, x, y.imag)
    return np.interp(at, x, y)


def band_points(x, low, high, what):
    if low < x[0] or high > x[-1]:
        raise MeasureError(
            f"{what}: the data covers {x[0]:g} to {x[-1]:g}, not {low:g} to {high:g}")
    inside = x[(x > low) & (x < high)]
    return np.concatenate(([low], inside, [high]))


def crossings(t, v, level, rising):
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def _unique(t, v):
    # Keep the last sample of any repeated time point.
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], v[keep]


def resample(t, v, times, what):
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError(f"{what}: the data covers {t[0]:g} to {t[-1]:g} s only")
    t, v = _unique(t, v)
    if len(t) < 4:
        raise MeasureError(f"{what}: too few time points")
    return CubicSpline(t, v)(times)


def tone_envelope(t, v, frequency, periods, samples_per_period, what):
    # Amplitude of one tone over sliding windows of whole periods, by I/Q
    # demodulation, so that DC and the tone's harmonics cancel exactly.
    step = 1.0 / (frequency * samples_per_period)
    count = int(np.floor((t[-1] - t[0]) / step)) + 1
    times = t[0] + step * np.arange(count)
    x = resample(t, v, times, what)
    width = periods * samples_per_period
    if count < width + 1:
        raise MeasureError(f"{what}: shorter than {periods} periods of the tone")

    phasor = x * np.exp(-2j * np.pi * frequency * times)
    total = np.concatenate(([0], np.cumsum(phasor)))
    mean = (total[width:] - total[:-width]) / width
    centres = times[: count - width + 1] + (width - 1) * step / 2
    return centres, 2 * np.abs(mean)


def tone_spectrum(t, v, start, stop, samples, what):
    # Amplitude spectrum of a uniform resampling over [start, stop).
    step = (stop - start) / samples
    times = start + step * np.arange(samples)
    x = resample(t, v, times, what)
    spectrum = np.fft.rfft(x) / samples
    spectrum[1:] *= 2
    return 1.0 / (stop - start), np.abs(spectrum)


def window_mean(t, v, start, stop, what):
    # Time-weighted mean over [start, stop] of a signal on any time grid.
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"{what}: {start:g} to {stop:g} s lies outside the data")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return np.trapezoid(values, grid) / (stop - start)
