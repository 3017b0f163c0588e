"""Hold the read stage equations against ngspice at one corner."""

import argparse
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from bomsen import characterise, equations, netlist, noise, operating_point, schematic, shares
from bomsen.kits import ROOT, BomsenError, corner_header, expand_corners, kit_facts

GAIN_TOLERANCE_DB = 1.0
POLE_TOLERANCE = 0.25
DEVICE_TOLERANCE = 0.30        # in power
TOTAL_TOLERANCE = 0.20         # in power
LONE_SWEEP = "dec 10 1e3 1e9"

# The read stage's instances and nets, by role, as the op bench names them
ROLES = {"M1": "xdut.xm1", "M2": "xdut.xm2", "R2": "xdut.xr2", "C1": "xdut.xc1", "sensor": "rsensor"}
NODES = {"Cp1": "outn", "Cp2": "xdut.d2", "Cp3": "sense", "gate": "xdut.gate"}
GM_INSTANCE = "xdut.xgm"
GM_ROLES = {
    "g_ma": "xma", "g_mb": "xmb", "g_mkpa": "xmkpa", "g_mkpb": "xmkpb", "g_mkna": "xmkna", "g_mknb": "xmknb",
    "g_pa": "xpa", "g_pao": "xpao", "g_pb": "xpb", "g_pbo": "xpbo", "g_nd": "xnd", "g_ndo": "xndo",
}
# The equations hold the noise of M1, M2 and R2 alone, so the total is compared with
# those three shares and the DAC stand-in, R1, M3 and GM stay out of it.
NOISY = ["M1", "M2", "R2"]
BLOCK = "block"
BENCHES = ("op", "ac", "noise")
SIZING_KEYS = ("M1.mult", "M2.mult", "R2.mult", "R1.count", "C1.MF", "C2.MF", "gm.RB.L",
               "bench.idac_set", "bench.nominal_n")


class CrosscheckError(BomsenError):
    pass


@dataclass
class Design:
    """Where the equations' devices and nets sit in a deck, and what stands for GM: its
    devices under an instance, or an ideal G element."""
    roles: dict
    nodes: dict
    gm_instance: str | None = None
    gm_element: str | None = None


BLOCK_DESIGN = Design(ROLES, NODES, gm_instance=GM_INSTANCE)
# A flat feasibility deck (the SG13G2 first cut) names the same parts at its top level
FLAT_DESIGN = Design({"M1": "xm1", "M2": "xm2", "R2": "r2", "C1": "c1", "sensor": "rsensor"},
                     {"Cp1": "outn", "Cp2": "d2", "Cp3": "sense", "gate": "gate"}, gm_element="gloop")


@dataclass
class Row:
    figure: str
    predicted: float
    simulated: float
    tolerance: str
    ok: bool
    thesis: float | None = None         # the thesis form on the same values, not held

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


def gm_inner_nodes(op, design=BLOCK_DESIGN):
    # GM's own nets float at f high, because its bias currents of a few uA give
    # conductances far below the admittance of their capacitance there.
    if design.gm_instance is None:
        return []
    prefix = f"{design.gm_instance}."
    return sorted({name for device in op.devices.values() for name in device.nodes.values()
                   if name.startswith(prefix)})


def gm_prints(design):
    """What the op must print besides the devices: the transconductance of an ideal GM."""
    return [f"@{design.gm_element}[gain]"] if design.gm_element else []


def circuit_values(op, design=BLOCK_DESIGN):
    """Symbol values of the transfer equations from one operating point."""
    roles, nodes = design.roles, design.nodes
    m1, m2 = op.device(roles["M1"]), op.device(roles["M2"])
    c1 = op.device(roles["C1"])
    plate = next(iter(c1.nodes))
    values = {
        "R_mr": op.device(roles["sensor"])["r"],
        "R_2": op.device(roles["R2"])["r"],
        "g_m1": m1["gm"], "g_mb1": m1["gmb"], "g_ds1": m1["gds"],
        "g_m2": m2["gm"], "g_mb2": m2["gmb"], "g_ds2": m2["gds"],
        "C_1": c1.charge(plate, plate),
        "C_gs2": -m2.charge("g", "s"), "C_gd2": -m2.charge("g", "d"),
        "k": operating_point.BOLTZMANN, "T": op.kelvin,
    }
    if design.gm_element:
        values["G_m"] = op.printed[f"@{design.gm_element}[gain]"]
    else:
        for name, instance in GM_ROLES.items():
            values[name] = op.device(f"{design.gm_instance}.{instance}")["gm"]
        values["G_m"] = equations.evaluate(equations.transconductance, values)
    floating = gm_inner_nodes(op, design)
    values["C_p1"] = node_capacitance(op, nodes["Cp1"], floating)
    values["C_p2"] = node_capacitance(op, nodes["Cp2"])
    values["C_p3"] = node_capacitance(op, nodes["Cp3"])
    values["C_g"] = node_capacitance(op, nodes["gate"])
    return values


