"""Hold the read stage equations against ngspice at one corner."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bomsen import characterise, equations, noise, operating_point, shares
from bomsen.kits import ROOT, BomsenError, corner_header, expand_corners, kit_facts

GAIN_TOLERANCE_DB = 1.0
POLE_TOLERANCE = 0.25
DEVICE_TOLERANCE = 0.30        # in power
TOTAL_TOLERANCE = 0.20         # in power
LONE_SWEEP = "dec 10 1e3 1e9"

# The read stage's instances and nets, by role, as the op bench names them
ROLES = {"M1": "xdut.xm1", "M2": "xdut.xm2", "R2": "xdut.xr2", "C1": "xdut.xc1", "sensor": "rsensor"}
NODES = {"Cp1": "outn", "Cp2": "xdut.d2", "Cp3": "sense"}
GM_INSTANCE = "xdut.xgm"
GM_ROLES = {
    "g_ma": "xma", "g_mb": "xmb", "g_mkpa": "xmkpa", "g_mkpb": "xmkpb", "g_mkna": "xmkna", "g_mknb": "xmknb",
    "g_pa": "xpa", "g_pao": "xpao", "g_pb": "xpb", "g_pbo": "xpbo", "g_nd": "xnd", "g_ndo": "xndo",
}
# The equations hold the noise of M1, M2 and R2 alone, so the total is compared with
# those three shares and the DAC stand-in, R1, M3 and GM stay out of it.
NOISY = ["M1", "M2", "R2"]


class CrosscheckError(BomsenError):
    pass


@dataclass
class Row:
    figure: str
    predicted: float
    simulated: float
    tolerance: str
    ok: bool

    @property
    def comparison(self):
        if self.figure.endswith("_db"):
            return f"{self.predicted - self.simulated:+.2f} dB"
        return f"{self.predicted / self.simulated:.3f}"


# TOLERANCES
def _finite_positive(value, what):
    if not np.isfinite(value) or value <= 0:
        raise CrosscheckError(f"{what} is {value}, not a positive number")


def gain_row(predicted_db, simulated_db):
    if not (np.isfinite(predicted_db) and np.isfinite(simulated_db)):
        raise CrosscheckError(f"gain is not finite: predicted {predicted_db}, ngspice {simulated_db}")
    ok = abs(predicted_db - simulated_db) <= GAIN_TOLERANCE_DB
    return Row("gain_db", predicted_db, simulated_db, f"{GAIN_TOLERANCE_DB:g} dB", ok)


def ratio_row(figure, predicted, simulated, tolerance):
    _finite_positive(predicted, f"predicted {figure}")
    _finite_positive(simulated, f"ngspice's {figure}")
    ok = abs(predicted / simulated - 1) <= tolerance
    return Row(figure, predicted, simulated, f"{tolerance:.0%}", ok)


# POLE CAPACITANCES
def node_capacitance(op, node, floating=()):
    """Capacitance at a node with every other node at AC ground, except the floating
    ones, which are eliminated from the charge equations."""
    nodes = sorted({name for device in op.devices.values() for name in device.nodes.values()})
    if node not in nodes:
        raise CrosscheckError(f"no net {node} in the op bench")
    index = {name: number for number, name in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for device in op.devices.values():
        for (row, column), value in device.capacitance.items():
            matrix[index[device.nodes[row]], index[device.nodes[column]]] += value
    kept = index[node]
    inner = [index[name] for name in floating]
    if not inner:
        return float(matrix[kept, kept])
    coupling = matrix[np.ix_(inner, inner)]
    return float(matrix[kept, kept] - matrix[kept, inner] @ np.linalg.solve(coupling, matrix[inner, kept]))


def gm_inner_nodes(op):
    # GM's own nets float at f high, because its bias currents of a few uA give
    # conductances far below the admittance of their capacitance there.
    prefix = f"{GM_INSTANCE}."
    return sorted({name for device in op.devices.values() for name in device.nodes.values()
                   if name.startswith(prefix)})


def circuit_values(op):
    """Symbol values of the transfer equations from one operating point."""
    m1, m2 = op.device(ROLES["M1"]), op.device(ROLES["M2"])
    values = {
        "R_mr": op.device(ROLES["sensor"])["r"],
        "R_2": op.device(ROLES["R2"])["r"],
        "g_m1": m1["gm"], "g_m2": m2["gm"], "g_mb2": m2["gmb"], "g_ds2": m2["gds"],
        "C_1": op.device(ROLES["C1"]).charge("c0", "c0"),
        "C_gs2": -m2.charge("g", "s"),
        "k": operating_point.BOLTZMANN, "T": op.kelvin,
    }
    for name, instance in GM_ROLES.items():
        values[name] = op.device(f"{GM_INSTANCE}.{instance}")["gm"]
    values["G_m"] = equations.evaluate(equations.transconductance, values)
    floating = gm_inner_nodes(op)
    values["C_p1"] = node_capacitance(op, NODES["Cp1"], floating)
    values["C_p2"] = node_capacitance(op, NODES["Cp2"])
    values["C_p3"] = node_capacitance(op, NODES["Cp3"])
    return values


# LONE DEVICES
def lone_deck(kit, corner, op, roles):
    """Each device alone at its terminal voltages, the drain currents summed into one voltage by a chain of 1 ohm
    transresistances."""
    facts = kit_facts(kit)
    lines = ["* lone devices", corner_header(kit, corner), characterise.LIMITS]
    previous = "0"
    for number, role in enumerate(roles):
        device = op.device(ROLES[role])
        params = " ".join(f"{name}={value}" for name, value in device.params.items())
        lines += [
            f"vg{number} g{number} 0 {op.terminal_voltage(device, 'g', 's'):.9g} ac 1",
            f"vb{number} b{number} 0 {op.terminal_voltage(device, 'b', 's'):.9g}",
            f"vd{number} t{number} 0 {op.terminal_voltage(device, 'd', 's'):.9g}",
            f"vm{number} t{number} d{number} 0",
            f"xl{number} d{number} g{number} 0 b{number} {device.model} {params}",
            f"h{number} s{number} {previous} vm{number} 1",
        ]
        previous = f"s{number}"
    elements = [facts["devices"][op.device(ROLES[role]).model]["element"].format(path=f"xl{number}")
                for number, role in enumerate(roles)]
    control = ["set num_threads=1", f"option {operating_point.TIGHT}", "op"]
    control += [f"print @{element}[{facts['operating_point']['gm']}]" for element in elements]
    control += [f"noise v({previous}) vg0 {LONE_SWEEP} 1", "setplot noise1", "write lone.raw"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n", elements


def fit_drain_noise(frequencies, densities):
    """Thermal level, flicker coefficient and slope of a drain current power density."""
    frequencies, densities = np.asarray(frequencies, float), np.asarray(densities, float)
    if len(frequencies) < 4 or np.any(densities <= 0) or not np.all(np.isfinite(densities)):
        raise CrosscheckError("a lone-device spectrum needs four positive finite points or more")

    def residual(x):
        thermal, flicker, slope = np.exp(x[0]), np.exp(x[1]), x[2]
        return np.log(thermal + flicker / frequencies**slope) - np.log(densities)

    thermal = densities[-1]
    flicker = max(densities[0] - thermal, thermal * 1e-6) * frequencies[0]
    fit = least_squares(residual, [np.log(thermal), np.log(flicker), 1.0],
                        bounds=([-np.inf, -np.inf, 0.5], [np.inf, np.inf, 1.5]))
    worst = float(np.max(np.abs(np.expm1(fit.fun))))
    if worst > 0.05:
        raise CrosscheckError(f"thermal plus flicker noise fits the lone device only within {worst:.1%}")
    return float(np.exp(fit.x[0])), float(np.exp(fit.x[1])), float(fit.x[2])


def noise_traces(path, elements):
    """Frequency and each named element's output noise density from a noise raw file."""
    vectors = noise.read_noise_raw(path)
    totals = noise.element_totals(vectors)
    traces = {name: vectors[name] for name in ("frequency", "onoise_spectrum", "inoise_spectrum")}
    for element in elements:
        if element not in totals:
            raise CrosscheckError(f"{path} lists no output noise of {element}")
        traces[element] = totals[element]
    return traces


