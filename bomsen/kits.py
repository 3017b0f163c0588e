"""Facts of each process kit: models, corners, devices and the operating-point mapping."""

import os
import re
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BomsenError(Exception):
    pass


class KitError(BomsenError):
    pass


SKY130_MODELS = "$PDK_ROOT/sky130A/libs.tech/combined"
SG13G2_MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# BSIM4 in ngspice reports the intrinsic charge derivatives c<x><y> = dQx/dVy and
# keeps overlap and junction capacitances apart, all with the instance's m included.
BSIM4_OPERATING_POINT = {
    "gm": "gm",
    "gmb": "gmbs",
    "gds": "gds",
    "id": "id",
    "vdsat": "vdsat",
    "vth": "vth",
    "vds": "vds",
    "vgs": "vgs",
    "vbs": "vbs",
    "intrinsic": {f"{row}{column}": f"c{row}{column}" for row in "dgsb" for column in "dgsb"},
    "overlap": {"gs": "cgso", "gd": "cgdo", "gb": "cgbo"},
    "junction": {"db": "capbd", "sb": "capbs"},
    "offdiagonal": 1,
}

# PSP through OSDI reports the intrinsic c<x><y> as -dQx/dVy off the diagonal and dQx/dVx
# on it, the overlap (cgsol, cgdol) and junction (cjs, cjd) parts apart, and v(SB) in
# place of v(BS). A leading minus takes the negative of the printed quantity.
PSP_OPERATING_POINT = {
    "gm": "gm",
    "gmb": "gmb",
    "gds": "gds",
    "id": "ids",
    "vdsat": "vdss",
    "vth": "vth",
    "vds": "vds",
    "vgs": "vgs",
    "vbs": "-vsb",
    "intrinsic": {f"{row}{column}": f"c{row}{column}" for row in "dgsb" for column in "dgsb"},
    "overlap": {"gs": "cgsol", "gd": "cgdol"},
    "junction": {"db": "cjd", "sb": "cjs"},
    "offdiagonal": -1,
}