# LONE DEVICES
def lone_deck(kit, corner, op, roles, design=BLOCK_DESIGN):
    """Each device alone at its terminal voltages, the drain currents summed into one voltage by a chain of 1 ohm
    transresistances. The deck's own parameters come along, for sizes given by name."""
    facts = kit_facts(kit)
    lines = ["* lone devices", corner_header(kit, corner), characterise.LIMITS, *op.parameters]
    previous = "0"
    for number, role in enumerate(roles):
        device = op.device(design.roles[role])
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
    elements = [facts["devices"][op.device(design.roles[role]).model]["element"].format(path=f"xl{number}")
                for number, role in enumerate(roles)]
    control = ["set num_threads=1", f"option {operating_point.TIGHT}", "op"]
    control += [f"print @{element}[gm]" for element in elements]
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


def lone_noise(kit, corner, op, workdir, design=BLOCK_DESIGN):
    """Fitted thermal factor, flicker coefficient and slope of M1 and M2 at their operating points."""
    roles = [role for role in NOISY if role.startswith("M")]
    text, elements = lone_deck(kit, corner, op, roles, design)
    rundir = Path(workdir) / f"lone_{corner}"
    log = characterise.run_deck(text, rundir, f"lone devices at {corner}", kit)
    printed = operating_point.parse_prints(log, [f"@{element}[gm]" for element in elements])
    traces = noise_traces(rundir / "lone.raw", elements)

    fitted = {}
    for role, element in zip(roles, elements):
        gm = op.device(design.roles[role])["gm"]
        alone = printed[f"@{element}[gm]"]
        if abs(alone / gm - 1) > 0.01:
            raise CrosscheckError(f"{role} alone has gm {alone:.4g} S against {gm:.4g} S in the circuit")
        density = traces[element] ** 2
        thermal, flicker, slope = fit_drain_noise(traces["frequency"], density)
        fitted[role] = {"gamma": thermal / (4 * operating_point.BOLTZMANN * op.kelvin * gm),
                        "flicker": flicker, "slope": slope}
    return fitted


# CIRCUIT NOISE
def device_elements(kit, op, path):
    device = op.device(path)
    if device.model in ("r", "c"):
        return [netlist.ngspice_name(device.path)]
    facts = kit_facts(kit)["devices"][device.model]
    if "element" in facts:
        return [facts["element"].format(path=device.path)]
    return [element.format(path=device.path) for element in [*facts.get("resistors", []),
                                                              *facts.get("osdi_resistors", [])]]


def simulated_noise(kit, corner, op, workdir, benches=None, design=BLOCK_DESIGN):
    """Input-referred power density of M1, M2 and R2 from ngspice's output-referred list."""
    rundir = Path(workdir) / f"noise_{corner}"
    characterise.run_deck(shares.noise_deck(kit, corner, benches=benches), rundir, f"noise at {corner}", kit)
    elements = {role: device_elements(kit, op, design.roles[role]) for role in NOISY}
    traces = noise_traces(rundir / "noise.raw", [name for names in elements.values() for name in names])
    gain = traces["onoise_spectrum"] / traces["inoise_spectrum"]
    densities = {role: sum(traces[element] ** 2 for element in names) / gain**2
                 for role, names in elements.items()}
    return traces["frequency"], densities