def lone_noise(kit, corner, op, workdir):
    """Fitted thermal factor, flicker coefficient and slope of M1 and M2 at their operating points."""
    roles = [role for role in NOISY if role.startswith("M")]
    text, elements = lone_deck(kit, corner, op, roles)
    rundir = Path(workdir) / f"lone_{corner}"
    log = characterise.run_deck(text, rundir, f"lone devices at {corner}", kit)
    gm_name = kit_facts(kit)["operating_point"]["gm"]
    printed = operating_point.parse_prints(log, [f"@{element}[{gm_name}]" for element in elements])
    traces = noise_traces(rundir / "lone.raw", elements)

    fitted = {}
    for role, element in zip(roles, elements):
        gm = op.device(ROLES[role])["gm"]
        alone = printed[f"@{element}[{gm_name}]"]
        if abs(alone / gm - 1) > 0.01:
            raise CrosscheckError(f"{role} alone has gm {alone:.4g} S against {gm:.4g} S in the circuit")
        density = traces[element] ** 2
        thermal, flicker, slope = fit_drain_noise(traces["frequency"], density)
        fitted[role] = {"gamma": thermal / (4 * operating_point.BOLTZMANN * op.kelvin * gm),
                        "flicker": flicker, "slope": slope}
    return fitted


# CIRCUIT NOISE
def device_elements(kit, op, role):
    device = op.device(ROLES[role])
    facts = kit_facts(kit)["devices"][device.model]
    if "element" in facts:
        return [facts["element"].format(path=device.path)]
    return [element.format(path=device.path) for element in facts["resistors"]]


