"""The thesis equations on a candidate's sizes, from the gm/Id tables, ahead of any simulation."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bomsen import batch, characterise, check, crosscheck, equations, netlist, noise, operating_point, shares, tables
from bomsen.kits import BomsenError, corner_point, kit_facts

# The equations agree with ngspice within the crosscheck's tolerances, so a candidate is
# rejected only when its prediction misses a row by more than that. f low is given twice
# the pole tolerance because GM's transconductance is scaled from the start point by its
# bias resistor, which holds for a constant-gm reference only to first order. The input
# noise is held in power, as the crosscheck holds the noise.
TOLERANCE = {"gain_db": ("db", crosscheck.GAIN_TOLERANCE_DB),
             "f_high_mhz": ("relative", crosscheck.POLE_TOLERANCE),
             "f_low_khz": ("relative", 2 * crosscheck.POLE_TOLERANCE),
             "settle_us": ("relative", 2 * crosscheck.POLE_TOLERANCE),
             "input_uv": ("power", crosscheck.TOTAL_TOLERANCE)}
STACK_TOLERANCE_V = 0.030     # the tables hold v(DSAT) at one v(DS)
HEADROOM_V = 0.050
SUPPLY_DROP_V = 0.030
NON_PHYSICAL = 10.0           # as large a miss as a candidate that fails in ngspice
# Symbol values that must be finite and above zero, with their units
POSITIVE = {"C_p1": "F", "C_p2": "F", "C_p3": "F", "C_1": "F", "C_gs2": "F", "C_gd2": "F", "C_g": "F",
            "g_m1": "S", "g_mb1": "S", "g_ds1": "S", "g_m2": "S", "g_mb2": "S", "g_ds2": "S", "G_m": "S",
            "R_2": "ohm", "R_mr": "ohm"}

RESISTOR = "R2"
TRANSISTORS = ("M1", "M2")
BIAS_RESISTOR = "gm.RB"
DAC_STEP = 0.5               # of the DAC current in the second noise run
OUTP = "outp"
R1_UNITS = "xdut.xr1"
GM_DEVICES = "xdut.xgm."


class ScreenError(BomsenError):
    pass


@dataclass
class Prediction:
    figures: dict                       # gain_db, f_high_mhz, f_low_khz, settle_us, input_uv
    stack_v: float                      # v(DS) of M1 and M2 less their v(DSAT) and 50 mV each
    values: dict = field(default_factory=dict)
    unphysical: str = ""                # why the arithmetic gave no physical circuit


@dataclass
class NoiseBase:
    """The start point's noise at one corner from ngspice, each output power density kept
    with the group that decides how it moves with the sizes."""
    frequencies: np.ndarray
    gain: np.ndarray                    # output over input density
    devices: dict                       # M1, M2, R2
    dac: np.ndarray                     # the DAC stand-in
    dac_exponent: np.ndarray            # of the DAC current, by which the stand-in's noise goes
    r1: np.ndarray
    gm: np.ndarray
    rest: np.ndarray
    fits: dict                          # Gamma, K and b of M1 and M2, fitted alone
    r1_ohm: float
    outp_farad: float
    reference: dict = field(default_factory=dict)   # the screen's values at the start sizes


@dataclass
class Base:
    """The start point at one corner: its operating point values, sizes and sensor, and
    its settling time from the startup bench with the low pole predicted for it."""
    corner: str
    values: dict
    sizes: dict
    sensor_capacitance: float
    bias: float
    settle_us: float | None = None
    f_low_khz: float | None = None
    op: object = field(default=None, repr=False)
    noise: NoiseBase | None = field(default=None, repr=False)


# DEVICES
def _width(sizes, name):
    return sizes[f"{name}.W"] * sizes[f"{name}.mult"]


def _device(table, model, sizes, name, current):
    width = _width(sizes, name)
    length = sizes[f"{name}.L"]
    density = current / width
    look = lambda quantity: table.lookup(model, quantity, density, length)    # noqa: E731
    return {
        "gm": look("gm_id") * current, "gmb": look("gmb_id") * current, "gds": look("gds_id") * current,
        "vdsat": look("vdsat"),
        "cgs": look("cgs_w") * width, "cgd": look("cgd_w") * width,
        "cdb": look("cdb_w") * width, "csb": look("csb_w") * width,
    }


def base_point(kit, corner, sizes, bias, sensor_capacitance, workdir):
    """One op of the start point, run once per corner and search."""
    try:
        op = operating_point.run(kit, corner, workdir)
        values = crosscheck.circuit_values(op)
    except BomsenError as error:
        raise ScreenError(f"{corner}: the start point's op failed: {error}") from None
    return Base(corner, values, dict(sizes), sensor_capacitance, bias, op=op)


# PREDICTION
def circuit(table, base, models, sizes, bias, sensor):
    """Symbol values of the equations for a candidate.

    The pole capacitances are the start point's, less the start devices' share from the
    tables and plus the candidate's, so that the bench loads and GM's input stay in them."""
    resistor = table.unit(models[RESISTOR])
    capacitor = table.unit(models["C1"])
    old = {name: _device(table, models[name], base.sizes, name, base.bias) for name in TRANSISTORS}
    new = {name: _device(table, models[name], sizes, name, bias) for name in TRANSISTORS}

    def change(name, *parts):
        return sum(new[name][part] - old[name][part] for part in parts)

    # Each resistor unit has half its substrate capacitance at either end
    outn_units = sizes[f"{RESISTOR}.mult"] - base.sizes[f"{RESISTOR}.mult"]
    values = dict(base.values)
    values.update({
        "R_mr": sensor["resistance"],
        "R_2": resistor["r"] / sizes[f"{RESISTOR}.mult"],
        "g_m1": new["M1"]["gm"], "g_mb1": new["M1"]["gmb"], "g_ds1": new["M1"]["gds"],
        "g_m2": new["M2"]["gm"], "g_mb2": new["M2"]["gmb"], "g_ds2": new["M2"]["gds"],
        "C_1": capacitor["c"] * sizes["C1.MF"],
        "C_gs2": new["M2"]["cgs"], "C_gd2": new["M2"]["cgd"],
        "C_g": base.values["C_g"] + capacitor["c"] * (sizes["C1.MF"] - base.sizes["C1.MF"])
        + change("M2", "cgs", "cgd"),
        "G_m": base.values["G_m"] * base.sizes[f"{BIAS_RESISTOR}.L"] / sizes[f"{BIAS_RESISTOR}.L"],
        "C_p1": base.values["C_p1"] + change("M1", "cgd", "cdb") + outn_units * resistor["c_substrate"] / 2,
        "C_p2": base.values["C_p2"] + change("M1", "cgs", "csb") + change("M2", "cgd", "cdb"),
        "C_p3": base.values["C_p3"] + change("M2", "cgs", "csb") + sensor["capacitance"] - base.sensor_capacitance,
    })
    return values, new


def unphysical(values):
    """What keeps a set of symbol values from being a circuit, or an empty string."""
    for name, unit in POSITIVE.items():
        value = values[name]
        if not (math.isfinite(value) and value > 0):
            return f"{name} came out at {value:.3g} {unit}"
    return ""


def predict(kit, table, base, models, sizes, bias, sensor):
    """Gain, both poles, the input noise when the base holds the start point's noise, and the
    M1 and M2 stack of a candidate at the base's corner. A candidate whose arithmetic gives
    no physical circuit comes back with the reason and no figures."""
    values, new = circuit(table, base, models, sizes, bias, sensor)
    reason = unphysical(values)
    if reason:
        return Prediction({}, math.nan, values, reason)

    supply = corner_point(kit, base.corner)["vdd"] - SUPPLY_DROP_V
    stack = supply - bias * (values["R_2"] + values["R_mr"]) \
        - new["M1"]["vdsat"] - new["M2"]["vdsat"] - 2 * HEADROOM_V
    figures = {
        "gain_db": 20 * math.log10(equations.evaluate(equations.midband_gain, values)),
        "f_high_mhz": equations.high_cutoff(values) / 1e6,
        "f_low_khz": equations.evaluate(equations.low_pole, values) / (2 * math.pi) / 1e3,
    }
    # GM slews C1 and then settles with the low pole, and its start-up boost scales with
    # its bias, so both parts of the start-up time go as one over the low pole.
    if base.settle_us is not None and base.f_low_khz is not None:
        figures["settle_us"] = base.settle_us * base.f_low_khz / figures["f_low_khz"]
    if base.noise is not None:
        figures["input_uv"] = input_uv(table, base.noise, values, sizes, bias)
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken or not math.isfinite(stack):
        return Prediction({}, math.nan, values, f"{', '.join(broken) or 'the stack'} came out not finite")
    return Prediction(figures, stack, values)


def calibrate(kit, table, base, models, sensor, settle_us):
    """The base with its measured settling time and the low pole that the screen predicts for it."""
    prediction = predict(kit, table, base, models, base.sizes, base.bias, sensor)
    if prediction.unphysical:
        raise ScreenError(f"{base.corner}: the start point itself gives {prediction.unphysical}")
    base.f_low_khz = prediction.figures["f_low_khz"]
    base.settle_us = settle_us
    return base


# NOISE
def _noise_values(values, fits, reference):
    """Symbol values of the noise equations. Each flicker coefficient is the fitted one moved
    with gm squared over the gate area, as the input-referred flicker of a MOS goes."""
    found = dict(values)
    for number in ("1", "2"):
        fit = fits[f"M{number}"]
        found[f"Gamma_{number}"] = fit["gamma"]
        found[f"b_{number}"] = fit["slope"]
        found[f"K_{number}"] = fit["flicker"] * (values[f"g_m{number}"] / reference[f"g_m{number}"]) ** 2 \
            * reference[f"W_{number}"] / values[f"W_{number}"]
    return found


def _outp_impedance(frequencies, resistance, capacitance):
    """|Z|^2 of R1 and the capacitance at OUTP, into which the DAC current works."""
    return resistance**2 / (1 + (2 * math.pi * frequencies * resistance * capacitance) ** 2)


def input_uv(table, base_noise, values, sizes, bias):
    """Input noise over the band, from the start point's noise moved group by group.

    - M1, M2 and R2 by the ratio of the equations at the candidate and at the start point.
    - The DAC stand-in by the power of the DAC current that its second noise run gave, through
      R1 and the capacitance at OUTP.
    - R1 as a current of 4kT/R1 through the same impedance.
    - GM as a current into C1 and the gate of M2, which goes as G_m over that capacitance squared.
    - The rest by the midband gain of equation 5 alone, as is every output-side group."""
    reference = base_noise.reference
    frequencies = base_noise.frequencies
    values = {**values, "W_1": _width(sizes, "M1"), "W_2": _width(sizes, "M2")}
    candidate = _noise_values(values, base_noise.fits, reference)
    start = _noise_values(reference, base_noise.fits, reference)
    referral = (equations.evaluate(equations.midband_gain, reference)
                / equations.evaluate(equations.midband_gain, values)) ** 2 / base_noise.gain**2

    # EQUATIONS
    density = np.zeros(len(frequencies))
    for role in crosscheck.NOISY:
        ratio = equations.spectrum(equations.input_noise[role], candidate, frequencies) \
            / equations.spectrum(equations.input_noise[role], start, frequencies)
        density += base_noise.devices[role] / base_noise.gain**2 * ratio

    # OUTP
    resistance = base_noise.r1_ohm * sizes["R1.count"] / reference["R1.count"]
    capacitance = base_noise.outp_farad + (sizes["C2.MF"] - reference["C2.MF"]) * reference["c_unit"]
    impedance = _outp_impedance(frequencies, resistance, capacitance) \
        / _outp_impedance(frequencies, base_noise.r1_ohm, base_noise.outp_farad)
    current = bias / (sizes["R1.count"] * sizes[f"{RESISTOR}.mult"]) / _dac_current(reference)
    density += base_noise.dac * current**base_noise.dac_exponent * impedance * referral
    density += base_noise.r1 * base_noise.r1_ohm / resistance * impedance * referral

    # GM AND THE REST
    def gate(found):
        return found["G_m"] / (found["C_1"] + found["C_gs2"]) ** 2 \
            * (found["g_m2"] / (found["g_m2"] + found["g_mb2"])) ** 2

    density += base_noise.gm / base_noise.gain**2 * gate(values) / gate(reference)
    density += base_noise.rest * referral
    return math.sqrt(noise.integrate_power(frequencies, density, *noise.BAND_HZ)) * 1e6


def _dac_current(sizes):
    return sizes["bias"] / (sizes["R1.count"] * sizes[f"{RESISTOR}.mult"])


def _noise_densities(kit, corner, rundir, dac_scale=1.0):
    """Output noise density of every device from the noise bench, the DAC current scaled."""
    text = shares.noise_deck(kit, corner)
    if dac_scale != 1.0:
        def scaled(match):
            return f"{match.group(1)}{batch.spice_number(match.group(2)) * dac_scale:.9g}"
        text, count = re.subn(r"^(\.param\s.*\bidac_set=)(\S+)", scaled, text, flags=re.M | re.I)
        if count != 1:
            raise ScreenError(f"the noise bench sets idac_set {count} times, not once")
    characterise.run_deck(text, rundir, f"noise at {corner}", kit)
    vectors = noise.read_noise_raw(Path(rundir) / "noise.raw")
    densities = noise.group_devices(noise.element_totals(vectors), kit_facts(kit)["devices"])
    noise.shares(vectors["frequency"], densities, vectors["onoise_spectrum"])
    return vectors["frequency"], vectors["onoise_spectrum"] / vectors["inoise_spectrum"], densities


def calibrate_noise(kit, table, base, models, sensor, workdir):
    """The base with the start point's noise: M1 and M2 fitted alone, one noise run of the
    bench split by device, and a second one with the DAC current halved, which gives the
    power of the DAC current by which the stand-in's noise goes."""
    corner, op = base.corner, base.op
    if op is None:
        raise ScreenError(f"{corner}: the base holds no operating point to fit the noise on")
    workdir = Path(workdir)
    try:
        fits = crosscheck.lone_noise(kit, corner, op, workdir)
        frequencies, gain, densities = _noise_densities(kit, corner, workdir / f"noise_{corner}")
        _, _, halved = _noise_densities(kit, corner, workdir / f"noise_dac_{corner}", DAC_STEP)
        roles = {role: crosscheck.ROLES[role] for role in crosscheck.NOISY}
        missing = [path for path in [*roles.values(), *check.STAND_IN] if path not in densities or path not in halved]
        if missing:
            raise ScreenError(f"the noise run lists no noise of {', '.join(missing)}")
        groups = {"r1": [], "gm": [], "rest": []}
        for path, density in densities.items():
            if path in roles.values() or path in check.STAND_IN:
                continue
            group = "r1" if path.startswith(R1_UNITS) else "gm" if path.startswith(GM_DEVICES) else "rest"
            groups[group].append(density)
        dac = sum(densities[path] for path in check.STAND_IN)
        exponent = np.log(sum(halved[path] for path in check.STAND_IN) / dac) / math.log(DAC_STEP)
        r1_ohm = sum(device["r"] for path, device in op.devices.items() if path.startswith(R1_UNITS))
        outp_farad = crosscheck.node_capacitance(op, OUTP, crosscheck.gm_inner_nodes(op))
    except BomsenError as error:
        raise ScreenError(f"{corner}: the start point's noise calibration failed: {error}") from None
    if not np.all(np.isfinite(exponent)):
        raise ScreenError(f"{corner}: the DAC stand-in's noise gives no power of its current")

    r1, gm, rest = (sum(groups[name], np.zeros(len(frequencies))) for name in ("r1", "gm", "rest"))
    base.noise = NoiseBase(frequencies, gain, {role: densities[path] for role, path in roles.items()}, dac, exponent,
                           r1, gm, rest, fits, r1_ohm, outp_farad)
    reference, _ = circuit(table, base, models, base.sizes, base.bias, sensor)
    reference.update({"W_1": _width(base.sizes, "M1"), "W_2": _width(base.sizes, "M2"), "bias": base.bias,
                      "R1.count": base.sizes["R1.count"], f"{RESISTOR}.mult": base.sizes[f"{RESISTOR}.mult"],
                      "C2.MF": base.sizes["C2.MF"],
                      "c_unit": table.unit(models["C1"])["c"]})      # C2 is drawn in C1's unit
    base.noise.reference = reference
    return base