# CROSSCHECK
def run(kit, corner, workdir, benches=None, design=BLOCK_DESIGN):
    """Rows of every figure at one corner, on the built benches or on another folder of them."""
    workdir = Path(workdir)
    op = operating_point.run(kit, corner, workdir, benches=benches, extra=gm_prints(design))
    values = circuit_values(op, design)
    ac = characterise.run_bench(kit, "ac", corner, workdir, benches=benches)
    for role, fit in lone_noise(kit, corner, op, workdir, design).items():
        number = role[1:]
        values[f"Gamma_{number}"] = fit["gamma"]
        values[f"K_{number}"] = fit["flicker"]
        values[f"b_{number}"] = fit["slope"]
    frequencies, simulated = simulated_noise(kit, corner, op, workdir, benches, design)

    def gain_db(expression):
        return 20 * np.log10(equations.evaluate(expression, values))

    def khz(expression):
        return equations.evaluate(expression, values) / (2 * np.pi) / 1e3

    rows = [
        gain_row(gain_db(equations.midband_gain), ac["gain_db"]),
        ratio_row("f_low_khz", khz(equations.low_pole), ac["f_low_khz"], POLE_TOLERANCE),
        ratio_row("f_high_mhz", equations.high_cutoff(values) / 1e6, ac["f_high_mhz"], POLE_TOLERANCE),
    ]
    thesis = [gain_db(equations.THESIS["midband_gain"]), khz(equations.THESIS["low_pole"]),
              equations.high_cutoff(values, thesis=True) / 1e6]
    for row, value in zip(rows, thesis):
        row.thesis = value

    def power(expression):
        return noise.integrate_power(frequencies, equations.spectrum(expression, values, frequencies),
                                     *noise.BAND_HZ) * 1e12

    totals = {"predicted": 0.0, "simulated": 0.0, "thesis": 0.0}
    for role in NOISY:
        predicted = power(equations.input_noise[role])
        simulated_power = noise.integrate_power(frequencies, simulated[role], *noise.BAND_HZ) * 1e12
        row = ratio_row(f"noise_{role}_uv2", predicted, simulated_power, DEVICE_TOLERANCE)
        row.thesis = power(equations.THESIS["input_noise"][role])
        rows.append(row)
        totals["predicted"] += predicted
        totals["simulated"] += simulated_power
        totals["thesis"] += row.thesis
    rows.append(ratio_row("noise_M1_M2_R2_uv2", totals["predicted"], totals["simulated"], TOTAL_TOLERANCE))
    rows[-1].thesis = totals["thesis"]

    # The equations hold a saturated cascode, so the report gives each device's margin
    for role in ("M1", "M2"):
        device = op.device(design.roles[role])
        values[f"vds_{role}"], values[f"vdsat_{role}"] = device["vds"], device["vdsat"]
    return rows, values


# SIZINGS
def read_sizings(path):
    """Named sizings of the read stage from a TOML file, each with every searched size."""
    path = Path(path)
    try:
        found = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CrosscheckError(f"no sizings file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrosscheckError(f"{path} is not TOML: {error}") from None
    sizings = found.get("sizing")
    if not isinstance(sizings, dict) or not sizings:
        raise CrosscheckError(f"{path} holds no [sizing.NAME] tables")
    for name, sizes in sizings.items():
        if name == BLOCK:
            raise CrosscheckError(f"{path}: the name {BLOCK} is the committed block's")
        missing = [key for key in SIZING_KEYS if key not in sizes]
        unknown = sorted(set(sizes) - set(SIZING_KEYS) - {"origin"})
        if missing or unknown:
            raise CrosscheckError(f"{path}: sizing {name} lacks {', '.join(missing) or 'nothing'}"
                                  f" and has unknown {', '.join(unknown) or 'nothing'}")
    return sizings


def sized_benches(kit, sizes, folder):
    """The op, ac and noise benches of a kit netlisted from a copy of its schematics with these sizes."""
    kit_facts(kit)
    for views in ("xschem", "tb"):
        if not (ROOT / views / kit).is_dir():
            raise CrosscheckError(f"no {views}/{kit} to size")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    shutil.copytree(ROOT / "tb", folder / "tb")
    schematic.write_sizes({key: sizes[key] for key in SIZING_KEYS if not key.startswith("bench.")},
                          folder / "xschem" / kit, kit=kit)
    schematic.write_bench_parameters({"idac_set": sizes["bench.idac_set"], "nominal_n": sizes["bench.nominal_n"]},
                                     folder / "tb" / kit, kit=kit)
    benches = folder / "benches"
    for bench in BENCHES:
        schematic.netlist(folder / "tb" / kit / f"{bench}.sch", benches / f"{bench}.spice")
    return benches


def flat_benches(path, folder):
    """The op, ac and noise benches of a flat deck from elsewhere, in the op bench's terms:
    its own control block gives way to the sign-off ac bench's figures."""
    text = characterise.foreign_deck(path)
    benches = Path(folder) / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    ac = ["set num_threads=1", "ac dec 50 1e3 3e9", "let vdiff = db(v(outp)-v(outn))",
          "meas ac gain_db find vdiff at=10e6", "let edge = gain_db-3",
          "meas ac f_high_hz when vdiff=edge fall=last", "meas ac f_low_hz when vdiff=edge rise=1",
          "let f_high_mhz = f_high_hz/1e6", "let f_low_khz = f_low_hz/1e3",
          *[f'echo "{name} = $&{name}"' for name in characterise.FIGURES["ac"]]]
    for bench in BENCHES:
        lines = ac if bench == "ac" else ["set num_threads=1", "op"]
        (benches / f"{bench}.spice").write_text(characterise.replace_control(text, lines))
    return benches


# REPORT
def _commit():
    found = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True, text=True)
    return found.stdout.strip() if found.returncode == 0 and found.stdout.strip() else "unknown"


