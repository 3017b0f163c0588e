"""gm/Id tables of the kit's MOS devices and values of its passive units, from one ngspice sweep per corner."""

import bisect
import hashlib
import json
import math
import numbers
import os
from pathlib import Path

import numpy as np

from bomsen import characterise, operating_point
from bomsen.kits import AMBIGUOUS_UM, ROOT, BomsenError, corner_header, corner_point, kit_facts, model_bins

FORMAT = 1                    # raised whenever the stored layout or its sums change
SWEEP_FILE = "sweep.txt"
# Steps of at most 1.1 between grid lengths hold gds/Id within 5 % between them. Steps
# of 1.15 miss by 7 % in the 0.18 to 0.25 um bin, where gds changes fastest with L.
LENGTH_RATIO = 1.1
FEWEST_POINTS = 10

# Every curve of a kit is swept with the source at 0 V, the bulk at the source and the
# drain held at drain_volts (a magnitude on both types), so each gds, v(DSAT) and
# capacitance in a table belongs to that one v(DS). A PMOS runs on negative voltages.
SWEEPS = {
    "sky130": {
        "drain_volts": 0.45,
        "gate_step": 0.01,
        "longest": 8.0,
        "widths": {"sky130_fd_pr__nfet_01v8": 10.0, "sky130_fd_pr__pfet_01v8": 8.0},
        "size": "L={length:g} W={width:g}",
        # The parameters that the schematic's MOS symbols write besides L and W
        "mos_parameters": "nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1",
        "probe_amps": 10e-6,
    },
    "sg13g2": {
        "drain_volts": 0.30,          # a quarter of the 1.2 V supply, as 0.45 V is of 1.8 V on SKY130
        "gate_step": 0.01,
        "longest": 8.0,
        "widths": {"sg13_lv_nmos": 5.0, "sg13_lv_pmos": 5.0},
        "size": "w={width:g}u l={length:g}u",
        "mos_parameters": "ng=1 m=1",
        "probe_amps": 10e-6,
    },
}

RATIOS = {"gm_id": "gm", "gmb_id": "gmb", "gds_id": "gds"}
SMALL_SIGNAL = ("id", *RATIOS.values(), "vdsat")
CAPACITANCES = {"cgg_w": "gg", "cgs_w": "gs", "cgd_w": "gd", "cgb_w": "gb", "cdb_w": "db", "csb_w": "sb"}
QUANTITIES = (*RATIOS, "vdsat", "vgs", *CAPACITANCES)
UNIT_VALUES = ({"r", "c_substrate"}, {"c"})       # of a resistor and of a capacitor unit


class TableError(BomsenError):
    pass


# GRID
def length_grid(kit, device, longest):
    """Lengths in um from the shortest bin up to longest, log-spaced within each bin and
    holding every bin's lower edge."""
    edges = sorted({low for low, _, _, _ in model_bins(kit, device) if low < longest})
    edges.append(longest)
    grid = []
    for low, high in zip(edges, edges[1:]):
        steps = math.ceil(math.log(high / low) / math.log(LENGTH_RATIO) - 1e-9)
        grid += [round(low * (high / low) ** (step / steps), 4) for step in range(steps)]
    return grid + [longest]


def _check_width(kit, device, width, lengths):
    bins = model_bins(kit, device)
    for length in lengths:
        found = [(low, high) for lmin, lmax, low, high in bins
                 if lmin <= length < lmax and low + AMBIGUOUS_UM < width < high - AMBIGUOUS_UM]
        if len(found) != 1:
            raise TableError(f"the unit width {width:g} um of {device} is not inside one W bin at L = {length:g} um")


# DECK
def capacitance(values, mapping, pair):
    """Capacitance between two terminals as operating_point sums it: for a pair such as gs
    minus dQg/dVs with the overlap and junction capacitors between g and s, for gg the
    gate's total."""
    first, second = pair
    charge = operating_point.mos_charges(mapping, values)[(first, second)]
    return charge if first == second else -charge