# VERDICT
@dataclass
class Miss:
    reason: str
    amount: float             # beyond the tolerance, in units of the limit (the stack in units of 0.1 V)
    kind: str = ""


def misses(prediction, rows):
    """Rows whose figure the screen predicts and misses by more than its tolerance, a stack
    that cannot hold M1 and M2 in saturation, and a prediction that is no circuit."""
    if prediction.unphysical:
        return [Miss(f"non-physical: {prediction.unphysical}", NON_PHYSICAL, "non-physical")]
    found = []
    if prediction.stack_v < -STACK_TOLERANCE_V:
        found.append(Miss(f"M1 and M2 stack short by {-prediction.stack_v * 1e3:.0f} mV",
                          (-prediction.stack_v - STACK_TOLERANCE_V) / 0.1, "stack"))
    for row in rows:
        if row.figure not in TOLERANCE or row.figure not in prediction.figures:
            continue
        kind, tolerance = TOLERANCE[row.figure]
        value = prediction.figures[row.figure]
        # The most favourable true value on either side, low limit first
        if kind == "db":
            best = (value + tolerance, value - tolerance)
        elif kind == "power":
            best = (value / math.sqrt(1 - tolerance), value / math.sqrt(1 + tolerance))
        else:
            best = (value * (1 + tolerance), value / (1 + tolerance))
        if row.low is not None and best[0] < row.low:
            found.append(Miss(f"{row.figure} {value:.4g} against {row.low:.4g} or more",
                              (row.low - best[0]) / max(abs(row.low), 1.0), row.figure))
        if row.high is not None and best[1] > row.high:
            found.append(Miss(f"{row.figure} {value:.4g} against {row.high:.4g} or less",
                              (best[1] - row.high) / max(abs(row.high), 1.0), row.figure))
    return found


