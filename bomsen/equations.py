"""The read stage equations of the preamplifier thesis, in sympy.

Equation numbers are those of "Development of a CMOS Preamplifier for Single Ended
Magnetoresistive Heads" (sections 4, 6.2 and 6.3). Where the tool departs from the
thesis, the thesis form stays beside it under THESIS, for the crosscheck to print.
"""

import numpy as np
import sympy as sp
from scipy.optimize import brentq

# SYMBOLS
s, f = sp.symbols("s f")
Rmr, R2 = sp.symbols("R_mr R_2", positive=True)
gm1, gmb1, gds1 = sp.symbols("g_m1 g_mb1 g_ds1", positive=True)
gm2, gmb2, gds2 = sp.symbols("g_m2 g_mb2 g_ds2", positive=True)
Cp1, Cp2, Cp3 = sp.symbols("C_p1 C_p2 C_p3", positive=True)
Gm, C1, Cgs2, Cgd2, Cgate = sp.symbols("G_m C_1 C_gs2 C_gd2 C_g", positive=True)
k, T = sp.symbols("k T", positive=True)
gamma1, gamma2 = sp.symbols("Gamma_1 Gamma_2", positive=True)
flicker1, flicker2 = sp.symbols("K_1 K_2", nonnegative=True)
slope1, slope2 = sp.symbols("b_1 b_2", positive=True)

# M2's body sits at VSS while its source moves with SENSE, so the source sees
# gm2 + gmb2 wherever the thesis writes gm2 at that node.
gm_source2 = gm2 + gmb2

# TRANSFER
# Equation 5
midband_gain = R2 / (Rmr + 1 / gm_source2)

# Equation 6. GM also charges the gate capacitance of M2 together with C1.
low_pole = Gm * R2 * gm2 / ((C1 + Cgs2) * (1 + gm_source2 * Rmr))

# Equation 8. The pole capacitances hold the bench's loads (outputs, SENSE and GM's
# input), which set f high far more than the devices alone.
p1 = gm1 / Cp2
p2 = (1 / Rmr + gm_source2) / Cp3
p3 = 1 / (R2 * Cp1)


# Equation 7
def _high_transfer(transconductance, poles):
    first, second, third = poles
    return gm1 * transconductance / (Rmr * Cp1 * Cp2 * Cp3) / ((s + first) * (s + second) * (s + third))


high_transfer = _high_transfer(gm_source2, (p1, p2, p3))

# NOISE
# Section 4, with the thermal factor Gamma (gamma·g_do/gm) and the flicker coefficient
# K and slope b fitted from a noise run of each device alone at its operating point,
# because g_do has no source in the operating point and short channels break 2/3.
drain_noise_m1 = 4 * k * T * gamma1 * gm1 + flicker1 / f**slope1
drain_noise_m2 = 4 * k * T * gamma2 * gm2 + flicker2 / f**slope2

# Equation 11, with gm2 + gmb2 at the source
gm2_eff = gm2 / (1 + gm_source2 * Rmr)

# Equation 14 takes the node at M2's drain as a whole. Three changes from the thesis:
# - M2's gate is held only by C1 and its own capacitance above the low pole, so it
#   follows the drain through Cgd2, and M2 adds gm2·Cgd2/C_g to its output conductance.
#   On the SKY130 block that nearly doubles the conductance of the degenerated ro2.
# - The whole capacitance at the drain of M2 (Cdb2, Cgd2, Cgs1, Csb1, as C_p2) sits in
#   parallel, and above about 40 MHz it, not ro2, sets how much of M1's noise gets out.
# - M1's source sees gm1 + gmb1 + gds1, and its drain load adds gds1·R2, because a
#   0.15 um M1 has gm1/gds1 near 12.
drain_conductance2 = (gds2 + gm2 * Cgd2 / Cgate) / (1 + (gm_source2 + gds2) * Rmr)
drain_susceptance2 = 2 * sp.pi * f * Cp2
_source1 = (gm1 + gmb1 + gds1) / (drain_conductance2**2 + drain_susceptance2**2)
# |gm1_eff / gm1|² as the real and imaginary parts of 1 + gds1·R2 + (gm1 + gmb1 + gds1)·Z
m1_fraction = 1 / ((1 + gds1 * R2 + _source1 * drain_conductance2) ** 2 + (_source1 * drain_susceptance2) ** 2)