def _mos_names(mapping):
    names = [operating_point.printed_name(mapping[key])[0] for key in SMALL_SIGNAL]
    names += [mapping["intrinsic"][pair] for pair in CAPACITANCES.values()]
    return names + [*mapping["overlap"].values(), *mapping["junction"].values()]


def table_deck(kit, corner, passives=None):
    """The sweep deck of one corner, and the layout of what it saves."""
    facts = kit_facts(kit)
    if kit not in SWEEPS:
        raise TableError(f"no table sweep is set up for {kit}")
    sweep = SWEEPS[kit]
    if passives is None:
        passives = dict(facts["units"].values())
    mapping = facts["operating_point"]
    supply = corner_point(kit, corner)["vdd"]
    lines = [f"* MOS curves and passive units, table format {FORMAT}", corner_header(kit, corner), characterise.LIMITS,
             "vgate gate 0 0", "egate gate_neg 0 gate 0 -1"]
    layout = {"mos": {}, "passives": {}, "wanted": []}

    # MOS ROWS
    for index, (device, width) in enumerate(sweep["widths"].items()):
        if device not in facts["devices"] or facts["devices"][device]["kind"] not in ("nmos", "pmos"):
            raise TableError(f"{device} is not a MOS device of {kit}")
        lengths = length_grid(kit, device, sweep["longest"])
        _check_width(kit, device, width, lengths)
        sign = 1 if facts["devices"][device]["kind"] == "nmos" else -1
        elements = []
        for row, length in enumerate(lengths):
            path = f"xm{index}_{row}"
            lines.append(f"vd{index}_{row} d{index}_{row} 0 {sign * sweep['drain_volts']:g}")
            size = sweep["size"].format(length=length, width=width)
            lines.append(f"{path} d{index}_{row} {'gate' if sign > 0 else 'gate_neg'} 0 0 {device} "
                         f"{size} {sweep['mos_parameters']}")
            element = facts["devices"][device]["element"].format(path=path)
            elements.append(element)
            layout["wanted"] += [f"@{element}[{name}]" for name in _mos_names(mapping)]
        layout["mos"][device] = {"width": width, "lengths": lengths, "elements": elements}

    # PASSIVE UNITS
    for index, (device, parameters) in enumerate(passives.items()):
        if device not in facts["devices"]:
            raise TableError(f"{device} is not a device of {kit}")
        facts_device = facts["devices"][device]
        path = f"xu{index}"
        nodes = [f"u{index}"] + ["0"] * (len(facts_device["terminals"]) - 1)
        if facts_device["kind"] == "resistor":
            lines.append(f"iu{index} 0 u{index} {sweep['probe_amps']:g}")
        elif facts_device["kind"] == "capacitor":
            lines.append(f"vu{index} u{index} 0 0")
        else:
            raise TableError(f"{device} is neither a resistor nor a capacitor")
        lines.append(f"{path} {' '.join(nodes)} {device} {parameters}")

        # A capacitor unit takes its capacitance alone, without the feed resistor of its element
        resistor = facts_device["kind"] == "resistor"
        resistors = [name.format(path=path) for name in facts_device.get("resistors", [])] if resistor else []
        osdi_resistors = [name.format(path=path) for name in facts_device.get("osdi_resistors", [])] if resistor else []
        capacitors = {name.format(path=path): pair for name, pair in facts_device.get("capacitors", {}).items()}
        entry = {"kind": facts_device["kind"], "device": facts_device, "resistors": resistors,
                 "osdi_resistors": osdi_resistors, "capacitors": capacitors, "body": facts_device["terminals"][-1]}
        entry["wanted"] = [f"@{name}[{part}]" for name in resistors for part in ("i", "p")]
        entry["wanted"] += [f"@{name}[{part}]" for name in osdi_resistors
                            for part in operating_point.osdi_names(facts_device)]
        entry["wanted"] += [f"@{name}[capacitance]" for name in capacitors]
        layout["passives"][device] = entry
        layout["wanted"] += entry["wanted"]

    # CONTROL
    lines += [".control", "set num_threads=1", *[f"save {name}" for name in layout["wanted"]],
              f"dc vgate 0 {supply:g} {sweep['gate_step']:g}",
              "set wr_vecnames", "set wr_singlescale", f"wrdata {SWEEP_FILE} all", ".endc", ".end"]
    return "\n".join(lines) + "\n", layout


