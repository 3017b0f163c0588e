import math

import pytest

from bomsen import equations

# The block's operating point at tt as the op bench printed it (candidate 323), rounded
POINT = {
    "R_mr": 30.0, "R_2": 200.9, "k": 1.380649e-23, "T": 300.15,
    "g_m1": 40.05e-3, "g_mb1": 3.965e-3, "g_ds1": 3.281e-3,
    "g_m2": 51.50e-3, "g_mb2": 10.53e-3, "g_ds2": 0.5039e-3,
    "C_p2": 0.7770e-12, "C_gd2": 0.3516e-12, "C_g": 51.52e-12,
    "G_m": 10.11e-6, "C_1": 47.27e-12, "C_gs2": 3.520e-12,
    "Gamma_1": 1.287, "Gamma_2": 1.825, "K_1": 0.0, "K_2": 0.0, "b_1": 0.84, "b_2": 0.84,
}
FOUR_KT = 4 * 1.380649e-23 * 300.15          # 1.65761e-20 J


def at(expression, frequency, values=POINT):
    return equations.spectrum(expression, values, [frequency])[0]


# TRANSFER
def test_midband_gain_by_hand():
    # 200.9 / (30 + 1 / (0.05150 + 0.01053)) = 200.9 / 46.1212 = 4.35591
    assert equations.evaluate(equations.midband_gain, POINT) == pytest.approx(4.35591, rel=1e-5, abs=0)
    # the thesis form, 200.9 / (30 + 1 / 0.05150) = 200.9 / 49.4175 = 4.06536
    assert equations.evaluate(equations.THESIS["midband_gain"], POINT) == pytest.approx(4.06536, rel=1e-5, abs=0)


def test_low_pole_by_hand():
    # 10.11e-6 * 200.9 * 0.05150 / (50.79e-12 * (1 + 0.06203 * 30)) = 1.04602e-4 / 1.45305e-10
    # = 7.19876e5 rad/s, or 114.572 kHz
    pole = equations.evaluate(equations.low_pole, POINT)
    assert pole / (2 * math.pi) == pytest.approx(114.572e3, rel=1e-4, abs=0)
    # the thesis form, 10.11e-6 * 200.9 / (47.27e-12 * 49.4175) = 8.69491e5 rad/s, or 138.384 kHz
    thesis = equations.evaluate(equations.THESIS["low_pole"], POINT)
    assert thesis / (2 * math.pi) == pytest.approx(138.384e3, rel=1e-4, abs=0)


def test_three_equal_poles():
    # With p1 = p2 = p3 = p, |A| falls by 3 dB at p * sqrt(2^(1/3) - 1) = 0.50980 p
    pole = 1e10
    values = {"R_mr": 30.0, "R_2": 1.0 / (pole * 1e-12), "C_p1": 1e-12, "C_p3": 1e-12, "C_p2": 1e-12,
              "g_m1": pole * 1e-12, "g_mb2": 2e-3, "g_m2": pole * 1e-12 - 1 / 30.0 - 2e-3}
    assert equations.high_cutoff(values) == pytest.approx(0.50980 * pole / (2 * math.pi), rel=1e-4, abs=0)
    # the thesis's p2 leaves gmb2 out, so it sits lower and takes the cutoff down with it
    assert equations.high_cutoff(values, thesis=True) < 0.50980 * pole / (2 * math.pi)


def test_one_pole_dominates():
    values = {"R_mr": 30.0, "R_2": 150.0, "C_p1": 1e-12, "C_p2": 1e-15, "C_p3": 1e-15, "g_m1": 0.05, "g_m2": 0.06,
              "g_mb2": 0.012}
    dominant = 1 / (150.0 * 1e-12) / (2 * math.pi)
    assert equations.high_cutoff(values) == pytest.approx(dominant, rel=1e-3, abs=0)
    assert equations.high_cutoff(values, thesis=True) == pytest.approx(dominant, rel=1e-3, abs=0)


def test_transconductance_symmetric_by_hand():
    # Mirror ratios of 1/4 and pairs of 20 uS with start-up devices of 16 against 496 uS:
    # 0.25 * (10 + 16 * 496 / 512) * 2 = 12.75 uS
    values = {"g_ma": 20e-6, "g_mb": 20e-6, "g_mkpa": 16e-6, "g_mkpb": 496e-6, "g_mkna": 496e-6, "g_mknb": 16e-6,
              "g_pa": 4.0, "g_pao": 1.0, "g_pb": 4.0, "g_pbo": 1.0, "g_nd": 1.0, "g_ndo": 1.0}
    assert equations.evaluate(equations.transconductance, values) == pytest.approx(12.75e-6, rel=1e-9, abs=0)


