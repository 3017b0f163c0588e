"""Device sizes of the read stage, read from and written to its xschem schematics on each kit."""

import argparse
import math
import numbers
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from bomsen.kits import KITS, ROOT, BomsenError, kit_facts

DEFAULT_KIT = "sky130"
TOP = "read_stage"
CELLS = ["read_stage", "gm", "cas_stack"]

# The tool's size names on every kit; kits.py gives the attribute that holds each
PROPERTIES = {"fet": ["W", "L", "nf", "mult"], "resistor": ["W", "L", "mult"], "capacitor": ["MF"]}
WHOLE = {"nf", "mult", "MF", "count"}
LENGTHS = {"W", "L"}
LABEL_SYMBOL = "devices/lab_pin.sym"

# SI suffixes of a length, as powers of ten over one um
SI_POWERS = {"f": -9, "p": -6, "n": -3, "u": 0, "m": 3}
SI_LENGTH = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)")

# R1 chain as drawn in read_stage.sch
CHAIN = "R1"
CHAIN_UNIT = re.compile(r"R1([a-z]+)")
CHAIN_PITCH = 80
RESISTOR_PIN = 30            # pin offset of the rotated res_high_po and rppd from their origin
BODY_PIN = 20                # res_high_po only, rppd takes its body from an attribute
SUPPLY_STUB = 20
REPLICA_COLUMN = (340, 760)  # x span of the replica branch, M3 sits below the chain

XSCHEM_LOG_ERRORS = ["symbol not found", "not found:", "error"]
MISSING_SYMBOL = "IS MISSING"        # netlist comment xschem writes for an unknown symbol

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INSTANCE = re.compile(r"C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{")
WIRE = re.compile(r"N (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", re.S)
ATTRIBUTE = re.compile(r'([^\s=]+)=("(?:\\.|[^"\\])*"|[^\s"]*)')


class SchematicError(BomsenError):
    pass


@dataclass
class Record:
    start: int
    end: int
    text: str


@dataclass(eq=False)
class Instance:
    record: Record
    symbol: str
    x: float
    y: float
    rotation: str
    flip: str
    block: int                # offset of the attribute block in the file
    attributes: dict          # key -> (value, start, end), offsets in the file

    @property
    def name(self):
        return self.attributes["name"][0] if "name" in self.attributes else ""


@dataclass
class Wire:
    record: Record
    points: tuple
    label: str


@dataclass
class Sheet:
    cell: str
    path: Path
    text: str
    records: list
    instances: list
    wires: list
    kit: str = DEFAULT_KIT


# KITS
def cells_folder(kit=DEFAULT_KIT):
    kit_facts(kit)
    return ROOT / "xschem" / kit


def benches_folder(kit=DEFAULT_KIT):
    kit_facts(kit)
    return ROOT / "tb" / kit


def drawing(kit):
    return kit_facts(kit)["drawing"]


def attribute(kit, prop):
    """The instance attribute that holds one of the tool's size names on a kit."""
    return drawing(kit)["attributes"][prop]


# NUMBERS
def _number(value):
    value = float(value)
    if value.is_integer():
        return str(int(value))
    return f"{value:.12g}"


def length_um(text):
    """A length written with an SI suffix (10u, 130n) in um; a bare number is in metres."""
    match = SI_LENGTH.fullmatch(text.strip())
    if not match:
        return None
    power = SI_POWERS[match.group(2)] if match.group(2) else 6
    mantissa = float(match.group(1))
    value = mantissa * 10**power if power >= 0 else mantissa / 10**-power
    return float(f"{value:.12g}")


def length_text(value, like):
    """A length in um written in the notation of like, the text it replaces."""
    match = SI_LENGTH.fullmatch(like.strip())
    suffix = match.group(2) if match and match.group(2) else "u"
    power = SI_POWERS[suffix]
    scaled = value / 10**power if power >= 0 else value * 10**-power
    return _number(float(f"{scaled:.12g}")) + suffix


def _written(kit, prop, value, like):
    if prop in LENGTHS and drawing(kit)["lengths"] == "si":
        return length_text(value, like)
    return _number(value)


# PARSING


def _records(text, path):
    records, start, depth, index = [], 0, 0, 0
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "\n" and depth == 0:
            records.append(Record(start, index + 1, text[start:index + 1]))
            start = index + 1
        index += 1
    if depth != 0:
        raise SchematicError(f"{path}: unbalanced braces")
    if start < len(text):
        records.append(Record(start, len(text), text[start:]))
    return records