# SWEEP RESULTS
def read_sweep(path, wanted):
    """The sweep scale and every wanted vector of a wrdata file; a missing, garbled or
    infinite value fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise TableError(f"{path} holds fewer than two sweep points")
    header = [name.lower() for name in lines[0].split()]
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise TableError(f"{path} has rows of another length than its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise TableError(f"{path} holds a value that is not a number") from None
    columns = {}
    for position, name in enumerate(header):
        columns.setdefault(name, position)
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")
    vectors = {name: data[:, columns[name.lower()]] for name in wanted}
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise TableError(f"{name} in {path} is not a finite number at every point")
    scale = data[:, 0]
    if not np.all(np.isfinite(scale)) or np.any(np.diff(scale) <= 0):
        raise TableError(f"the sweep scale of {path} does not rise")
    return scale, vectors


def _curve(gate, vectors, element, mapping, width):
    values = {name: vectors[f"@{element}[{name}]"] for name in _mos_names(mapping)}

    def small_signal(key):
        name, sign = operating_point.printed_name(mapping[key])
        return sign * values[name]

    current = np.abs(small_signal("id"))
    density = current / width
    # A curve keeps the points from which its density rises to the end of the sweep, so
    # that it can be searched by density even where leakage flattens the lowest v(GS).
    falls = np.flatnonzero((np.diff(density) <= 0) | (density[:-1] <= 0))
    start = falls[-1] + 1 if len(falls) else 0
    if len(density) - start < FEWEST_POINTS:
        raise TableError(f"{element} rises in drain current over fewer than {FEWEST_POINTS} points")
    curve = {"density": density}
    for quantity, key in RATIOS.items():
        curve[quantity] = small_signal(key) / current
    curve["vdsat"] = np.abs(small_signal("vdsat"))
    curve["vgs"] = gate               # applied, where ngspice's vgs lies inside nrs
    for quantity, pair in CAPACITANCES.items():
        curve[quantity] = capacitance(values, mapping, pair) / width
    return {quantity: vector[start:].tolist() for quantity, vector in curve.items()}


def _unit(entry, vectors, probe_amps):
    printed = {name: float(vectors[name][0]) for name in entry["wanted"]}
    if entry["kind"] == "resistor":
        # ngspice reports r at the model's nominal temperature, so the resistance is
        # taken from the power and current of the probed unit, which hold the corner's.
        resistance = 0.0
        for name in entry["resistors"]:
            current, power = printed[f"@{name}[i]"], printed[f"@{name}[p]"]
            if not math.isclose(current, probe_amps, rel_tol=1e-3):
                raise TableError(f"{name} carries {current:.4g} A, not the probe's {probe_amps:.4g} A")
            resistance += power / current**2
        substrate = sum(printed[f"@{name}[capacitance]"] for name, pair in entry["capacitors"].items()
                        if entry["body"] in pair)

        # An R3 resistor holds its substrate capacitance inside. The unit's c_substrate takes
        # both ends together, as it takes both plate capacitors of a SKY130 unit.
        for name in entry["osdi_resistors"]:
            try:
                found, ends = operating_point.osdi_resistor(entry["device"], name, printed)
            except operating_point.OperatingPointError as error:
                raise TableError(str(error)) from None
            resistance += found
            substrate += sum(ends.values())
        return {"r": resistance, "c_substrate": substrate}
    return {"c": sum(printed[f"@{name}[capacitance]"] for name in entry["capacitors"])}


# TABLE
def _positive(value, what, unit):
    if not isinstance(value, numbers.Real) or isinstance(value, bool):
        raise TableError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise TableError(f"{what} is {value:g} {unit}, not a positive number")
    return value


class Table:
    """Curves of one kit and corner, each taken along the density at one grid length."""

    def __init__(self, data, path=None):
        self.kit = data["kit"]
        self.corner = data["corner"]
        self.temp = data["temp"]
        self.drain_volts = data["drain_volts"]
        self.fingerprint = data["fingerprint"]
        self.path = path
        self._units = data["units"]
        self._devices = {}
        for device, entry in data["devices"].items():
            curves = [([math.log(value) for value in curve["density"]], curve) for curve in entry["curves"]]
            self._devices[device] = {"width": entry["width"], "lengths": tuple(entry["lengths"]),
                                     "log_lengths": [math.log(length) for length in entry["lengths"]],
                                     "curves": curves}

    def _device(self, device):
        if device not in self._devices:
            raise TableError(f"no curves of {device} in the {self.kit} {self.corner} table: "
                             f"it holds {', '.join(self._devices)}")
        return self._devices[device]

    def lengths(self, device):
        return self._device(device)["lengths"]

    def width(self, device):
        return self._device(device)["width"]

    def _neighbours(self, device, length):
        entry = self._device(device)
        length = _positive(length, f"L of {device}", "um")
        logs = entry["log_lengths"]
        position = math.log(length)
        if not logs[0] <= position <= logs[-1]:
            raise TableError(f"L = {length:g} um of {device} is outside the grid, "
                             f"{entry['lengths'][0]:g} to {entry['lengths'][-1]:g} um")
        index = min(bisect.bisect_right(logs, position) - 1, len(logs) - 2)
        weight = (position - logs[index]) / (logs[index + 1] - logs[index])
        shares = [(index, 1.0 - weight), (index + 1, weight)]
        return [(entry["curves"][row], share) for row, share in shares if share > 0]

    def density_range(self, device, length):
        """The densities in A/um that a lookup at this length can take."""
        used = self._neighbours(device, length)
        return (max(math.exp(levels[0]) for (levels, _), _ in used),
                min(math.exp(levels[-1]) for (levels, _), _ in used))

    def lookup(self, device, quantity, density, length):
        """A quantity at a drain current density |Id|/W in A/um and a length in um."""
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity}: the tables hold {', '.join(QUANTITIES)}")
        used = self._neighbours(device, length)
        density = _positive(density, f"density of {device}", "A/um")
        level = math.log(density)
        low = max(levels[0] for (levels, _), _ in used)
        high = min(levels[-1] for (levels, _), _ in used)
        if not low <= level <= high:
            raise TableError(f"density {density:.4g} A/um of {device} at L = {length:g} um is outside "
                             f"{math.exp(low):.4g} to {math.exp(high):.4g} A/um, which the table covers there")
        value = 0.0
        for (levels, curve), share in used:
            points = curve[quantity]
            index = min(bisect.bisect_right(levels, level) - 1, len(levels) - 2)
            step = (level - levels[index]) / (levels[index + 1] - levels[index])
            value += share * (points[index] + step * (points[index + 1] - points[index]))
        return value

    def unit(self, device):
        """Values of one passive unit at the table's corner: r and c_substrate, or c."""
        if device not in self._units:
            raise TableError(f"no unit of {device} in the {self.kit} {self.corner} table: "
                             f"it holds {', '.join(self._units)}")
        return dict(self._units[device])


