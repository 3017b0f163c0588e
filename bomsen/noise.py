"""Integration of noise spectra over a linear frequency measure, and each device's share."""

import re
from pathlib import Path

import numpy as np

from bomsen.kits import BomsenError

BAND_HZ = (1e6, 100e6)
SPECTRUM_FILE = "noise_spectrum.txt"   # written by the noise bench into its run folder
SPECTRUM_COLUMNS = ["frequency", "inoise_spectrum"]
SHARE_SUM_TOLERANCE = 0.01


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


def integrate_uv(frequencies, spectrum, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Rms voltage in uV of an amplitude density spectrum (V/sqrt(Hz)) from low to high."""
    spectrum = np.asarray(spectrum, dtype=float)
    if np.any(spectrum < 0):
        raise NoiseError("a noise density is negative")
    return float(np.sqrt(integrate_power(frequencies, spectrum**2, low, high)) * 1e6)


def within(value, reference, tolerance):
    """True when value lies within a relative tolerance of a positive reference."""
    if not (np.isfinite(value) and np.isfinite(reference)) or reference <= 0:
        raise NoiseError(f"cannot compare {value} with {reference}")
    return abs(value / reference - 1) <= tolerance


# BENCH SPECTRUM
def read_spectrum(path):
    """Frequencies and input-referred density from the table that the noise bench writes."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"the noise bench wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != SPECTRUM_COLUMNS:
        raise NoiseError(f"{path} does not begin with the columns {' '.join(SPECTRUM_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(SPECTRUM_COLUMNS):
            raise NoiseError(f"{path} line {number} is not two numbers: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise NoiseError(f"{path} holds no spectrum")
    frequencies, densities = np.array(rows).T
    return frequencies, densities


def bench_figures(rundir):
    frequencies, densities = read_spectrum(Path(rundir) / SPECTRUM_FILE)
    return {"input_uv": integrate_uv(frequencies, densities)}


# DEVICE SHARES
def read_noise_raw(path):
    """Every vector of ngspice's noise spectrum plot, as magnitudes by lower-case name.

    PSP devices list their _flicker vector twice, which spicelib refuses, so the binary
    raw file is read here. A name that comes again gets #2, #3 and so on."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
        start = next(number for number, line in enumerate(header) if line.strip().lower() == "variables:") + 1
    except (KeyError, ValueError, StopIteration):
        raise NoiseError(f"{path} has a garbled header") from None
    # Each variable line is index, name and type between tabs, and an R3 source name holds spaces
    names = [(line.strip().split("\t") + ["", ""])[1].strip().lower() for line in header[start:start + count]]
    if len(names) != count or "" in names:
        raise NoiseError(f"{path} lists {len(names)} variables, not {count}")
    width = 2 if "complex" in fields.get("flags", "").lower() else 1
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != points * count * width:
        raise NoiseError(f"{path} holds {body.size} numbers, not {points} points of {count} vectors")
    table = body.reshape(points, count, width)
    columns = np.hypot(table[..., 0], table[..., 1]) if width == 2 else np.abs(table[..., 0])
    vectors = {}
    for position, name in enumerate(names):
        key, repeat = name, 1
        while key in vectors:
            repeat += 1
            key = f"{name}#{repeat}"
        vectors[key] = columns[:, position]
    missing = [name for name in ("frequency", "onoise_spectrum", "inoise_spectrum") if name not in vectors]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    return vectors


def element_totals(vectors):
    """Each element's total output noise density, from the output-referred vectors.

    ngspice writes a device's total as onoise.ELEMENT (MOS) or onoise_ELEMENT (resistor)
    and each of its sources under that name with one more suffix, so a vector whose
    name extends another's is a source and is left out. A name taken wrongly for a
    source would leave the shares short of the total, which shares() refuses.
    """
    names = sorted(name for name in vectors
                   if re.match(r"onoise[._]", name) and name not in ("onoise_spectrum", "onoise_total"))
    totals = {}
    for name in names:
        if any(name.startswith(parent) and name[len(parent)] in "._" for parent in totals):
            continue
        totals[name] = vectors[name]
    if not totals:
        raise NoiseError("ngspice listed no output noise of any device: run the noise analysis with pts_per_summary")
    return {name[len("onoise") + 1:]: density for name, density in totals.items()}


def group_devices(elements, devices):
    """Power densities (V^2/Hz) of the elements, summed by the kit device that holds them."""
    patterns = []
    for facts in devices.values():
        for template in [facts.get("element"), *facts.get("resistors", []), *facts.get("osdi_resistors", [])]:
            if template:
                head, tail = template.split("{path}")
                patterns.append(re.compile(re.escape(head) + r"(.+)" + re.escape(tail) + "$"))
    grouped = {}
    for element, density in elements.items():
        match = next((found for pattern in patterns if (found := pattern.match(element))), None)
        device = match.group(1) if match else element
        grouped[device] = grouped.get(device, 0.0) + density**2
    return grouped


def shares(frequencies, densities, output_spectrum, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Each device's output noise power over the band in V^2, largest first, and the total.

    densities holds each device's output power density (V^2/Hz) and output_spectrum the
    total output amplitude density. The device powers must add up to the total within 1 %.
    """
    total = integrate_power(frequencies, np.asarray(output_spectrum, dtype=float) ** 2, low, high)
    powers = {device: integrate_power(frequencies, density, low, high) for device, density in densities.items()}
    summed = sum(powers.values())
    if total <= 0 or abs(summed / total - 1) > SHARE_SUM_TOLERANCE:
        raise NoiseError(f"the device shares add up to {summed:.4g} V^2 against an output total of {total:.4g} V^2")
    return dict(sorted(powers.items(), key=lambda item: item[1], reverse=True)), total