# NOISE
def test_r2_input_noise_by_hand():
    # 4kT / R2 = 8.25097e-23 A²/Hz, times 46.1212² = 2127.17 ohm² gives 1.75511e-19 V²/Hz,
    # and over 99 MHz 1.73756e-11 V², or 4.1684 uV
    density = at(equations.input_noise["R2"], 1e6)
    assert density == pytest.approx(1.75511e-19, rel=1e-4, abs=0)
    assert math.sqrt(density * 99e6) * 1e6 == pytest.approx(4.1684, rel=1e-4, abs=0)
    # the thesis refers by Rmr² = 900 ohm²: 7.42587e-20 V²/Hz
    assert at(equations.THESIS["input_noise"]["R2"], 1e6) == pytest.approx(7.42587e-20, rel=1e-4, abs=0)


def test_m2_input_noise_by_hand():
    # Degeneration and referral cancel to 1/(gm2 + gmb2)²:
    # 1.65761e-20 * 1.825 * 0.05150 / 0.06203² = 1.55794e-21 / 3.84772e-3 = 4.04900e-19 V²/Hz
    assert at(equations.input_noise["M2"], 1e6) == pytest.approx(4.04900e-19, rel=1e-4, abs=0)
    # the thesis form, 1.55794e-21 / (1 + 0.05150 * 30)² * 30² = 2.16480e-19 V²/Hz
    assert at(equations.THESIS["input_noise"]["M2"], 1e6) == pytest.approx(2.16480e-19, rel=1e-4, abs=0)


def test_m2_flicker_by_hand():
    # K_2 = 1e-15 A² with slope 0.84 at 1 MHz: 1e-15 / 1e6^0.84 = 9.12011e-21 A²/Hz on top of
    # the thermal 1.55794e-21, over 0.06203²
    values = dict(POINT, K_2=1e-15)
    assert at(equations.input_noise["M2"], 1e6, values) == pytest.approx((9.12011e-21 + 1.55794e-21) / 3.84772e-3,
                                                                         rel=1e-4, abs=0)


def test_m1_input_noise_by_hand_below_the_drain_pole():
    # M2's conductance at its drain: (0.5039e-3 + 0.05150 * 0.3516 / 51.52) / (1 + 0.06254 * 30)
    # = 8.55364e-4 / 2.87602 = 2.97413e-4 S, or 3362.3 ohm. The drain current of M1's noise is
    # 1 / (1 + 3.281e-3 * 200.9 + 0.047296 * 3362.3) = 1 / 160.684 of its own 4kT * 1.287 * 0.04005
    # = 8.54403e-22 A²/Hz, so the density is 8.54403e-22 * 3.87306e-5 * 2127.17 = 7.03913e-23 V²/Hz at 1 Hz
    assert at(equations.input_noise["M1"], 1.0) == pytest.approx(7.03913e-23, rel=1e-4, abs=0)
    # the thesis form, 1 / (1 + 0.04005 / 0.5039e-3 * (1 + 30 * 0.05150))² * 30²
    # = 8.54403e-22 * 2.42005e-5 * 900 = 1.86093e-23 V²/Hz
    assert at(equations.THESIS["input_noise"]["M1"], 1.0) == pytest.approx(1.86093e-23, rel=1e-4, abs=0)


def test_m1_input_noise_by_hand_at_100_mhz():
    # The drain node's 0.7770 pF gives 4.88203e-4 S at 100 MHz, so Z = 1/(2.97413e-4 + j 4.88203e-4)
    # = 910.08 - j 1493.91 ohm, and 1.65915 + 0.047296 Z = 44.7025 - j 70.6557, of |.|² 6990.54.
    # 8.54403e-22 * 2127.17 / 6990.54 = 2.59988e-22 V²/Hz, 3.7 times the density below the pole
    assert at(equations.input_noise["M1"], 100e6) == pytest.approx(2.59988e-22, rel=1e-4, abs=0)


def test_m1_gate_term_by_hand():
    # With M2's gate held (C_g very large) the drain conductance is 0.5039e-3 / 2.87602 =
    # 1.75207e-4 S, Z = 5707.5 ohm and the fraction 1 / (1.65915 + 0.047296 * 5707.5)² = 1 / 271.600²
    values = dict(POINT, C_g=1.0)
    density = at(equations.input_noise["M1"], 1.0, values)
    assert density == pytest.approx(8.54403e-22 * 2127.17 / 271.600**2, rel=1e-4, abs=0)


# EVALUATION
def test_missing_symbol_fails():
    with pytest.raises(ValueError, match="no value for R_2"):
        equations.evaluate(equations.midband_gain, {"R_mr": 30.0, "g_m2": 0.06, "g_mb2": 0.01})


def test_spectrum_of_a_constant_has_every_point():
    frequencies = [1e6, 1e7, 1e8]
    density = equations.spectrum(equations.input_noise["R2"], POINT, frequencies)
    assert list(density) == pytest.approx([1.75511e-19] * 3, rel=1e-4, abs=0)