# STORAGE
def _numbers(values, what, fail):
    if not isinstance(values, list) or not all(type(value) in (int, float) for value in values):
        fail(f"{what} is not a list of numbers")
    if not all(math.isfinite(value) for value in values):
        fail(f"{what} holds a value that is not finite")
    return values


def _validated(data, path):
    def fail(reason):
        raise TableError(f"table {path}: {reason}; remove it to rebuild")

    if not isinstance(data, dict):
        fail("not a table")
    for key in ("format", "kit", "corner", "fingerprint", "temp", "drain_volts", "devices", "units"):
        if key not in data:
            fail(f"no {key}")
    if data["format"] != FORMAT:
        fail(f"format {data['format']}, not {FORMAT}")
    if not isinstance(data["devices"], dict) or not data["devices"]:
        fail("no devices")
    for device, entry in data["devices"].items():
        if not isinstance(entry, dict) or any(key not in entry for key in ("width", "lengths", "curves")):
            fail(f"{device} lacks its width, lengths or curves")
        _numbers([entry["width"]], f"the width of {device}", fail)
        lengths = _numbers(entry["lengths"], f"the lengths of {device}", fail)
        if len(lengths) < 2 or lengths[0] <= 0 or any(b <= a for a, b in zip(lengths, lengths[1:])):
            fail(f"the lengths of {device} do not rise from a positive value")
        if not isinstance(entry["curves"], list) or len(entry["curves"]) != len(lengths):
            fail(f"{device} has no list of {len(lengths)} curves, one for each length")
        for length, curve in zip(lengths, entry["curves"]):
            where = f"{device} at L = {length:g} um"
            if not isinstance(curve, dict):
                fail(f"the curve of {where} is not a table")
            missing = [name for name in ("density", *QUANTITIES) if name not in curve]
            if missing:
                fail(f"the curve of {where} lacks {', '.join(missing)}")
            density = _numbers(curve["density"], f"density of {where}", fail)
            if len(density) < 2 or density[0] <= 0 or any(b <= a for a, b in zip(density, density[1:])):
                fail(f"the density of {where} does not rise from a positive value")
            for quantity in QUANTITIES:
                if len(_numbers(curve[quantity], f"{quantity} of {where}", fail)) != len(density):
                    fail(f"{quantity} of {where} has {len(curve[quantity])} points for {len(density)} densities")
    if not isinstance(data["units"], dict):
        fail("no passive units")
    for device, unit in data["units"].items():
        if not isinstance(unit, dict) or set(unit) not in UNIT_VALUES:
            fail(f"the unit of {device} lacks r and c_substrate, or c")
        values = _numbers(list(unit.values()), f"the unit of {device}", fail)
        if any(value <= 0 for value in values):
            fail(f"the unit of {device} holds a value that is not positive")
    return Table(data, path)