def models_of(kit, text):
    """The kit subcircuit of each screened device, from the op bench."""
    paths = {"M1": "xdut.xm1", "M2": "xdut.xm2", RESISTOR: "xdut.xr2", "C1": "xdut.xc1"}
    leaves = {leaf.path: leaf.model for leaf in netlist.flatten(text, kit)}
    missing = [path for path in paths.values() if path not in leaves]
    if missing:
        raise ScreenError(f"the op bench lacks {', '.join(missing)}")
    known = kit_facts(kit)["devices"]
    for name, path in paths.items():
        if leaves[path] not in known:
            raise ScreenError(f"{path} is {leaves[path]}, not a device of {kit}")
    return {name: leaves[path] for name, path in paths.items()}


# SCREEN
def corner_table(kit, corner, models, folder=None):
    """The gm/Id table of one corner, holding every device that the screen looks up."""
    try:
        table = tables.build(kit, corner, folder)
        for name in TRANSISTORS:
            table.lengths(models[name])
        for name in (RESISTOR, "C1"):
            table.unit(models[name])
    except tables.TableError as error:
        raise ScreenError(f"{corner}: no usable gm/Id table: {error}") from None
    return table


def settling_time(settle, corner):
    """The start point's settling time at a corner, as its startup bench gave it."""
    value = settle.get(corner)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise ScreenError(f"{corner}: the start point's startup bench gave no settling time ({value!r})")
    return float(value)