def simulated_noise(kit, corner, op, workdir):
    """Input-referred power density of M1, M2 and R2 from ngspice's output-referred list."""
    rundir = Path(workdir) / f"noise_{corner}"
    characterise.run_deck(shares.noise_deck(kit, corner), rundir, f"noise at {corner}", kit)
    elements = {role: device_elements(kit, op, role) for role in NOISY}
    traces = noise_traces(rundir / "noise.raw", [name for names in elements.values() for name in names])
    gain = traces["onoise_spectrum"] / traces["inoise_spectrum"]
    densities = {role: sum(traces[element] ** 2 for element in names) / gain**2
                 for role, names in elements.items()}
    return traces["frequency"], densities


# CROSSCHECK
def run(kit, corner, workdir):
    workdir = Path(workdir)
    op = operating_point.run(kit, corner, workdir)
    values = circuit_values(op)
    ac = characterise.run_bench(kit, "ac", corner, workdir)
    for role, fit in lone_noise(kit, corner, op, workdir).items():
        number = role[1:]
        values[f"Gamma_{number}"] = fit["gamma"]
        values[f"K_{number}"] = fit["flicker"]
        values[f"b_{number}"] = fit["slope"]
    frequencies, simulated = simulated_noise(kit, corner, op, workdir)

    rows = [
        gain_row(20 * np.log10(equations.evaluate(equations.midband_gain, values)), ac["gain_db"]),
        ratio_row("f_low_khz", equations.evaluate(equations.low_pole, values) / (2 * np.pi) / 1e3,
                  ac["f_low_khz"], POLE_TOLERANCE),
        ratio_row("f_high_mhz", equations.high_cutoff(values) / 1e6, ac["f_high_mhz"], POLE_TOLERANCE),
    ]
    predicted_total = simulated_total = 0.0
    for role in NOISY:
        predicted = noise.integrate_power(frequencies, equations.spectrum(equations.input_noise[role], values, frequencies),
                                          *noise.BAND_HZ)
        simulated_power = noise.integrate_power(frequencies, simulated[role], *noise.BAND_HZ)
        rows.append(ratio_row(f"noise_{role}_uv2", predicted * 1e12, simulated_power * 1e12, DEVICE_TOLERANCE))
        predicted_total += predicted
        simulated_total += simulated_power
    rows.append(ratio_row("noise_M1_M2_R2_uv2", predicted_total * 1e12, simulated_total * 1e12, TOTAL_TOLERANCE))
    return rows, values


def table(kit, corner, rows):
    lines = [f"{'figure':<22}{'predicted':>12}{'ngspice':>12}{'ratio':>11}{'tolerance':>11}  verdict"]
    for row in rows:
        verdict = "ok" if row.ok else "outside tolerance"
        lines.append(f"{row.figure:<22}{row.predicted:>12.4g}{row.simulated:>12.4g}{row.comparison:>11}"
                     f"{row.tolerance:>11}  {verdict}")
    return "\n".join(f"{kit} {corner} {line}" for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen crosscheck", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", action="append", help="default tt; 'crossings' runs the kit's crossings")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crosscheck"))
    args = parser.parse_args(argv)

    misses = []
    try:
        for corner in expand_corners(args.kit, args.corner or ["tt"]):
            rows, _ = run(args.kit, corner, Path(args.workdir) / args.kit)
            print(table(args.kit, corner, rows))
            misses += [f"{corner} {row.figure}" for row in rows if not row.ok]
    except BomsenError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    if misses:
        print(f"crosscheck: outside tolerance: {', '.join(misses)}")
        return 1
    print("crosscheck: every prediction within tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