def _shown(value):
    return "" if value is None else f"{value:.4g}"


def table(kit, corner, rows, sizing=BLOCK):
    lines = [f"{'figure':<22}{'predicted':>12}{'thesis':>12}{'ngspice':>12}{'ratio':>11}{'tolerance':>11}  verdict"]
    for row in rows:
        verdict = "ok" if row.ok else "outside tolerance"
        lines.append(f"{row.figure:<22}{row.predicted:>12.4g}{_shown(row.thesis):>12}{row.simulated:>12.4g}"
                     f"{row.comparison:>11}{row.tolerance:>11}  {verdict}")
    return "\n".join(f"{kit} {sizing} {corner} {line}" for line in lines)


def report(kit, results, sizings, command, source="the schematic netlists"):
    """Markdown of every sizing at every corner, as the command that wrote it ran."""
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# Equations against ngspice on {kit.upper()}", "",
             f"Written by `{command}` at commit {_commit()} on {stamp}, on {source}, "
             "with one ngspice thread per run.",
             "The predicted column is the tool's form of each equation and the only one held to the tolerance.",
             "The thesis column evaluates the thesis's own expression on the same operating-point values.", ""]
    for sizing, corners in results.items():
        sizes = sizings.get(sizing)
        lines += [f"## {sizing}", ""]
        if sizing == BLOCK:
            lines += [f"The committed block (xschem/{kit}).", ""]
        elif sizes is None:
            lines += ["A flat deck from elsewhere, its models, temperature, supply and control block replaced.", ""]
        else:
            lines += [sizes.get("origin", ""), "",
                      "| " + " | ".join(SIZING_KEYS) + " |", "|" + "---|" * len(SIZING_KEYS),
                      "| " + " | ".join(f"{sizes[key]:g}" for key in SIZING_KEYS) + " |", ""]
        for corner, (rows, values) in corners.items():
            stack = [f"{role} v(DS) {values[f'vds_{role}']:.3f} V against v(DSAT) {values[f'vdsat_{role}']:.3f} V"
                     for role in ("M1", "M2") if f"vds_{role}" in values]
            lines += [f"{corner}: {', '.join(stack)}." if stack else f"{corner}:", "",
                      "| Figure | Predicted | Thesis form | ngspice | Ratio | Tolerance | Verdict |",
                      "|---|---|---|---|---|---|---|"]
            lines += [f"| {row.figure} | {row.predicted:.4g} | {_shown(row.thesis)} | {row.simulated:.4g} | "
                      f"{row.comparison} | {row.tolerance} | {'ok' if row.ok else 'outside tolerance'} |"
                      for row in rows]
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen crosscheck", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", action="append", help="default tt; 'crossings' runs the kit's crossings")
    parser.add_argument("--sizings", help="TOML of [sizing.NAME] tables to run beside the block")
    parser.add_argument("--deck", help="a flat deck from elsewhere (the SG13G2 first cut) in place of the block")
    parser.add_argument("--report", help="Markdown report of every sizing and corner")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crosscheck"))
    args = parser.parse_args(argv)

    misses, results = [], {}
    workdir = Path(args.workdir) / args.kit
    try:
        corners = expand_corners(args.kit, args.corner or ["tt"])
        if args.deck and args.sizings:
            raise CrosscheckError("--sizings sizes the block's schematics, so it does not go with --deck")
        sizings = read_sizings(args.sizings) if args.sizings else {}
        if args.deck:
            name = Path(args.deck).stem
            folders, design = {name: flat_benches(args.deck, workdir / name)}, FLAT_DESIGN
        else:
            folders, design = {BLOCK: None}, BLOCK_DESIGN
        folders.update({name: sized_benches(args.kit, sizes, workdir / name) for name, sizes in sizings.items()})
        for sizing, benches in folders.items():
            results[sizing] = {}
            for corner in corners:
                results[sizing][corner] = run(args.kit, corner, workdir / sizing, benches, design)
                rows = results[sizing][corner][0]
                print(table(args.kit, corner, rows, sizing))
                misses += [f"{sizing} {corner} {row.figure}" for row in rows if not row.ok]
    except BomsenError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    if args.report:
        command = shlex.join(["bomsen", "crosscheck", *(argv if argv is not None else sys.argv[1:])])
        source = f"benches written from {args.deck}" if args.deck else "the schematic netlists"
        Path(args.report).write_text(report(args.kit, results, sizings, command, source) + "\n")
    if misses:
        print(f"crosscheck: outside tolerance: {', '.join(misses)}")
        return 1
    print("crosscheck: every prediction within tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