def _instance(record, path):
    match = INSTANCE.match(record.text)
    if not match:
        raise SchematicError(f"{path}: unreadable instance: {record.text.strip()[:80]}")
    close = record.text.rstrip().rfind("}")
    block = record.text[match.end():close]
    attributes = {}
    for attribute in ATTRIBUTE.finditer(block):
        key, value = attribute.group(1), attribute.group(2)
        start = record.start + match.end() + attribute.start(2)
        if key in attributes:
            name = attributes.get("name", ("?",))[0]
            raise SchematicError(f"{path}: instance {name} sets {key} twice")
        attributes[key] = (value, start, start + len(value))
    try:
        x, y = float(match.group(2)), float(match.group(3))
    except ValueError:
        raise SchematicError(f"{path}: unreadable position: {record.text.strip()[:80]}") from None
    return Instance(record, match.group(1), x, y, match.group(4), match.group(5),
                    record.start + match.end(), attributes)


def _wire(record, path):
    match = WIRE.match(record.text)
    if not match:
        raise SchematicError(f"{path}: unreadable wire: {record.text.strip()}")
    try:
        points = tuple(float(match.group(index)) for index in range(1, 5))
    except ValueError:
        raise SchematicError(f"{path}: unreadable wire: {record.text.strip()}") from None
    label = re.search(r"lab=(\S+)", match.group(5))
    return Wire(record, points, label.group(1) if label else "")


def _parse(cell, path, text, kit=DEFAULT_KIT):
    records = _records(text, path)
    instances = [_instance(record, path) for record in records if record.text.startswith("C ")]
    wires = [_wire(record, path) for record in records if record.text.startswith("N ")]
    return Sheet(cell, path, text, records, instances, wires, kit)


def _load(folder, cell, kit=DEFAULT_KIT):
    path = Path(folder) / f"{cell}.sch"
    if not path.is_file():
        raise SchematicError(f"missing schematic {path}")
    return _parse(cell, path, path.read_bytes().decode(), kit)


def _kind(sheet, instance):
    for kind, pattern in drawing(sheet.kit)["symbols"].items():
        if re.fullmatch(pattern, instance.symbol):
            return kind
    if instance.symbol.startswith(drawing(sheet.kit)["library"]):
        raise SchematicError(f"{instance.name}: no sizes known for kit symbol {instance.symbol}")
    for other, facts in KITS.items():
        if other != sheet.kit and "drawing" in facts and instance.symbol.startswith(facts["drawing"]["library"]):
            raise SchematicError(f"{sheet.path.name}: {instance.name or 'an instance'} is {instance.symbol}, "
                                 f"a symbol of {other}, not of {sheet.kit}")
    return None


def _value(sheet, instance, prop):
    key = attribute(sheet.kit, prop)
    if key not in instance.attributes:
        raise SchematicError(f"{sheet.path.name}: instance {instance.name} has no {key}")
    text = instance.attributes[key][0]
    if prop in LENGTHS and drawing(sheet.kit)["lengths"] == "si":
        value = length_um(text)
        if value is None:
            raise SchematicError(f"{sheet.path.name}: instance {instance.name} has {key}={text}, not a length")
    elif NUMBER.fullmatch(text):
        value = float(text)
    else:
        raise SchematicError(f"{sheet.path.name}: instance {instance.name} has {key}={text}, not a number")
    if value <= 0:
        raise SchematicError(f"{sheet.path.name}: instance {instance.name} has {key}={text}, not above zero")
    if prop in WHOLE:
        if not value.is_integer():
            raise SchematicError(f"{sheet.path.name}: instance {instance.name} has {key}={text}, not a whole number")
        return int(value)
    return value


# CATALOGUE
def _suffix(index):
    letters = ""
    index += 1
    while index:
        index, rest = divmod(index - 1, 26)
        letters = chr(ord("a") + rest) + letters
    return letters


def _suffix_index(letters):
    index = 0
    for letter in letters:
        index = index * 26 + ord(letter) - ord("a") + 1
    return index - 1


