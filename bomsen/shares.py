"""Integrated input noise of a read stage and each device's share of it."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bomsen import characterise, noise
from bomsen.kits import ROOT, BomsenError, expand_corners, kit_facts

POINTS_PER_DECADE = 50
PLOTTED = 5
LISTED_SHARE = 1e-4            # smaller shares are summed on one line


@dataclass
class NoiseRun:
    frequencies: np.ndarray
    input_spectrum: np.ndarray     # V/sqrt(Hz) at the input
    gain: np.ndarray               # output over input density
    densities: dict                # output power density of each device, V^2/Hz
    powers: dict                   # output power of each device over the band, V^2
    output_power: float
    input_uv: float
    ngspice_uv: float

    def share(self, device):
        return self.powers[device] / self.output_power

    def input_power(self, device):
        return noise.integrate_power(self.frequencies, self.densities[device] / self.gain**2, *noise.BAND_HZ)


def noise_deck(kit, corner, netlist=None, benches=None):
    """The noise bench with every device's output noise kept in noise.raw."""
    control = ["set num_threads=1", "op",
               f"noise v(outp,outn) vsig dec {POINTS_PER_DECADE} {noise.BAND_HZ[0]:g} {noise.BAND_HZ[1]:g} 1",
               "setplot noise1", "write noise.raw", "setplot noise2", "print inoise_total"]
    deck = characterise.bench_deck(kit, "noise", corner, netlist, benches=benches)
    return characterise.replace_control(deck, control)


def printed_total(log):
    match = re.search(rf"^inoise_total\s*=\s*({characterise.NUMBER})\s*$", log, re.M)
    if not match:
        raise noise.NoiseError("ngspice printed no inoise_total")
    return float(match.group(1))


def run(kit, corner, workdir, netlist=None, benches=None):
    rundir = Path(workdir) / f"noise_{corner}"
    log = characterise.run_deck(noise_deck(kit, corner, netlist, benches), rundir, f"noise at {corner}", kit)
    vectors = noise.read_noise_raw(rundir / "noise.raw")
    densities = noise.group_devices(noise.element_totals(vectors), kit_facts(kit)["devices"])
    powers, output_power = noise.shares(vectors["frequency"], densities, vectors["onoise_spectrum"])
    return NoiseRun(
        frequencies=vectors["frequency"],
        input_spectrum=vectors["inoise_spectrum"],
        gain=vectors["onoise_spectrum"] / vectors["inoise_spectrum"],
        densities=densities,
        powers=powers,
        output_power=output_power,
        input_uv=noise.integrate_uv(vectors["frequency"], vectors["inoise_spectrum"]),
        ngspice_uv=printed_total(log) * 1e6,
    )


def table(kit, corner, result):
    low, high = (value / 1e6 for value in noise.BAND_HZ)
    lines = [f"noise.input_uv = {result.input_uv:.4g}   (project integrator, {low:g} to {high:g} MHz)",
             f"noise.ngspice_uv = {result.ngspice_uv:.4g}   (inoise_total)",
             "",
             f"{'device':<16}{'output uV^2':>13}{'input uV^2':>13}{'share %':>10}"]
    rest = [device for device in result.powers if result.share(device) < LISTED_SHARE]
    for device in result.powers:
        if device not in rest:
            lines.append(f"{device:<16}{result.powers[device] * 1e12:>13.4g}"
                         f"{result.input_power(device) * 1e12:>13.4g}{100 * result.share(device):>10.2f}")
    if rest:
        lines.append(f"{f'{len(rest)} others':<16}{sum(result.powers[device] for device in rest) * 1e12:>13.4g}"
                     f"{sum(result.input_power(device) for device in rest) * 1e12:>13.4g}"
                     f"{100 * sum(result.share(device) for device in rest):>10.2f}")
    lines.append(f"{'sum':<16}{sum(result.powers.values()) * 1e12:>13.4g}{'':>13}"
                 f"{100 * sum(result.powers.values()) / result.output_power:>10.2f}")
    return "\n".join(f"{kit} {corner} {line}" if line else "" for line in lines)


def plot(kit, corner, result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    megahertz = result.frequencies / 1e6
    axes.loglog(megahertz, result.input_spectrum * 1e9, color="black", linewidth=2, label="total")
    for device in list(result.powers)[:PLOTTED]:
        density = np.sqrt(result.densities[device]) / result.gain
        axes.loglog(megahertz, density * 1e9, label=f"{device} ({100 * result.share(device):.1f} %)")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.set_title(f"{kit} read stage at {corner}, {result.input_uv:.2f} µV over the band")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen noise", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", action="append", help="default tt; 'crossings' runs the kit's crossings")
    parser.add_argument("--netlist", help="a netlist of the cells to use in place of the schematic's")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "noise"))
    args = parser.parse_args(argv)

    try:
        for corner in expand_corners(args.kit, args.corner or ["tt"]):
            workdir = Path(args.workdir) / args.kit
            result = run(args.kit, corner, workdir, args.netlist)
            print(table(args.kit, corner, result))
            picture = workdir / f"spectrum_{corner}.png"
            plot(args.kit, corner, result, picture)
            print(f"{args.kit} {corner} plot: {picture}\n")
    except BomsenError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