# Equation 9: each source through its own effective transconductance to the output current
output_current_m1 = m1_fraction * drain_noise_m1
output_current_m2 = (gm2_eff / gm2) ** 2 * drain_noise_m2
output_current_r2 = 4 * k * T / R2

# Equations 15 and 18 refer the output current by Rmr². We refer it by the square of
# the equation 5 gain, (Rmr + 1/(gm2 + gmb2))², which is what a voltage at the sensor sees.
referral = (Rmr + 1 / gm_source2) ** 2
input_noise = {
    "M1": output_current_m1 * referral,
    "M2": output_current_m2 * referral,
    "R2": output_current_r2 * referral,
}

# THESIS FORMS
# The same symbols in the thesis's own expressions, the fitted drain noise kept
_thesis_gm1_eff = gm1 / (1 + gm1 / gds2 * (1 + Rmr * gm2))
_thesis_gm2_eff = gm2 / (1 + gm2 * Rmr)
THESIS = {
    "midband_gain": R2 / (Rmr + 1 / gm2),
    "low_pole": Gm * R2 / (C1 * (Rmr + 1 / gm2)),
    "poles": (gm1 / Cp2, (1 / Rmr + gm2) / Cp3, 1 / (R2 * Cp1)),
    "input_noise": {
        "M1": (_thesis_gm1_eff / gm1) ** 2 * drain_noise_m1 * Rmr**2,
        "M2": (_thesis_gm2_eff / gm2) ** 2 * drain_noise_m2 * Rmr**2,
        "R2": output_current_r2 * Rmr**2,
    },
}
thesis_high_transfer = _high_transfer(gm2, THESIS["poles"])
# GM
gm_a, gm_b, gm_kpa, gm_kpb, gm_kna, gm_knb = sp.symbols("g_ma g_mb g_mkpa g_mkpb g_mkna g_mknb", positive=True)
gm_pa, gm_pao, gm_pb, gm_pbo, gm_nd, gm_ndo = sp.symbols("g_pa g_pao g_pb g_pbo g_nd g_ndo", positive=True)


def _pair_share(small, large):
    return small * large / (small + large)


# GM's input pair times its mirror ratio, as in the thesis (section 6.1). Our GM also
# has two start-up pairs of 1 against 31 units, whose small devices conduct at balance
# and add their gm, degenerated by the large device, to the mirror inputs.
transconductance = (gm_pao / gm_pa) * (gm_a / 2 + _pair_share(gm_kpa, gm_kpb)) \
    + (gm_pbo / gm_pb) * (gm_ndo / gm_nd) * (gm_b / 2 + _pair_share(gm_knb, gm_kna))


# EVALUATION
def evaluate(expression, values):
    """A number from an expression, with every symbol given."""
    missing = sorted(str(symbol) for symbol in expression.free_symbols if str(symbol) not in values)
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return float(expression.subs({symbol: values[str(symbol)] for symbol in expression.free_symbols}))


def high_cutoff(values, thesis=False):
    """The -3 dB frequency of equation 7 as a whole, in Hz, in the tool's form or the thesis's."""
    expression, poles = (thesis_high_transfer, THESIS["poles"]) if thesis else (high_transfer, (p1, p2, p3))
    transfer = sp.lambdify(s, expression.subs({symbol: values[str(symbol)] for symbol in expression.free_symbols
                                               if symbol != s}))
    midband = abs(transfer(0))
    slowest = min(evaluate(pole, values) for pole in poles) / (2 * np.pi)

    def excess(frequency):
        return abs(transfer(2j * np.pi * frequency)) - midband / np.sqrt(2)

    return brentq(excess, slowest / 10, slowest * 10, xtol=1e-3, rtol=1e-9)


def spectrum(expression, values, frequencies):
    """An expression of f evaluated at each frequency."""
    bound = expression.subs({symbol: values[str(symbol)] for symbol in expression.free_symbols if symbol != f})
    return np.asarray(sp.lambdify(f, bound, "numpy")(np.asarray(frequencies, dtype=float)), dtype=float) \
        * np.ones(len(frequencies))