class Screen:
    """The equations on the gm/Id tables at each corner, about the start point's operating point."""

    def __init__(self, kit, corners, start_sizes, start_bias, bench_sensor, settle, workdir, tables_folder=None):
        deck = kit_facts(kit)["benches"] / "op.spice"
        if not deck.is_file():
            raise ScreenError(f"bench deck {deck} not found: run make build first")
        settle = {corner: settling_time(settle, corner) for corner in corners}
        self.kit = kit
        self.models = models_of(kit, deck.read_text())
        self.tables = {corner: corner_table(kit, corner, self.models, tables_folder) for corner in corners}
        self.bases = {}
        folder = Path(workdir) / "screen"
        for corner in corners:
            base = base_point(kit, corner, start_sizes, start_bias, bench_sensor["capacitance"], folder)
            calibrate(kit, self.tables[corner], base, self.models, bench_sensor, settle[corner])
            self.bases[corner] = calibrate_noise(kit, self.tables[corner], base, self.models, bench_sensor, folder)
        self.start_sizes = start_sizes

    def misses(self, candidate, bias, sensor, rows):
        """The screen's misses of a candidate at every corner, each reason led by its corner.
        A lookup outside a table stops the search."""
        sizes = {**self.start_sizes, **{key: value for key, value in candidate.items() if key in self.start_sizes}}
        found = []
        for corner, base in self.bases.items():
            try:
                prediction = predict(self.kit, self.tables[corner], base, self.models, sizes, bias, sensor)
            except tables.TableError as error:
                raise ScreenError(f"{corner}: {error}") from None
            applying = [row for row in rows if not row.stretch and corner in (row.corners or [corner])]
            found += [Miss(f"{corner}: {miss.reason}", miss.amount, miss.kind) for miss in misses(prediction, applying)]
        return found