KITS = {
    "sky130": {
        "models": SKY130_MODELS,
        "corners": {
            "tt": {"fet": "tt", "res": "nom", "cap": "nom", "vdd": 1.8, "temp": 27},
            "slow_hot": {"fet": "ss", "res": "high", "cap": "high", "vdd": 1.62, "temp": 125},
            "fast_cold": {"fet": "ff", "res": "low", "cap": "low", "vdd": 1.98, "temp": -40},
            "ss_cold_low": {"fet": "ss", "res": "nom", "cap": "nom", "vdd": 1.62, "temp": -40},
            "ff_hot_low": {"fet": "ff", "res": "nom", "cap": "nom", "vdd": 1.62, "temp": 125},
            "ff_res_high": {"fet": "ff", "res": "high", "cap": "high", "vdd": 1.8, "temp": 27},
            "ss_res_low": {"fet": "ss", "res": "low", "cap": "low", "vdd": 1.8, "temp": 27},
        },
        "crossings": ["ss_cold_low", "ff_hot_low", "ff_res_high", "ss_res_low"],
        "benches": ROOT / "build" / "sky130" / "tb",
        "cells": ["read_stage", "gm", "cas_stack"],
        "binned": "continuous/models_fet.spice",   # holds the binned MOS subcircuits
        "grid_um": 0.005,
        # The kit's ngspice start-up file. Its ngbehavior=hsa changes the figures: without
        # it the op bench lands at -3.76 % bias error at fast_cold instead of -0.44 %.
        "spiceinit": "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit",
        # Kit subcircuits by role. Each holds the elements that ngspice names inside
        # it, and on which of the subcircuit's terminals each capacitor element sits.
        "devices": {
            "sky130_fd_pr__nfet_01v8": {
                "kind": "nmos", "terminals": ["d", "g", "s", "b"],
                "element": "m.{path}.msky130_fd_pr__nfet_01v8",
            },
            "sky130_fd_pr__pfet_01v8": {
                "kind": "pmos", "terminals": ["d", "g", "s", "b"],
                "element": "m.{path}.msky130_fd_pr__pfet_01v8",
            },
            "sky130_fd_pr__res_high_po": {
                "kind": "resistor", "terminals": ["r0", "r1", "b"],
                "resistors": ["r.{path}.rhead", "r.{path}.rbody"],
                "capacitors": {"c.{path}.xc0.c0": ["r0", "b"], "c.{path}.xc1.c0": ["r1", "b"]},
            },
            "sky130_fd_pr__cap_mim_m3_1": {
                "kind": "capacitor", "terminals": ["c0", "c1"],
                "capacitors": {"c.{path}.c1": ["c0", "c1"]},
            },
        },
        "operating_point": BSIM4_OPERATING_POINT,
        "corner_lines": "sky130",
        "units": {"resistor": ("sky130_fd_pr__res_high_po", "W=5.73 L=20 mult=1 m=1"),
                  "capacitor": ("sky130_fd_pr__cap_mim_m3_1", "W=30 L=30 MF=1 m=1")},
        # Symbols of the schematics and the attribute that holds each size of the tool.
        # Lengths are plain numbers in um, and xschem writes a unit count as mult and m.
        "drawing": {
            "library": "sky130_fd_pr/",
            "symbols": {"fet": r"sky130_fd_pr/[np]fet_\w+\.sym", "resistor": r"sky130_fd_pr/res_\w+\.sym",
                        "capacitor": r"sky130_fd_pr/cap_\w+\.sym"},
            "attributes": {"W": "W", "L": "L", "nf": "nf", "mult": "mult", "MF": "MF"},
            "netlist_keys": {"W": ["W"], "L": ["L"], "nf": ["nf"], "mult": ["mult", "m"], "MF": ["MF", "m"]},
            "lengths": "um",
            "body_pin": True,
        },
    },
    "sg13g2": {
        "models": SG13G2_MODELS,
        "corners": {
            "tt": {"fet": "tt", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27},
            "slow_hot": {"fet": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08, "temp": 125},
            "fast_cold": {"fet": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32, "temp": -40},
            "ss_cold_low": {"fet": "ss", "res": "typ", "cap": "typ", "vdd": 1.08, "temp": -40},
            "ff_hot_low": {"fet": "ff", "res": "typ", "cap": "typ", "vdd": 1.08, "temp": 125},
            "ff_res_high": {"fet": "ff", "res": "wcs", "cap": "wcs", "vdd": 1.2, "temp": 27},
            "ss_res_low": {"fet": "ss", "res": "bcs", "cap": "bcs", "vdd": 1.2, "temp": 27},
        },
        "crossings": ["ss_cold_low", "ff_hot_low", "ff_res_high", "ss_res_low"],
        "benches": ROOT / "build" / "sg13g2" / "tb",
        "cells": ["read_stage", "gm", "cas_stack"],
        "grid_um": 0.005,
        # The kit's start-up file loads the PSP and R3 models from $PDK_ROOT/$PDK, so
        # write_spiceinit puts the kit's own folder in their place.
        "spiceinit": "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        "pdk": "ihp-sg13g2",
        "libraries": {"fet": ("cornerMOSlv.lib", "mos_{}"), "res": ("cornerRES.lib", "res_{}"),
                      "cap": ("cornerCAP.lib", "cap_{}")},
        "devices": {
            # One scalable PSP model per device: W per finger and L as the kit's PCells allow
            "sg13_lv_nmos": {
                "kind": "nmos", "terminals": ["d", "g", "s", "b"],
                "element": "n.{path}.nsg13_lv_nmos", "size_um": (0.13, 10.0, 0.15, 10.0),
            },
            "sg13_lv_pmos": {
                "kind": "pmos", "terminals": ["d", "g", "s", "b"],
                "element": "n.{path}.nsg13_lv_pmos", "size_um": (0.13, 10.0, 0.15, 10.0),
            },
            # An R3 model with its substrate capacitance inside, ca·a + cp·p at each end, of
            # which the op prints a and p alone. ca and cp are resistors_mod.lib's 90 aF/um²
            # and 25 aF/um: an ac run of a 2 x 10 um unit gave 1.299 fF at one end.
            "rppd": {
                "kind": "resistor", "terminals": ["r0", "r1", "b"],
                "osdi_resistors": ["n.{path}.nr1"],
                "substrate": {"ca": 90e-18 / 1e-12, "cp": 25e-18 / 1e-6,
                              "ends": {"r0": ("a1", "p1"), "r1": ("a2", "p2")}},
            },
            # C1 is the MIM core and R1 its 55 mOhm feed
            "cap_cmim": {
                "kind": "capacitor", "terminals": ["c0", "c1"],
                "capacitors": {"c.{path}.c1": ["c0", "c1"]},
                "resistors": ["r.{path}.r1"],
            },
        },
        "operating_point": PSP_OPERATING_POINT,
        "corner_lines": "sg13g2",
        # The units that R1, R2 and the MIM arrays are drawn from, as the layout places them.
        # A 2 x 10 um rppd is 1327 ohm at tt (R2 near 150 ohm is nine in parallel), and a
        # 25 x 25 um cap_cmim 0.94 pF.
        "units": {"resistor": ("rppd", "w=2u l=10u m=1"), "capacitor": ("cap_cmim", "w=25u l=25u m=1")},
        # Lengths carry an SI suffix (10u, 0.13u) and are read in um. rppd has no body pin,
        # its body is the attribute body=VSS, and cap_cmim is sized by m alone.
        "drawing": {
            "library": "sg13g2_pr/",
            "symbols": {"fet": r"sg13g2_pr/sg13_lv_[np]mos\.sym", "resistor": r"sg13g2_pr/rppd\.sym",
                        "capacitor": r"sg13g2_pr/cap_cmim\.sym"},
            "attributes": {"W": "w", "L": "l", "nf": "ng", "mult": "m", "MF": "m"},
            "netlist_keys": {"W": ["w"], "L": ["l"], "nf": ["ng"], "mult": ["m"], "MF": ["m"]},
            "lengths": "si",
            "body_pin": False,
        },
    },
}