def _chain_units(sheet):
    units = []
    for instance in sheet.instances:
        match = CHAIN_UNIT.fullmatch(instance.name)
        if match and _kind(sheet, instance) == "resistor":
            units.append((_suffix_index(match.group(1)), instance))
    units.sort(key=lambda unit: unit[0])
    if not units:
        raise SchematicError(f"{sheet.path.name}: no units of the {CHAIN} chain")
    if [index for index, _ in units] != list(range(len(units))):
        names = ", ".join(instance.name for _, instance in units)
        raise SchematicError(f"{sheet.path.name}: {CHAIN} units are not lettered a, b, c, ... ({names})")
    for _, instance in units:
        if _value(sheet, instance, "mult") != 1:
            key = attribute(sheet.kit, "mult")
            raise SchematicError(f"{sheet.path.name}: {CHAIN} unit {instance.name} must have {key}=1")
    return [instance for _, instance in units]


def _catalogue(sheet):
    """Size name -> (instance name, instances, property) for one schematic."""
    prefix = "" if sheet.cell == TOP else f"{sheet.cell}."
    chain = _chain_units(sheet) if sheet.cell == TOP else []
    catalogue = {}
    for instance in sheet.instances:
        kind = _kind(sheet, instance)
        if kind is None:
            continue
        if instance in chain:
            if instance is chain[0]:
                for key in ["W", "L", "count"]:
                    catalogue[f"{CHAIN}.{key}"] = (CHAIN, chain, key)
            continue
        if not instance.name:
            raise SchematicError(f"{sheet.path.name}: a {instance.symbol} instance has no name")
        for key in PROPERTIES[kind]:
            catalogue[f"{prefix}{instance.name}.{key}"] = (instance.name, [instance], key)
    return catalogue


def _sheets(folder, kit):
    folder = cells_folder(kit) if folder is None else folder
    return [_load(folder, cell, kit) for cell in CELLS]


def instances(folder=None, kit=DEFAULT_KIT):
    """Size name -> (cell, instance, property). The R1 chain is listed as instance R1, whose
    units R1a, R1b, ... all carry its W and L, and its count is the number of units."""
    return {name: (sheet.cell, instance, key)
            for sheet in _sheets(folder, kit)
            for name, (instance, _, key) in _catalogue(sheet).items()}


# READING
def _read(sheets):
    sizes = {}
    for sheet in sheets:
        for name, (_, devices, key) in _catalogue(sheet).items():
            if key == "count":
                sizes[name] = len(devices)
                continue
            values = {_value(sheet, device, key) for device in devices}
            if len(values) > 1:
                held = attribute(sheet.kit, key)
                listing = ", ".join(f"{device.name} {held}={device.attributes[held][0]}" for device in devices)
                raise SchematicError(f"{sheet.path.name}: units of {CHAIN} differ in {key} ({listing})")
            sizes[name] = values.pop()
    return sizes


def read_sizes(folder=None, kit=DEFAULT_KIT):
    """Every size of the read stage on a kit, lengths in um."""
    return _read(_sheets(folder, kit))


