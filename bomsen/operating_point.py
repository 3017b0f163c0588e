"""Operating point of every device in a bench, mapped to the same quantities on every kit."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from bomsen import characterise, netlist
from bomsen.kits import BomsenError, corner_point, kit_facts

PRINTED = re.compile(r"^\s*(@\S+\[\w+\]|v\(\S+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)
BOLTZMANN = 1.380649e-23
TIGHT = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
SMALL_SIGNAL = ("gm", "gmb", "gds", "id", "vdsat", "vth", "vds", "vgs", "vbs")


class OperatingPointError(BomsenError):
    pass


@dataclass
class Device:
    path: str
    model: str
    kind: str
    nodes: dict
    params: dict
    values: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)   # (row, column) terminal -> dQrow/dVcol

    def __getitem__(self, name):
        if name not in self.values:
            raise OperatingPointError(f"{self.path} has no {name}")
        return self.values[name]

    def charge(self, row, column):
        return self.capacitance.get((row, column), 0.0)


@dataclass
class OperatingPoint:
    kit: str
    corner: str
    temp: float
    devices: dict
    voltages: dict                                   # flat node -> V
    printed: dict = field(default_factory=dict)      # other quantities asked of the op
    parameters: list = field(default_factory=list)   # the deck's .param lines

    def terminal_voltage(self, device, first, second):
        """Voltage between two terminals of a device at its nodes, outside any series resistance."""
        return self.voltages[device.nodes[first]] - self.voltages[device.nodes[second]]

    @property
    def kelvin(self):
        return self.temp + 273.15

    def device(self, path):
        if path not in self.devices:
            raise OperatingPointError(f"no device {path} at {self.corner}")
        return self.devices[path]


def _stamp(matrix, first, second, value):
    matrix[(first, first)] = matrix.get((first, first), 0.0) + value
    matrix[(second, second)] = matrix.get((second, second), 0.0) + value
    matrix[(first, second)] = matrix.get((first, second), 0.0) - value
    matrix[(second, first)] = matrix.get((second, first), 0.0) - value


def printed_name(name):
    """The quantity that ngspice prints for a mapped name, and the sign that it takes."""
    return (name[1:], -1.0) if name.startswith("-") else (name, 1.0)


def mos_charges(mapping, values):
    """dQrow/dVcol of a MOS device by terminal pair: the intrinsic parts in values, with the
    overlap and junction capacitors stamped in. Values may be numbers or arrays of a sweep."""
    matrix = {}
    for pair, name in mapping["intrinsic"].items():
        if name in values:
            sign = 1 if pair[0] == pair[1] else mapping["offdiagonal"]
            matrix[(pair[0], pair[1])] = sign * values[name]
    for pair, name in [*mapping["overlap"].items(), *mapping["junction"].items()]:
        _stamp(matrix, pair[0], pair[1], values[name])
    return matrix


def requests(kit, leaf):
    """The ngspice quantities that one leaf needs, as @name[parameter]."""
    facts = kit_facts(kit)
    if leaf.model in ("r", "c"):
        name = netlist.ngspice_name(leaf.path)
        return _resistor_requests(name) if leaf.model == "r" else [f"@{name}[capacitance]"]
    device = facts["devices"][leaf.model]
    if device["kind"] in ("nmos", "pmos"):
        mapping = facts["operating_point"]
        element = device["element"].format(path=leaf.path)
        names = [printed_name(mapping[key])[0] for key in SMALL_SIGNAL]
        names += [*mapping["intrinsic"].values(), *mapping["overlap"].values(), *mapping["junction"].values()]
        return [f"@{element}[{name}]" for name in names]
    wanted = []
    for resistor in device.get("resistors", []):
        wanted += _resistor_requests(resistor.format(path=leaf.path))
    for resistor in device.get("osdi_resistors", []):
        wanted += [f"@{resistor.format(path=leaf.path)}[{name}]" for name in osdi_names(device)]
    for capacitor in device.get("capacitors", {}):
        wanted.append(f"@{capacitor.format(path=leaf.path)}[capacitance]")
    return wanted


def _resistor_requests(element):
    return [f"@{element}[{name}]" for name in ("r", "m", "i", "p")]


def osdi_names(device):
    ends = device.get("substrate", {}).get("ends", {})
    return ["r_dc", "m", *[name for pair in ends.values() for name in pair]]


def osdi_resistor(device, element, printed):
    """Resistance and the substrate capacitance at each end of an R3 resistor, whose op gives
    r_dc (contacts included, at the corner's temperature) and the end areas and perimeters
    of one unit of m. The unit is linear: an ac run at 0.37 V across it gave r_dc exactly."""
    units = printed[f"@{element}[m]"]
    if not units > 0:
        raise OperatingPointError(f"{element} prints m = {units:g}, not a positive count")
    substrate = device.get("substrate", {})
    ends = {terminal: units * (substrate["ca"] * printed[f"@{element}[{area}]"]
                               + substrate["cp"] * printed[f"@{element}[{perimeter}]"])
            for terminal, (area, perimeter) in substrate.get("ends", {}).items()}
    return printed[f"@{element}[r_dc]"] / units, ends


def _resistance(element, printed):
    # ngspice reports r at the model's nominal temperature, so a resistor that carries
    # current takes its resistance from power and current, which hold the corner's.
    current, power = printed[f"@{element}[i]"], printed[f"@{element}[p]"]
    if abs(current) > 1e-12:
        return power / current**2
    return printed[f"@{element}[r]"] / printed[f"@{element}[m]"]


def parse_prints(log, wanted):
    """Values printed by ngspice's print, by request; a missing or garbled one fails."""
    found = {}
    for line in log.splitlines():
        if characterise.ERROR_LINE.match(line):
            raise OperatingPointError(f"ngspice reported: {line.strip()}")
        match = PRINTED.match(line)
        if match:
            name, value = match.groups()
            if not re.fullmatch(characterise.NUMBER, value):
                raise OperatingPointError(f"{name} printed as '{value}', not a number")
            found[name.lower()] = float(value)
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise OperatingPointError(f"not printed: {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    return {name: found[name.lower()] for name in wanted}


def map_leaf(kit, leaf, printed):
    facts = kit_facts(kit)
    if leaf.model in ("r", "c"):
        name = netlist.ngspice_name(leaf.path)
        device = Device(leaf.path, leaf.model, {"r": "resistor", "c": "capacitor"}[leaf.model], leaf.nodes, leaf.params)
        if leaf.model == "r":
            device.values["r"] = _resistance(name, printed)
        else:
            _stamp(device.capacitance, "a", "b", printed[f"@{name}[capacitance]"])
        return device

    facts_device = facts["devices"][leaf.model]
    device = Device(leaf.path, leaf.model, facts_device["kind"], leaf.nodes, leaf.params)
    if device.kind in ("nmos", "pmos"):
        mapping = facts["operating_point"]
        element = facts_device["element"].format(path=leaf.path)
        for key in SMALL_SIGNAL:
            name, sign = printed_name(mapping[key])
            device.values[key] = sign * printed[f"@{element}[{name}]"]
        names = [*mapping["intrinsic"].values(), *mapping["overlap"].values(), *mapping["junction"].values()]
        device.capacitance = mos_charges(mapping, {name: printed[f"@{element}[{name}]"] for name in names})
        return device

    resistance = 0.0
    for resistor in facts_device.get("resistors", []):
        resistance += _resistance(resistor.format(path=leaf.path), printed)
    for resistor in facts_device.get("osdi_resistors", []):
        found, ends = osdi_resistor(facts_device, resistor.format(path=leaf.path), printed)
        resistance += found
        for terminal, value in ends.items():
            _stamp(device.capacitance, terminal, facts_device["terminals"][-1], value)
    if facts_device.get("resistors") or facts_device.get("osdi_resistors"):
        device.values["r"] = resistance
    # ngspice reports a capacitor's value with its m already applied
    for capacitor, (first, second) in facts_device.get("capacitors", {}).items():
        _stamp(device.capacitance, first, second, printed[f"@{capacitor.format(path=leaf.path)}[capacitance]"])
    return device


def op_deck(kit, corner, netlist_path=None, supply_drop=0.0, benches=None, extra=()):
    """The op bench with its control block replaced by an op and the prints, the extra
    quantities among them."""
    text = characterise.bench_deck(kit, "op", corner, netlist_path, supply_drop, benches)
    leaves = netlist.flatten(text, kit)
    wanted = [name for leaf in leaves for name in requests(kit, leaf)]
    nodes = sorted({node for leaf in leaves for node in leaf.nodes.values()} - {"0"})
    wanted += [f"v({node})" for node in nodes]
    wanted += list(extra)
    # Tight tolerances, so that the small-signal values belong to the printed voltages
    control = ["set num_threads=1", f"option {TIGHT}", "op", *[f"print {name}" for name in wanted]]
    return characterise.replace_control(text, control), leaves, wanted


def run(kit, corner, workdir, netlist_path=None, supply_drop=0.0, benches=None, extra=()):
    """Operating point of every device at one corner, from the op bench, the supply lowered by supply_drop volts.
    The extra quantities are printed too and kept as they came."""
    point = corner_point(kit, corner)
    text, leaves, wanted = op_deck(kit, corner, netlist_path, supply_drop, benches, extra)
    rundir = Path(workdir) / f"op_{corner}"
    log = characterise.run_deck(text, rundir, f"op at {corner}", kit)
    try:
        printed = parse_prints(log, wanted)
    except OperatingPointError as error:
        raise OperatingPointError(f"op at {corner}: {error}, see {rundir}/ngspice.log") from None
    devices = {leaf.path: map_leaf(kit, leaf, printed) for leaf in leaves}
    voltages = {"0": 0.0}
    voltages.update({name[2:-1]: value for name, value in printed.items() if name.startswith("v(")})
    parameters = [line for line in netlist.logical_lines(text) if line.lower().startswith(".param")]
    return OperatingPoint(kit, corner, point["temp"], devices, voltages,
                          {name: printed[name] for name in extra}, parameters)