def kit_facts(kit):
    if kit not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {kit}: the kits known are {known}")
    return KITS[kit]


def corner_point(kit, corner):
    facts = kit_facts(kit)
    if corner not in facts["corners"]:
        known = ", ".join(sorted(facts["corners"]))
        raise KitError(f"unknown corner {corner} for {kit}: known are {known}")
    return facts["corners"][corner]


def expand_corners(kit, names):
    corners = []
    for name in names:
        corners += kit_facts(kit)["crossings"] if name == "crossings" else [name]
    for corner in corners:
        corner_point(kit, corner)
    return corners


def corner_header(kit, corner, supply_drop=0.0, mismatch=False):
    """Models, supply and temperature of a corner, the supply lowered by supply_drop volts.
    With mismatch the kit's mismatch models are switched on, and the run's seed decides
    the sample."""
    facts = kit_facts(kit)
    point = corner_point(kit, corner)
    models = os.path.expandvars(facts["models"])
    if "$" in models or not Path(models).is_dir():
        raise KitError(f"model folder {models} not found (is PDK_ROOT set?)")
    supply = round(point["vdd"] - supply_drop, 9)
    lines = CORNER_LINES[facts["corner_lines"]](facts, models, point, mismatch)
    return "\n".join([*lines, f".param vdd={supply:g}", f".temp {point['temp']}"])


def _library_corner(facts, models, point, mismatch=False):
    # The kit's corner libraries take one section each for transistors, resistors and
    # capacitors, and a _mismatch section of each switches its mismatch models on.
    lines = []
    for part, (library, section) in facts["libraries"].items():
        path = Path(models, library)
        if not path.is_file():
            raise KitError(f"model file {path} not found")
        lines.append(f".lib {path} {section.format(point[part])}{'_mismatch' if mismatch else ''}")
    return lines


RESCAP = {"nom": "typical", "low": "low", "high": "high"}      # names of the kit's rescap files


def _composed_corner(facts, models, point, mismatch=False):
    # Every corner is composed from the parts that the combined library's sections
    # include. The library has no section for mixed transistor and passive corners, and
    # ngspice spends about 5 s reading it through .lib against 0.3 s for the parts.
    switches = [f"MC_MM_SWITCH={int(mismatch)}", "MC_PR_SWITCH=0", "corner_factor=1",
                "process_mc_factor=1", "mismatch_factor=1"]
    parts = [
        f"continuous/parameters_fet_{point['fet']}.spice",
        f"continuous/parameters_res_{point['res']}.spice",
        f"continuous/parameters_cap_{point['cap']}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{point['fet']}.spice",
        f"corners/{point['fet']}/specialized_cells.spice",
        f"rescap/res_{RESCAP[point['res']]}__cap_{RESCAP[point['cap']]}.spice",
        f"rescap/res_{RESCAP[point['res']]}__cap_{RESCAP[point['cap']]}__lin.spice",
    ]
    for part in parts:
        if not Path(models, part).is_file():
            raise KitError(f"model file {models}/{part} not found")
    return [f".param {switch}" for switch in switches] + [f".include {models}/{part}" for part in parts]