# WRITING
def _checked(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SchematicError(f"{name}: {value!r} is not a number")
    if value <= 0:
        raise SchematicError(f"{name}: {value} is not above zero")
    if name.rsplit(".", 1)[-1] in WHOLE:
        if not float(value).is_integer():
            raise SchematicError(f"{name}: {value} is not a whole number")
        return int(value)
    return float(value)


def _edited(text, edits):
    for start, end, replacement in sorted(edits, reverse=True):
        text = text[:start] + replacement + text[end:]
    return text


def write_sizes(sizes, folder=None, kit=DEFAULT_KIT):
    sheets = _sheets(folder, kit)
    current = _read(sheets)
    for name in sizes:
        if name not in current:
            raise SchematicError(f"unknown size {name}")
    wanted = {name: _checked(name, value) for name, value in sizes.items()}

    texts = {}
    for sheet in sheets:
        count = f"{CHAIN}.count"
        if sheet.cell == TOP and count in wanted and wanted[count] != current[count]:
            sheet = _parse(sheet.cell, sheet.path, _redrawn_chain(sheet, wanted[count]), sheet.kit)
        edits = []
        for name, (_, devices, key) in _catalogue(sheet).items():
            if key == "count" or name not in wanted or wanted[name] == current[name]:
                continue
            for device in devices:
                old, start, end = device.attributes[attribute(sheet.kit, key)]
                edits.append((start, end, _written(sheet.kit, key, wanted[name], old)))
        texts[sheet.path] = _edited(sheet.text, edits)

    for sheet in sheets:
        if texts[sheet.path] != sheet.text:
            sheet.path.write_bytes(texts[sheet.path].encode())


# BENCH PARAMETERS
# The benches' code blocks hold the programmed DAC current and the nominal N, which
# the sizing sets together with the block.
BENCH_PARAMETER = re.compile(r"(?<=\s)(idac_set|nominal_n)=([^\s\\\"]+)")


def _parameter_lines(text):
    return [(match.start(), match.end()) for match in re.finditer(r"(?<![\w.])\.param\s[^\n]*", text)]


def read_bench_parameters(folder=None, kit=DEFAULT_KIT):
    """idac_set and nominal_n as the benches set them; every bench that sets one must agree."""
    folder = benches_folder(kit) if folder is None else folder
    benches = sorted(Path(folder).glob("*.sch"))
    if not benches:
        raise SchematicError(f"no bench schematics in {folder}")
    found = {}
    for bench in benches:
        text = bench.read_text()
        for start, end in _parameter_lines(text):
            for match in BENCH_PARAMETER.finditer(text, start, end):
                found.setdefault(match.group(1), {})[bench.name] = match.group(2)
    for name, values in found.items():
        if len(set(values.values())) > 1:
            listing = ", ".join(f"{bench} {value}" for bench, value in sorted(values.items()))
            raise SchematicError(f"the benches disagree on {name} ({listing})")
    for name in ("idac_set", "nominal_n"):
        if name not in found:
            raise SchematicError(f"no bench in {folder} sets {name}")
    return {name: next(iter(values.values())) for name, values in found.items()}


def write_bench_parameters(values, folder=None, kit=DEFAULT_KIT):
    """Set idac_set and nominal_n wherever a bench's .param line holds them."""
    folder = benches_folder(kit) if folder is None else folder
    unknown = sorted(set(values) - {"idac_set", "nominal_n"})
    if unknown:
        raise SchematicError(f"unknown bench parameter {', '.join(unknown)}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise SchematicError(f"{name}: {value!r} is not a number above zero")
    if "nominal_n" in values and not float(values["nominal_n"]).is_integer():
        raise SchematicError(f"nominal_n: {values['nominal_n']} is not a whole number")
    read_bench_parameters(folder)

    for bench in sorted(Path(folder).glob("*.sch")):
        text = bench.read_text()
        edits = []
        for start, end in _parameter_lines(text):
            for match in BENCH_PARAMETER.finditer(text, start, end):
                if match.group(1) in values:
                    edits.append((match.start(2), match.end(2), f"{values[match.group(1)]:.6g}"))
        edited = _edited(text, edits)
        if edited != text:
            bench.write_text(edited)


# CHAIN REDRAWING
def _lab_pin(name, x, y, flip, net):
    return (f"C {{{LABEL_SYMBOL}}} {_number(x)} {_number(y)} 0 {flip} "
            f"{{name={name} sig_type=std_logic lab={net}}}\n")


def _segment(x, y1, y2, net):
    return f"N {_number(x)} {_number(y1)} {_number(x)} {_number(y2)} {{lab={net}}}\n"


def _moved(record, dy, path):
    if record.text.startswith("N "):
        wire = _wire(record, path)
        x1, y1, x2, y2 = wire.points
        tail = record.text.split("{", 1)[1]
        return f"N {_number(x1)} {_number(y1 + dy)} {_number(x2)} {_number(y2 + dy)} {{{tail}"
    instance = _instance(record, path)
    match = INSTANCE.match(record.text)
    return (f"C {{{instance.symbol}}} {_number(instance.x)} {_number(instance.y + dy)} "
            f"{instance.rotation} {instance.flip} {{{record.text[match.end():]}")


def _in_column(*xs):
    return all(REPLICA_COLUMN[0] <= x < REPLICA_COLUMN[1] for x in xs)


def _redrawn_chain(sheet, count):
    """Text of read_stage.sch with the R1 chain drawn as count units and M3 moved to its foot."""
    units = _chain_units(sheet)
    first = units[0]
    x, top = first.x, first.y
    net = CHAIN.lower()

    # Chain as drawn: unit i sits at top + i * pitch, each junction is two wire
    # segments with a label, and VDD comes in on a stub above the first unit.
    for index, unit in enumerate(units):
        if (unit.x, unit.y, unit.rotation, unit.flip) != (x, top + index * CHAIN_PITCH, first.rotation, first.flip):
            raise SchematicError(f"{sheet.path.name}: {unit.name} is off the {CHAIN} chain's column, "
                                 "so the chain cannot be redrawn")
    body_pin = drawing(sheet.kit)["body_pin"]
    labels = {(x, top - RESISTOR_PIN - SUPPLY_STUB): "VDD"}
    segments = {(x, top - RESISTOR_PIN, x, top - RESISTOR_PIN - SUPPLY_STUB): "VDD"}
    for index in range(len(units)):
        y = top + index * CHAIN_PITCH
        if body_pin:
            labels[(x + BODY_PIN, y)] = "VSS"
        if index < len(units) - 1:
            junction = f"{net}{_suffix(index)}"
            middle = y + CHAIN_PITCH / 2
            labels[(x, middle)] = junction
            segments[(x, y + RESISTOR_PIN, x, middle)] = junction
            segments[(x, middle, x, y + CHAIN_PITCH - RESISTOR_PIN)] = junction

    chain_records, label_names = set(), []
    for instance in sheet.instances:
        if instance in units:
            chain_records.add(instance.record.start)
            continue
        lab = instance.attributes.get("lab", ("",))[0]
        if instance.symbol == LABEL_SYMBOL and labels.get((instance.x, instance.y)) == lab:
            chain_records.add(instance.record.start)
            label_names.append(instance.name)
            del labels[(instance.x, instance.y)]
    wire_records = set()
    for wire in sheet.wires:
        if segments.get(wire.points) == wire.label:
            wire_records.add(wire.record.start)
            del segments[wire.points]
    if labels or segments:
        raise SchematicError(f"{sheet.path.name}: the {CHAIN} chain is not drawn as expected "
                             f"(missing labels {sorted(labels)} or wires {sorted(segments)})")

    # Anything else drawn across the chain would be stranded or shorted by the new
    # drawing, so it stops the redraw. What lies below the chain moves with its foot.
    bottom = top + (len(units) - 1) * CHAIN_PITCH + RESISTOR_PIN
    upper = top - RESISTOR_PIN - SUPPLY_STUB
    below = set()
    for wire in sheet.wires:
        if wire.record.start in wire_records:
            continue
        x1, y1, x2, y2 = wire.points
        if _in_column(x1, x2) and min(y1, y2) >= bottom:
            below.add(wire.record.start)
        elif _in_column(x1, x2) and max(y1, y2) >= upper and min(y1, y2) <= bottom:
            raise SchematicError(f"{sheet.path.name}: wire {wire.record.text.strip()} touches the {CHAIN} chain")
    for instance in sheet.instances:
        if instance.record.start in chain_records or not _in_column(instance.x):
            continue
        if instance.y >= bottom:
            below.add(instance.record.start)
        elif instance.y >= upper:
            raise SchematicError(f"{sheet.path.name}: instance {instance.name} sits on the {CHAIN} chain")
    for instance in sheet.instances:
        lab = instance.attributes.get("lab", ("",))[0]
        if instance.record.start not in chain_records and re.fullmatch(f"{net}[a-z]+", lab):
            raise SchematicError(f"{sheet.path.name}: {instance.name} taps the {CHAIN} chain at {lab}")

    # New drawing
    taken = {instance.name for instance in sheet.instances}
    numbers_held = [int(name[1:]) for name in label_names if re.fullmatch(r"l\d+", name)]
    number = min(numbers_held, default=1)
    while len(label_names) < (2 if body_pin else 1) * count:
        if f"l{number}" not in taken:
            label_names.append(f"l{number}")
        number += 1
    names = iter(label_names)
    unit_text = first.record.text
    name_value = first.attributes["name"]
    unit_head = INSTANCE.match(unit_text)
    drawn_units, drawn_wires = [], [_segment(x, top - RESISTOR_PIN, top - RESISTOR_PIN - SUPPLY_STUB, "VDD")]
    for index in range(count):
        y = top + index * CHAIN_PITCH
        block = unit_text[unit_head.end():]
        offset = name_value[1] - first.block
        block = block[:offset] + f"{CHAIN}{_suffix(index)}" + block[offset + len(name_value[0]):]
        drawn_units.append(f"C {{{first.symbol}}} {_number(x)} {_number(y)} {first.rotation} {first.flip} {{{block}")
        if index == 0:
            drawn_units.append(_lab_pin(next(names), x, top - RESISTOR_PIN - SUPPLY_STUB, 1, "VDD"))
        if body_pin:
            drawn_units.append(_lab_pin(next(names), x + BODY_PIN, y, 1, "VSS"))
        if index > 0:
            junction = f"{net}{_suffix(index - 1)}"
            middle = y - CHAIN_PITCH / 2
            drawn_units.append(_lab_pin(next(names), x, middle, 0, junction))
            drawn_wires.append(_segment(x, middle - CHAIN_PITCH / 2 + RESISTOR_PIN, middle, junction))
            drawn_wires.append(_segment(x, middle, y - RESISTOR_PIN, junction))
    shift = (count - len(units)) * CHAIN_PITCH

    parts, units_placed, wires_placed = [], False, False
    for record in sheet.records:
        if record.start in chain_records:
            if not units_placed:
                parts.extend(drawn_units)
                units_placed = True
        elif record.start in wire_records:
            if not wires_placed:
                parts.extend(drawn_wires)
                wires_placed = True
        elif record.start in below:
            parts.append(_moved(record, shift, sheet.path))
        else:
            parts.append(record.text)
    return "".join(parts)


# NETLIST
def _rc_file(schematic):
    # A kit folder may hold its own xschemrc (xschem/sg13g2), which its benches share
    kit_folder = schematic.parent
    cells = kit_folder.parent
    places = [kit_folder / "xschemrc", cells.parent / "xschem" / kit_folder.name / "xschemrc",
              cells / "xschemrc", cells.parent / "xschem" / "xschemrc"]
    for rc in places:
        if rc.is_file():
            return rc
    raise SchematicError(f"no xschemrc for {schematic} (looked in {', '.join(str(place.parent) for place in places)})")


def _kit_xschemrc(rc):
    """The kit's own xschemrc, which the project's rc sources from $PDK_ROOT."""
    match = re.search(r"^\s*source\s+\$env\(PDK_ROOT\)/(\S+)", Path(rc).read_text(), re.M)
    if not match:
        raise SchematicError(f"{rc} sources no kit xschemrc under $env(PDK_ROOT)")
    return match.group(1)


def netlist(schematic, output, top_is_subckt=False, rc=None):
    """Write the SPICE netlist of a schematic with xschem. xschem/netlist.mk calls this too."""
    schematic, output = Path(schematic).resolve(), Path(output).resolve()
    if not schematic.is_file():
        raise SchematicError(f"missing schematic {schematic}")
    rc = Path(rc).resolve() if rc else _rc_file(schematic)
    if not rc.is_file():
        raise SchematicError(f"missing xschemrc {rc}")
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    kit_rc = Path(pdk_root) / _kit_xschemrc(rc)
    if not kit_rc.is_file():
        raise SchematicError(f"missing {kit_rc}, check PDK_ROOT")
    xschem = shutil.which("xschem")
    if not xschem:
        raise SchematicError("xschem is not on the PATH")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)

    # A fresh HOME keeps a user's ~/.xschem out of the netlist, and parallel runs
    # would otherwise collide on xschem's temporary names.
    with tempfile.TemporaryDirectory(prefix="bomsen-xschem-") as scratch:
        home, folder = Path(scratch) / "home", Path(scratch) / "netlist"
        (home / ".xschem").mkdir(parents=True)
        folder.mkdir()
        extra = "set top_is_subckt 1" if top_is_subckt else ""
        tcl = f"set undo_type memory; set bespice_listen_port {{}}; set XSCHEM_TMP_DIR {{{home}}}; {extra}"
        command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl,
                   "-o", str(folder), "-N", output.name, str(schematic)]
        environment = dict(os.environ, HOME=str(home), PDK_ROOT=pdk_root)
        run = subprocess.run(command, cwd=scratch, env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        log = run.stdout
        written = folder / output.name
        if run.returncode != 0:
            raise SchematicError(f"xschem failed on {schematic} (exit {run.returncode}):\n{log}")
        if not written.is_file() or written.stat().st_size == 0:
            raise SchematicError(f"xschem wrote no netlist for {schematic}:\n{log}")
        complaints = [line for line in log.splitlines()
                      if any(word in line.lower() for word in XSCHEM_LOG_ERRORS)]
        if complaints:
            raise SchematicError(f"xschem reported errors on {schematic}:\n" + "\n".join(complaints))

        # A symbol that cannot be found is left silent in the log under -q, xschem
        # only writes a comment line in its place.
        missing = [line for line in written.read_text().splitlines() if MISSING_SYMBOL in line]
        if missing:
            raise SchematicError(f"xschem found no symbol for {schematic}:\n" + "\n".join(missing))
        shutil.move(written, output)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bomsen.schematic", description="netlist a schematic with xschem")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--top-is-subckt", action="store_true", help="write the top cell as a .subckt")
    args = parser.parse_args(argv)
    try:
        netlist(args.schematic, args.output, top_is_subckt=args.top_is_subckt)
    except BomsenError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