def _read(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"table {path} cannot be read ({error}); remove it to rebuild") from None


def load(path):
    """A stored table, every value checked."""
    return _validated(_read(path), Path(path))


def build(kit, corner, workdir=None, passives=None):
    """The table of one kit and corner, read from workdir when it was built from the same
    deck, else swept and stored there. passives maps each passive unit to its instance
    parameters, by default the kit's own units."""
    deck, layout = table_deck(kit, corner, passives)
    fingerprint = hashlib.sha256(deck.encode()).hexdigest()
    folder = Path(workdir) if workdir is not None else ROOT / "build" / "tables" / kit
    path = folder / f"{corner}.json"
    if path.is_file():
        stored = _read(path)
        if isinstance(stored, dict) and stored.get("fingerprint") == fingerprint:
            return _validated(stored, path)

    # SWEEP
    rundir = folder / f"run_{corner}"
    try:
        log = characterise.run_deck(deck, rundir, "the sweep", kit)
    except characterise.CharacteriseError as error:
        raise TableError(f"{kit} tables at {corner}: {error}") from None
    for line in log.splitlines():
        if characterise.ERROR_LINE.match(line):
            raise TableError(f"{kit} tables at {corner}: ngspice reported {line.strip()}, see {rundir}/ngspice.log")
    gate, vectors = read_sweep(rundir / SWEEP_FILE, layout["wanted"])

    # CURVES AND UNITS
    mapping = kit_facts(kit)["operating_point"]
    devices = {}
    for device, entry in layout["mos"].items():
        curves = [_curve(gate, vectors, element, mapping, entry["width"]) for element in entry["elements"]]
        devices[device] = {"width": entry["width"], "lengths": entry["lengths"], "curves": curves}
    probe_amps = SWEEPS[kit]["probe_amps"]
    units = {device: _unit(entry, vectors, probe_amps) for device, entry in layout["passives"].items()}
    data = {"format": FORMAT, "kit": kit, "corner": corner, "fingerprint": fingerprint,
            "temp": corner_point(kit, corner)["temp"], "drain_volts": SWEEPS[kit]["drain_volts"],
            "devices": devices, "units": units}
    table = _validated(data, path)

    # Written aside and moved in, so that an interrupted build leaves no partial table
    folder.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".json.part")
    scratch.write_text(json.dumps(data))
    os.replace(scratch, path)
    return table