CORNER_LINES = {"sky130": _composed_corner, "sg13g2": _library_corner}


# An ngspice run that finds no .spiceinit in its folder reads the user's ~/.spiceinit
NO_KIT_INIT = "* no kit: this file keeps a user's ~/.spiceinit out of the run\n"


def write_spiceinit(kit, folder):
    """Put the kit's start-up file as .spiceinit into the folder that ngspice runs in."""
    text = NO_KIT_INIT
    if kit is not None:
        facts = kit_facts(kit)
        path = os.path.expandvars(facts["spiceinit"])
        if "$" in path or not Path(path).is_file():
            raise KitError(f"ngspice start-up file {path} of {kit} not found (is PDK_ROOT set?)")
        text = Path(path).read_text()
        if "pdk" in facts:
            text = text.replace("$PDK_ROOT", os.path.expandvars("$PDK_ROOT")).replace("$PDK", facts["pdk"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(text)


# MODEL BINS
@lru_cache(maxsize=None)
def model_bins(kit, subcircuit):
    """(lmin, lmax, wmin, wmax) in um of every bin of a MOS subcircuit, W per finger. A kit
    with one scalable model per device gives its size range as the one bin."""
    facts = kit_facts(kit)
    device = facts["devices"].get(subcircuit, {})
    if "size_um" in device:
        return (tuple(device["size_um"]),)
    if "binned" not in facts:
        raise KitError(f"{subcircuit} is not a MOS device of {kit}")
    path = Path(os.path.expandvars(facts["models"]), facts["binned"])
    if not path.is_file():
        raise KitError(f"model file {path} not found")
    match = re.search(rf"^\.subckt\s+{re.escape(subcircuit)}\s.*?^\.ends", path.read_text(),
                      re.S | re.M | re.I)
    if not match:
        raise KitError(f"{path} holds no subcircuit {subcircuit}")
    bins = []
    for model in re.split(r"^\.model\s+", match.group(0), flags=re.M | re.I)[1:]:
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", model, re.I))
        if len(limits) != 4:
            raise KitError(f"a bin of {subcircuit} in {path} lacks one of lmin, lmax, wmin, wmax")
        bins.append(tuple(float(limits[name]) * 1e6 for name in ("lmin", "lmax", "wmin", "wmax")))
    if not bins:
        raise KitError(f"{subcircuit} in {path} has no model bins")
    return tuple(bins)


# ngspice's bin search takes a size within 1 nm of a bin edge as inside both bins and
# uses the first bin it meets, while an instance with numbers for W and L keeps only the
# bin with lmin <= L < lmax. A size written as a parameter is therefore kept clear of the
# inner edges, in the bin above, and below the top edge, which numbers may not reach.
AMBIGUOUS_UM = 0.0011
CLEARANCE_UM = 0.002


def _clear_of_edges(value, ranges):
    value = min(max(value, ranges[0][0]), ranges[-1][1] - CLEARANCE_UM)
    for edge in (low for low, _ in ranges[1:]):
        if abs(value - edge) < AMBIGUOUS_UM:
            return edge + CLEARANCE_UM
    return value


def size_ranges(kit, subcircuit):
    """The outer W per finger and L ranges of a MOS subcircuit's bins, in um."""
    bins = model_bins(kit, subcircuit)
    return ((min(low for _, _, low, _ in bins), max(high for _, _, _, high in bins)),
            (min(low for low, _, _, _ in bins), max(high for _, high, _, _ in bins)))


def clamp_size(kit, subcircuit, width, length, fingers=1):
    """W and L moved into the kit's bin ranges and clear of the bin edges, W taken per finger."""
    bins = model_bins(kit, subcircuit)
    lengths = sorted({(low, high) for low, high, _, _ in bins})
    widths = sorted({(low, high) for _, _, low, high in bins})
    # Clamping to the outer ranges is enough only where the bins tile them.
    if len(bins) != len(lengths) * len(widths):
        raise KitError(f"the bins of {subcircuit} leave gaps, so W and L cannot be clamped to their ranges")
    return _clear_of_edges(width / fingers, widths) * fingers, _clear_of_edges(length, lengths)
