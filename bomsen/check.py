"""Headroom of every transistor of the read stage and its DAC stand-in, the supply lowered."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from bomsen import netlist, operating_point
from bomsen.kits import ROOT, BomsenError, expand_corners, kit_facts

SUPPLY_DROP_V = 0.030          # dip that the supply bench allows at the block's VDD pin
LIMIT_MV = 50.0

# Devices whose headroom fails the check, by role, as the op bench names them
NAMED = {
    "M1": "xdut.xm1",
    "M2": "xdut.xm2",
    "M3": "xdut.xm3",
    "GM.MA": "xdut.xgm.xma",
    "GM.MB": "xdut.xgm.xmb",
    "GM.MT": "xdut.xgm.xmt",
    "CAS.MC1": "xdut.xcas.xmc1",
    "CAS.MC2": "xdut.xcas.xmc2",
    "DAC.MRC": "xmrc",
    "DAC.MR": "xmr",
    "DAC.MCD": "xmcd",
    "DAC.MOC": "xmoc",
    "DAC.MO": "xmo",
}
BLOCK = "xdut."
STAND_IN = [path for role, path in NAMED.items() if role.startswith("DAC.")]
TRANSISTORS = ("nmos", "pmos")


def figure(role):
    return f"headroom_{role.lower().replace('.', '_')}_mv"


FIGURES = [figure(role) for role in NAMED]


class CheckError(BomsenError):
    pass


@dataclass
class Headroom:
    path: str
    role: str                  # blank for a device outside NAMED
    kind: str
    region: str
    vds: float                 # V, a magnitude on either kind
    vdsat: float               # V
    margin_mv: float


# HEADROOM
def region(vds, vdsat, vgs, vth):
    name = "saturation" if vds >= vdsat else "triode"
    return f"{name}, weak inversion" if vgs < vth else name


def headroom(device, role=""):
    values = {}
    for key in ("vds", "vdsat", "vgs", "vth"):
        value = device[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{device.path} has {key} {value}, not a finite number")
        # ngspice gives these of a PMOS as magnitudes already, and abs() keeps it so for
        # a model that signs them.
        values[key] = abs(value) if device.kind == "pmos" else value
    return Headroom(device.path, role, device.kind, region(**values), values["vds"], values["vdsat"],
                    (values["vds"] - values["vdsat"]) * 1e3)


def margins(op):
    """Headroom of every transistor of the block and of the DAC stand-in at one operating point."""
    roles = {path: role for role, path in NAMED.items()}
    missing = [f"{role} ({path})" for role, path in NAMED.items() if path not in op.devices]
    if missing:
        raise CheckError(f"no {', '.join(missing)} at {op.corner}")
    found = {}
    for path, device in op.devices.items():
        if path in roles and device.kind not in TRANSISTORS:
            raise CheckError(f"{roles[path]} ({path}) is a {device.kind}, not a transistor")
        if device.kind in TRANSISTORS and (path.startswith(BLOCK) or path in STAND_IN):
            found[path] = headroom(device, roles.get(path, ""))
    return found


def run(kit, corner, workdir):
    op = operating_point.run(kit, corner, workdir, supply_drop=SUPPLY_DROP_V)
    return margins(op)


# VERDICT
def verdict(results):
    """Worst named (corner, path, margin) over every corner, and every named one under LIMIT_MV."""
    if not results:
        raise CheckError("no corner to judge")
    worst, failures = None, []
    for corner, found in results.items():
        missing = [f"{role} ({path})" for role, path in NAMED.items() if path not in found]
        if missing:
            raise CheckError(f"no headroom of {', '.join(missing)} at {corner}")
        for path in NAMED.values():
            margin = found[path].margin_mv
            if not math.isfinite(margin):
                raise CheckError(f"{path} at {corner} has margin {margin}, not a finite number")
            if worst is None or margin < worst[2]:
                worst = (corner, path, margin)
            if margin < LIMIT_MV:
                failures.append((corner, path, margin))
    return worst, failures


# BATCH FIGURES
def control_lines(kit, text):
    """ngspice lets that give every named device's headroom in mV from an op of this deck."""
    facts = kit_facts(kit)
    mapping = facts["operating_point"]
    leaves = {leaf.path: leaf for leaf in netlist.flatten(text, kit)}
    lines = []
    for role, path in NAMED.items():
        if path not in leaves:
            raise CheckError(f"the deck has no {role} ({path})")
        device = facts["devices"].get(leaves[path].model, {})
        if device.get("kind") not in TRANSISTORS:
            raise CheckError(f"{role} ({path}) in the deck is {leaves[path].model}, not a transistor")
        element = device["element"].format(path=path)
        vds, vdsat = (f"@{element}[{mapping[key]}]" for key in ("vds", "vdsat"))
        if device["kind"] == "pmos":
            vds, vdsat = f"abs({vds})", f"abs({vdsat})"
        lines.append(f"let {figure(role)} = ({vds} - {vdsat})*1e3")
    return lines


# REPORT
def table(kit, corner, found):
    lines = [f"{'device':<18}{'role':<9}{'region':<28}{'vds (V)':>9}{'vdsat (V)':>11}{'margin (mV)':>13}"]
    for item in found.values():
        lines.append(f"{item.path:<18}{item.role:<9}{item.region:<28}{item.vds:>9.4f}{item.vdsat:>11.4f}"
                     f"{item.margin_mv:>13.1f}")
    return "\n".join(f"{kit} {corner} {line}" for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen check", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", action="append", help="default tt; 'crossings' runs the kit's crossings")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "check"))
    args = parser.parse_args(argv)

    roles = {path: role for role, path in NAMED.items()}
    try:
        results = {}
        for corner in expand_corners(args.kit, args.corner or ["tt"]):
            results[corner] = run(args.kit, corner, Path(args.workdir) / args.kit)
            print(table(args.kit, corner, results[corner]))
        (corner, path, margin), failures = verdict(results)
    except BomsenError as error:
        print(f"check: {error}", file=sys.stderr)
        return 1

    drop = SUPPLY_DROP_V * 1e3
    print(f"check: worst named device {roles[path]} ({path}) at {corner}, {margin:.1f} mV, "
          f"supply lowered by {drop:g} mV")
    for corner, path, margin in failures:
        print(f"check: {roles[path]} ({path}) at {corner} has {margin:.1f} mV, under {LIMIT_MV:g} mV")
    if failures:
        print(f"check: {len(failures)} named device margins under {LIMIT_MV:g} mV")
        return 1
    print(f"check: every named device has {LIMIT_MV:g} mV or more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
