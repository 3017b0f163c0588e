import math

import pytest

from bomsen import equations

# One operating point of M2 and R2 at tt, as the op bench printed it
POINT = {"R_mr": 30.0, "R_2": 150.70, "g_m2": 62.81e-3, "g_mb2": 12.66e-3, "k": 1.380649e-23, "T": 300.15}


def test_midband_gain_by_hand():
    # 150.70 / (30 + 1 / 0.06281) = 150.70 / 45.9210 = 3.28172
    assert equations.evaluate(equations.midband_gain, POINT) == pytest.approx(3.28172, rel=1e-5)


def test_r2_input_noise_by_hand():
    # 4kT = 1.65753e-20 J; 4kT / R2 = 1.09989e-22 A²/Hz; times 45.9210² = 2108.74 ohm²
    # gives 2.31938e-19 V²/Hz, and over 99 MHz 2.29619e-11 V², or 4.7919 uV
    density = equations.evaluate(equations.input_noise["R2"], POINT)
    assert density == pytest.approx(2.31938e-19, rel=1e-5)
    assert math.sqrt(density * 99e6) * 1e6 == pytest.approx(4.7919, rel=1e-4)


def test_low_pole_by_hand():
    values = dict(POINT, G_m=14.39e-6, C_1=43.63e-12, C_gs2=3.752e-12)
    # 14.39e-6 * 150.70 * 0.06281 / (47.382e-12 * (1 + 0.07547 * 30)) = 1.36210e-4 / 1.54657e-10
    # = 8.80726e5 rad/s, or 140.17 kHz
    pole = equations.evaluate(equations.low_pole, values)
    assert pole / (2 * math.pi) == pytest.approx(140.17e3, rel=1e-4)


def test_three_equal_poles():
    # With p1 = p2 = p3 = p, |A| falls by 3 dB at p * sqrt(2^(1/3) - 1) = 0.50980 p
    pole = 1e10
    values = {"R_mr": 30.0, "R_2": 1.0 / (pole * 1e-12), "C_p1": 1e-12, "C_p3": 1e-12, "C_p2": 1e-12,
              "g_m1": pole * 1e-12, "g_m2": pole * 1e-12 - 1 / 30.0}
    assert equations.high_cutoff(values) == pytest.approx(0.50980 * pole / (2 * math.pi), rel=1e-4)


def test_one_pole_dominates():
    values = {"R_mr": 30.0, "R_2": 150.0, "C_p1": 1e-12, "C_p2": 1e-15, "C_p3": 1e-15, "g_m1": 0.05, "g_m2": 0.06}
    dominant = 1 / (150.0 * 1e-12) / (2 * math.pi)
    assert equations.high_cutoff(values) == pytest.approx(dominant, rel=1e-3)


def test_transconductance_symmetric_by_hand():
    # Mirror ratios of 1/4 and pairs of 20 uS with start-up devices of 16 against 496 uS:
    # 0.25 * (10 + 16 * 496 / 512) * 2 = 12.75 uS
    values = {"g_ma": 20e-6, "g_mb": 20e-6, "g_mkpa": 16e-6, "g_mkpb": 496e-6, "g_mkna": 496e-6, "g_mknb": 16e-6,
              "g_pa": 4.0, "g_pao": 1.0, "g_pb": 4.0, "g_pbo": 1.0, "g_nd": 1.0, "g_ndo": 1.0}
    assert equations.evaluate(equations.transconductance, values) == pytest.approx(12.75e-6, rel=1e-9)


def test_missing_symbol_fails():
    with pytest.raises(ValueError, match="no value for R_2"):
        equations.evaluate(equations.midband_gain, {"R_mr": 30.0, "g_m2": 0.06})


def test_spectrum_of_a_constant_has_every_point():
    frequencies = [1e6, 1e7, 1e8]
    density = equations.spectrum(equations.input_noise["R2"], POINT, frequencies)
    assert list(density) == pytest.approx([2.31938e-19] * 3, rel=1e-5)
