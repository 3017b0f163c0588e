"""Integration of noise spectra over a linear frequency measure."""

import numpy as np

from bomsen.kits import BomsenError


class NoiseError(BomsenError):
    pass


def _segment(f1, f2, s1, s2):
    # Each step between log-spaced points is taken as a power law, which is exact for a
    # white and for a 1/f density. A step that touches zero falls back to a trapezoid.
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * np.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def _at(frequency, frequencies, densities):
    index = np.searchsorted(frequencies, frequency)
    if frequencies[index] == frequency:
        return densities[index]
    f1, f2, s1, s2 = frequencies[index - 1], frequencies[index], densities[index - 1], densities[index]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (frequency - f1) / (f2 - f1)
    return s1 * (frequency / f1) ** (np.log(s2 / s1) / np.log(f2 / f1))


def integrate_power(frequencies, densities, low, high):
    """Integral of a power density (unit²/Hz) from low to high, in unit²."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != densities.shape:
        raise NoiseError("frequencies and densities must be two lists of one length")
    if len(frequencies) < 2:
        raise NoiseError(f"a spectrum needs two points or more, got {len(frequencies)}")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(densities)):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(frequencies <= 0):
        raise NoiseError("frequencies must be positive")
    if np.any(np.diff(frequencies) <= 0):
        raise NoiseError("frequencies must rise, with no repeats")
    if np.any(densities < 0):
        raise NoiseError("a noise density is negative")
    if not low < high:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is empty")
    if low < frequencies[0] or high > frequencies[-1]:
        raise NoiseError(f"the band {low:g} to {high:g} Hz lies outside the data, "
                         f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")

    inside = (frequencies > low) & (frequencies < high)
    points = np.concatenate(([low], frequencies[inside], [high]))
    values = np.array([_at(point, frequencies, densities) for point in points])
    return float(sum(_segment(points[i], points[i + 1], values[i], values[i + 1]) for i in range(len(points) - 1)))
