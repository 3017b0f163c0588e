import math

import numpy as np
import pytest

from bomsen import noise
from bomsen.noise import NoiseError


def log_points(per_decade, low=1e6, high=100e6):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


@pytest.mark.parametrize("per_decade", [10, 50, 200])
def test_white_source(per_decade):
    frequencies = log_points(per_decade)
    power = noise.integrate_power(frequencies, np.full(len(frequencies), 4e-18), 1e6, 100e6)
    assert power == pytest.approx(4e-18 * 99e6, rel=1e-9)


@pytest.mark.parametrize("per_decade", [10, 50, 200])
def test_flicker_source(per_decade):
    frequencies = log_points(per_decade)
    power = noise.integrate_power(frequencies, 1e-10 / frequencies, 1e6, 100e6)
    assert power == pytest.approx(1e-10 * math.log(100), rel=1e-9)


def test_band_inside_the_data():
    # 1/f from 2 to 50 MHz on points of 1 to 100 MHz: K ln 25
    frequencies = log_points(10)
    power = noise.integrate_power(frequencies, 1e-10 / frequencies, 2e6, 50e6)
    assert power == pytest.approx(1e-10 * math.log(25), rel=1e-9)


def test_trapezoid_where_density_is_zero():
    power = noise.integrate_power([1e6, 3e6], [0.0, 2e-18], 1e6, 3e6)
    assert power == pytest.approx(0.5 * 2e-18 * 2e6)


@pytest.mark.parametrize("frequencies, densities, message", [
    ([1e6], [1e-18], "two points or more"),
    ([1e6, 1e8, 1e7], [1e-18] * 3, "must rise"),
    ([1e8, 1e7, 1e6], [1e-18] * 3, "must rise"),
    ([1e6, 1e6, 1e8], [1e-18] * 3, "must rise"),
    ([1e6, 1e7, 1e8], [1e-18, -1e-18, 1e-18], "negative"),
    ([1e6, 1e7, 1e8], [1e-18, float("nan"), 1e-18], "not finite"),
    ([1e6, 1e7, 1e8], [1e-18, float("inf"), 1e-18], "not finite"),
    ([1e6, 1e7], [1e-18, 1e-18, 1e-18], "one length"),
])
def test_garbled_spectra_fail(frequencies, densities, message):
    with pytest.raises(NoiseError, match=message):
        noise.integrate_power(frequencies, densities, 1e6, 1e7)


@pytest.mark.parametrize("low, high", [(0.99e6, 1e7), (1e6, 1.01e8), (1e7, 1e6)])
def test_band_outside_the_data_fails(low, high):
    with pytest.raises(NoiseError):
        noise.integrate_power([1e6, 1e7, 1e8], [1e-18] * 3, low, high)
