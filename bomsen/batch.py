"""Many candidates of the read stage in one ngspice process per corner."""

import argparse
import json
import logging
import math
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from spicelib import RawRead, SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from bomsen import characterise, check, noise, schematic
from bomsen.kits import (KITS, ROOT, BomsenError, clamp_size, corner_header, expand_corners, kit_facts,
                         size_ranges, write_spiceinit)

BENCHES = ["op", "ac", "noise", "psrr", "startup", "headroom"]
DEFAULT_BENCHES = ["op", "ac", "noise", "psrr"]
# The headroom bench is the op bench with the supply lowered and check's figures
DERIVED = {"headroom": ("op", check.SUPPLY_DROP_V)}

COUNTS = ("nf", "mult", "MF", "count", "nominal_n")
DRAWN = ("R1.count",)            # sizes that change the drawing rather than a value

# Values that belong to the bench rather than to the block: deck parameters, which
# alterparam sets by their own name, and the sensor's elements, which become parameters
BENCH_VALUES = {
    "bench.idac_set": ("param", "idac_set"),
    "bench.nominal_n": ("param", "nominal_n"),
    "sensor.R": ("element", "rsensor"),
    "sensor.C": ("element", "csense"),
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Which way each figure gets worse, for the worst corner
WORSE = {
    "bias_error_pct": "magnitude", "ratio_error_pct": "magnitude", "supply_ma": "higher",
    "idac_pin_mv": "lower", "idac_margin_mv": "lower", "dac_compliance_mv": "higher",
    "dac_headroom_mv": "lower", "gain_db": "lower", "f_high_mhz": "lower", "f_low_khz": "higher",
    "input_uv": "higher", "ngspice_uv": "higher", "total_uv": "higher", "psrr_10meg_db": "lower",
    "settle_us": "higher", "peak_pct": "higher",
    **{name: "lower" for name in check.FIGURES},
}
MARK = "@@"
PARSE_FAILURE = "circuit not parsed"
MESSAGE = re.compile(r"error|singular|converge|too small|not parsed|could not|failed|no such vector|"
                     r"iteration limit|out of interval", re.I)
# ngspice's own error lines, which fail a candidate even when its plot and figures exist.
# Notes and warnings pass: a gmin stepping that fails before source stepping converges
# leaves a good operating point.
ERROR_LINE = re.compile(r"^\s*(?:error|fatal)\b|^\s*doAnalyses:|simulation\(s\) aborted", re.I)


class BatchError(BomsenError):
    pass


# spicelib reports a run that leaves no raw file under ngspice's -r name as failed. The
# batch writes one raw file per candidate instead and judges each run from its log.
logging.getLogger("spicelib.RunTask").setLevel(logging.CRITICAL)


class Ngspice(NGspiceSimulator):
    # spicelib asks ngspice for a compatibility mode by default, which would clash with the
    # kit's start-up file that every other run of the project takes its mode from.
    _compatibility_mode = None


@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    error: str = ""
    sizes: dict = field(default_factory=dict)    # the candidate as simulated, after clamping

    @property
    def failed(self):
        return bool(self.error)


# PARAMETERS
def parameter(size):
    if BENCH_VALUES.get(size, ("",))[0] == "param":
        return BENCH_VALUES[size][1]
    return "size_" + re.sub(r"\W", "_", size).lower()


def spice_number(text):
    """A SPICE value such as 62.5u or 2p as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BatchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def check_candidates(candidates, catalogue):
    """Candidates as dicts of known sizes with positive values and whole counts."""
    if not isinstance(candidates, list) or not candidates:
        raise BatchError("candidates must be a non-empty list of mappings of size names to values")
    checked = []
    for number, candidate in enumerate(candidates, start=1):
        if not isinstance(candidate, dict):
            raise BatchError(f"candidate {number} is not a mapping of size names to values")
        for size, value in candidate.items():
            if size not in catalogue and size not in BENCH_VALUES:
                raise BatchError(f"candidate {number}: unknown size {size}")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BatchError(f"candidate {number}: {size} = {value!r} is not a number")
            if not value > 0:
                raise BatchError(f"candidate {number}: {size} = {value} must be above zero")
            if size.rsplit(".", 1)[1] in COUNTS and value != int(value):
                raise BatchError(f"candidate {number}: {size} = {value} must be a whole number")
        checked.append(dict(candidate))
    return checked


def clamp_candidate(kit, candidate, defaults, models, prefixes):
    """The candidate with W per finger and L of every MOS device in prefixes moved into
    the kit's bins and clear of their edges. A W or L that the candidate gives outside
    the kit's range is an error."""
    sizes = {**{size: spice_number(value) for size, value in defaults.items()}, **candidate}
    clamped = dict(candidate)
    for prefix in sorted(prefixes):
        facts = kit_facts(kit)["devices"].get(models.get(prefix, ""))
        if not facts or facts["kind"] not in ("nmos", "pmos") or f"{prefix}.L" not in sizes:
            continue
        fingers = sizes.get(f"{prefix}.nf", 1)
        widths, lengths = size_ranges(kit, models[prefix])
        for name, value, (low, high), per in ((f"{prefix}.W", sizes[f"{prefix}.W"] / fingers, widths, " per finger"),
                                              (f"{prefix}.L", sizes[f"{prefix}.L"], lengths, "")):
            if name in candidate and not low - 1e-9 <= value <= high + 1e-9:
                raise BatchError(f"{name} = {value:g} um{per} is outside the range of {models[prefix]} in {kit}, "
                                 f"{low:g} to {high:g} um")
        width, length = clamp_size(kit, models[prefix], sizes[f"{prefix}.W"], sizes[f"{prefix}.L"],
                                   sizes.get(f"{prefix}.nf", 1))
        for name, value in ((f"{prefix}.W", width), (f"{prefix}.L", length)):
            if abs(value - sizes[name]) > 1e-9:
                clamped[name] = round(value, 6)
    return clamped


def binned_prefixes(sizes):
    """Devices whose W, L or nf is a parameter, so that ngspice searches their bins."""
    return {size.rsplit(".", 1)[0] for size in sizes if size.rsplit(".", 1)[1] in ("W", "L", "nf")}


def parameterise(text, catalogue, keep=None, kit=schematic.DEFAULT_KIT):
    """The bench netlist with the sized values in keep (default every one) as parameters,
    the drawn value of every sized value, and the kit subcircuit of each sized device.
    Parameters and drawn values of lengths are in um on every kit."""
    drawing = schematic.drawing(kit)
    wanted, names = {}, {}
    for size, (cell, instance, prop) in catalogue.items():
        if size in DRAWN:
            continue
        wanted.setdefault((cell.lower(), instance.lower()), []).append((prop, size))
        names[(cell.lower(), instance.lower())] = f"{instance} in {cell}"

    lines, defaults, models, cell, found = [], {}, {}, None, set()
    raw_lines = text.splitlines()
    index = 0
    while index < len(raw_lines):
        line = raw_lines[index]
        index += 1
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            cell = words[1].lower()
        elif keyword == ".ends":
            cell = None
        key = (cell, keyword[1:]) if keyword.startswith("x") else None
        targets = [target for target in wanted if target[0] == key[0] and _unit_of(key[1], target[1])] \
            if key and cell else []
        if not targets:
            lines.append(line)
            continue
        while index < len(raw_lines) and raw_lines[index].startswith("+"):
            line += " " + raw_lines[index][1:].strip()
            index += 1
        for target in targets:
            for prop, size in wanted[target]:
                models[size.rsplit(".", 1)[0]] = next((word for word in line.split() if "=" not in word
                                                       and word in kit_devices()), "")
                for netlist_key in drawing["netlist_keys"][prop]:
                    pattern = re.compile(rf"(?<=\s){netlist_key}=(\S+)")
                    match = pattern.search(line)
                    if not match:
                        raise BatchError(f"{words[0]} in {cell} has no {netlist_key}=")
                    value, scale = match.group(1), ""
                    if prop in schematic.LENGTHS and drawing["lengths"] == "si":
                        um = schematic.length_um(value)
                        if um is None:
                            raise BatchError(f"{words[0]} in {cell} has {netlist_key}={value}, not a length")
                        value, scale = f"{um:.12g}", "*1e-6"
                    defaults.setdefault(size, value)
                    if keep is None or size in keep:
                        line = pattern.sub(f"{netlist_key}={{{parameter(size)}{scale}}}", line)
            found.add(target)
        lines.append(line)
    missing = sorted(names[target] for target in set(wanted) - found)
    if missing:
        raise BatchError(f"the netlist lacks {', '.join(missing)}")

    params = [f".param {parameter(size)}={value}" for size, value in sorted(defaults.items())
              if keep is None or size in keep]
    lines, bench_defaults, bench_params = _bench_values(lines, keep)
    defaults.update(bench_defaults)
    return characterise.wrap_deck("\n".join(lines), "\n".join(params + bench_params)), defaults, models


def _bench_values(lines, keep):
    """The deck's own parameters and the sensor's element values that the bench holds.
    A bench that lacks one (the ac bench has no nominal_n) leaves it out."""
    defaults, params, inside = {}, [], False
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        if inside:
            continue
        for size, (kind, name) in BENCH_VALUES.items():
            if kind == "param" and keyword == ".param":
                match = re.search(rf"(?<=\s){name}=(\S+)", line)
                if match:
                    if size in defaults:
                        raise BatchError(f"the bench sets {name} twice")
                    defaults[size] = match.group(1)
            elif kind == "element" and keyword == name:
                if size in defaults:
                    raise BatchError(f"the bench has two elements {name}")
                if len(words) < 4:
                    raise BatchError(f"element {name} of the bench has no value: {line}")
                defaults[size] = words[3]
                if keep is None or size in keep:
                    lines[index] = " ".join([*words[:3], f"{{{parameter(size)}}}", *words[4:]])
                    params.append(f".param {parameter(size)}={words[3]}")
    return lines, defaults, params


def kit_devices():
    return {name for facts in KITS.values() for name in facts["devices"]}


def _unit_of(element, instance):
    # R1's units R1a, R1b ... share the sizes of the instance R1
    return element == instance or (instance == "r1" and re.fullmatch(r"r1[a-z]+", element) is not None)


# CONTROL SCRIPT
def bench_body(text):
    """The bench's control lines, without the thread count that the batch sets once."""
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.S | re.M | re.I)
    if not match:
        raise BatchError("the bench deck has no control block")
    return [line for line in match.group(1).strip().splitlines() if not line.strip().lower().startswith("set num_threads")]


def candidate_lines(body, figures, outputs):
    """The bench with its files in the candidate's folder, then the plot it opened and its figures."""
    lines = [line.replace(noise.SPECTRUM_FILE, f"{outputs}/{noise.SPECTRUM_FILE}") for line in body]
    return lines + [f'echo "{MARK} plot $curplot"', f"write {outputs}/figures.raw {' '.join(figures)}"]


def control_script(body, figures, runs, folder):
    """One loop step per run of (number, assignments, seed or None): a fresh plot list, the
    candidate's parameters and mismatch seed, the bench, its figures."""
    lines = ["set num_threads=1"]
    for number, assignments, seed in runs:
        lines += [f'echo "{MARK} candidate {number}"', "destroy all"]
        lines += [f"alterparam {name}={value}" for name, value in assignments.items()]
        # The reset draws the mismatch again from the seed, which gives the sample that a
        # separate run with .option seed gives.
        if seed is not None:
            lines.append(f"setseed {seed}")
        lines.append("reset")
        lines += candidate_lines(body, figures, folder / f"candidate_{number}")
    lines.append(f'echo "{MARK} done"')
    return lines


# LOG AND RESULTS
def log_sections(log, numbers):
    """ngspice's output of each candidate, by number, in the order the script ran them."""
    sections, current = {}, None
    for line in log.splitlines():
        match = re.match(rf"^{MARK} candidate (\S+)$", line.strip())
        if match:
            expected = numbers[len(sections)] if len(sections) < len(numbers) else None
            if match.group(1) != str(expected):
                raise BatchError(f"garbled log: candidate {match.group(1)} where candidate {expected} was due")
            current = expected
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    if not sections:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise BatchError(f"ngspice stopped before the first candidate: {tail or 'empty log'}")
    return sections


def settle(sections, numbers, folder, figures, bench):
    """Outcomes of the candidates that the process ran, and the candidates left for a new one."""
    outcomes = {}
    for position, number in enumerate(numbers):
        if number not in sections:
            return outcomes, numbers[position:]        # the process died during the one before
        result = outcome(sections[number], folder / f"candidate_{number}", figures, bench)
        if any(PARSE_FAILURE in line for line in sections[number]):
            # After a failed parse ngspice keeps the last good circuit, so every later
            # candidate of this process is run again in a new one.
            outcomes[number] = result if result.failed else Outcome(error=f"reset failed: {PARSE_FAILURE}")
            return outcomes, numbers[position + 1:]
        outcomes[number] = result
    return outcomes, []


def _figure_print(line, figures):
    # The op bench prints bias_error_pct = ..., which MESSAGE would take for an error
    match = characterise.FIGURE_LINE.match(line)
    return match is not None and match.group(1) in figures


def outcome(section, outputs, figures, bench):
    messages = [line.strip() for line in section if MESSAGE.search(line) and not _figure_print(line, figures)]
    errors = [line.strip() for line in section if ERROR_LINE.search(line)]
    plot = next((line.split()[-1] for line in section if line.startswith(f"{MARK} plot ")), None)
    if plot is None:
        return Outcome(error="; ".join(messages) or "the candidate's run ended without a plot")
    if plot == "const" or plot.startswith("unknown"):
        return Outcome(error="; ".join(messages) or f"the analysis opened no plot (current plot {plot})")
    raw = outputs / "figures.raw"
    if not raw.is_file():
        return Outcome(error="; ".join(messages) or "ngspice wrote no figures")
    try:
        data = RawRead(str(raw))
    except Exception as error:                         # spicelib raises plain exceptions on a garbled raw
        return Outcome(error=f"{raw} unreadable: {error}")
    names = {name.lower(): name for name in data.get_trace_names()}
    missing = [name for name in figures if name.lower() not in names]
    if missing:
        return Outcome(error="; ".join(messages) or f"no figure {', '.join(missing)}")
    values = {}
    for name in figures:
        value = complex(data.get_trace(names[name.lower()]).get_wave()[0]).real
        values[name] = value
    if bench in characterise.POSTS:
        try:
            values = {**characterise.POSTS[bench](outputs), **values}
        except BomsenError as error:
            return Outcome(error=str(error))
    if errors:
        return Outcome(error=f"ngspice reported: {'; '.join(errors)}")
    broken = [f"{name} = {value}" for name, value in values.items() if not math.isfinite(value)]
    if broken:
        return Outcome(error=f"figure not finite: {', '.join(broken)}")
    return Outcome(figures=values)


# RUNNING
def deck_source(kit, bench, drawn_counts, workdir):
    """The xschem bench netlist, netlisted again from a schematic copy when a candidate
    changes the drawing."""
    facts = kit_facts(kit)
    if not drawn_counts:
        deck = facts["benches"] / f"{bench}.spice"
        if not deck.is_file():
            raise BatchError(f"bench deck {deck} not found: run make build first")
        return deck.read_text()
    label = "_".join(f"{parameter(size)}{value:g}" for size, value in sorted(drawn_counts.items()))
    copy = workdir / f"drawing_{label}"
    if not copy.exists():
        shutil.copytree(ROOT / "xschem", copy / "xschem")
        shutil.copytree(ROOT / "tb", copy / "tb")
        schematic.write_sizes(drawn_counts, copy / "xschem" / kit, kit=kit)
    output = copy / "netlists" / f"{bench}.spice"
    if not output.is_file():
        schematic.netlist(copy / "tb" / kit / f"{bench}.sch", output)
    return output.read_text()


def figures_of(bench):
    return check.FIGURES if bench == "headroom" else characterise.FIGURES[bench]


def run_processes(kit, bench, text, body, figures, assignments, pending, workdir, jobs, seeds=None):
    """One ngspice process per corner over its pending runs; the log of each. With seeds
    (run number -> seed) the kit's mismatch models are on."""
    # ngspice runs in the decks folder, beside the kit's start-up file
    write_spiceinit(kit, workdir / "decks")
    # spicelib's time-out is in seconds and None breaks its wait for a free slot, so no
    # limit is given as an infinite one. The decks' iteration limits end a run.
    runner = SimRunner(simulator=Ngspice, parallel_sims=jobs, timeout=math.inf, output_folder=workdir / "decks",
                       cwd=workdir / "decks")
    folders = {}
    for corner, numbers in pending.items():
        name = f"{bench}_{corner}_{numbers[0]}"
        folder = workdir / name
        for number in numbers:
            outputs = folder / f"candidate_{number}"
            shutil.rmtree(outputs, ignore_errors=True)
            outputs.mkdir(parents=True)
        header = corner_header(kit, corner, DERIVED.get(bench, (bench, 0.0))[1], mismatch=seeds is not None)
        deck = characterise.wrap_deck(text, header)
        script = control_script(body, figures, [(number, assignments[number], (seeds or {}).get(number))
                                                for number in numbers], folder)
        (folder / "batch.spice").write_text(characterise.replace_control(deck, script))
        runner.run(folder / "batch.spice", run_filename=f"{name}.spice", exe_log=True)
        folders[corner] = (folder, workdir / "decks" / name)
    runner.wait_completion()

    logs = {}
    for corner, (folder, stem) in folders.items():
        # spicelib renames the log of a run that exits with an error to .fail
        log_path = next((path for path in (stem.with_suffix(".log"), stem.with_suffix(".fail")) if path.is_file()),
                        None)
        if log_path is None:
            raise BatchError(f"ngspice wrote no log for {bench} at {corner}: {stem}.log")
        logs[corner] = (folder, log_path.read_text(errors="replace"))
    return logs


def run(kit, bench, corners, candidates, workdir, jobs=1):
    """Figures of every candidate at every corner: {corner: [Outcome, ...]}."""
    results = _run(kit, bench, corners, candidates, [None], workdir, jobs)
    return {corner: [outcomes[0] for outcomes in found] for corner, found in results.items()}


def run_samples(kit, bench, corners, candidates, seeds, workdir, jobs=1):
    """Figures of every candidate at every mismatch seed: {corner: [[Outcome per seed], ...]}.
    Every sample is a reset in the same process, so the models load once per corner."""
    if not isinstance(seeds, list) or not seeds or len(set(seeds)) != len(seeds) \
            or not all(isinstance(seed, int) and not isinstance(seed, bool) and seed > 0 for seed in seeds):
        raise BatchError(f"seeds must be a list of distinct whole numbers above zero, not {seeds!r}")
    return _run(kit, bench, corners, candidates, seeds, workdir, jobs)


def _run(kit, bench, corners, candidates, seeds, workdir, jobs):
    if bench not in BENCHES:
        raise BatchError(f"unknown bench {bench}: the benches are {', '.join(BENCHES)}")
    corners = expand_corners(kit, corners)
    catalogue = schematic.instances(kit=kit)
    candidates = check_candidates(candidates, catalogue)
    drawn = schematic.read_sizes(kit=kit)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    groups = {}
    for number, candidate in enumerate(candidates, start=1):
        drawing = tuple(sorted((size, candidate[size]) for size in DRAWN
                               if size in candidate and candidate[size] != drawn[size]))
        groups.setdefault(drawing, []).append(number)

    figures = figures_of(bench)
    results = {corner: {} for corner in corners}
    first = 1
    for drawing, numbers in groups.items():
        source = deck_source(kit, DERIVED.get(bench, (bench, 0.0))[0], dict(drawing), workdir)
        _, defaults, models = parameterise(source, catalogue, kit=kit)
        requested = {size for number in numbers for size in candidates[number - 1] if size not in DRAWN}
        for number in numbers:
            try:
                candidates[number - 1] = clamp_candidate(kit, candidates[number - 1], defaults, models,
                                                         binned_prefixes(requested))
            except BatchError as error:
                raise BatchError(f"candidate {number}: {error}") from None
        changed = sorted({size for number in numbers for size in candidates[number - 1]
                          if size not in DRAWN and size in defaults})
        # Sizes that no candidate sets stay numbers. In ngspice's HSPICE mode an instance
        # of a binned kit subcircuit with numbers for W and L keeps only its own bin, and
        # a reset expands it in about 1.5 ms against 5 ms with a parameter there.
        text, _, _ = parameterise(source, catalogue, keep=set(changed), kit=kit)
        body = ["op", *check.control_lines(kit, text)] if bench == "headroom" else bench_body(text)
        # Runs are numbered across the groups, each candidate once per seed
        steps = {}
        for number in numbers:
            for seed in seeds:
                steps[first + len(steps)] = (number, seed)
        first += len(steps)
        assignments = {step: {parameter(size): f"{candidates[number - 1].get(size, spice_number(defaults[size])):.9g}"
                              for size in changed} for step, (number, _) in steps.items()}
        drawn_seeds = None if seeds == [None] else {step: seed for step, (_, seed) in steps.items()}
        pending = {corner: list(steps) for corner in corners}
        while pending:
            logs = run_processes(kit, bench, text, body, figures, assignments, pending, workdir, jobs, drawn_seeds)
            following = {}
            for corner, (folder, log) in logs.items():
                outcomes, rest = settle(log_sections(log, pending[corner]), pending[corner], folder, figures, bench)
                for step, result in outcomes.items():
                    result.sizes = candidates[steps[step][0] - 1]
                    results[corner][steps[step]] = result
                if rest:
                    following[corner] = rest
            pending = following
    return {corner: [[results[corner][(number, seed)] for seed in seeds] for number in range(1, len(candidates) + 1)]
            for corner in corners}


def worst(outcomes, figure):
    """The worst corner of one figure and its value, over the corners that gave one."""
    sense = WORSE.get(figure)
    if sense is None:
        raise BatchError(f"no sense of worse known for {figure}")
    values = {corner: result.figures[figure] for corner, result in outcomes.items()
              if not result.failed and figure in result.figures}
    if not values:
        raise BatchError(f"no corner gave {figure}")
    key = {"higher": lambda item: item[1], "lower": lambda item: -item[1],
           "magnitude": lambda item: abs(item[1])}[sense]
    return max(values.items(), key=key)


# TABLE
def table(bench, corners, candidates, results):
    figures = figures_of(bench) if bench not in characterise.POSTS else ["input_uv", *figures_of(bench)]
    lines = [f"{'candidate':<10}{'corner':<12}" + "".join(f"{name:>22}" for name in figures)]
    for number in range(1, len(candidates) + 1):
        outcomes = {corner: results[corner][number - 1] for corner in corners}
        for corner, result in outcomes.items():
            if result.failed:
                lines.append(f"{number:<10}{corner:<12}FAILED: {result.error}")
            else:
                lines.append(f"{number:<10}{corner:<12}" + "".join(f"{result.figures[name]:>22.5g}" for name in figures))
        if len(corners) > 1 and any(not result.failed for result in outcomes.values()):
            cells = []
            for name in figures:
                try:
                    corner, value = worst(outcomes, name)
                    cells.append(f"{f'{value:.5g} {corner}':>22}")
                except BatchError:
                    cells.append(f"{'-':>22}")
            lines.append(f"{number:<10}{'worst':<12}" + "".join(cells))
    return "\n".join(f"{bench} {line}" for line in lines)


def read_candidates(path):
    path = Path(path)
    if not path.is_file():
        raise BatchError(f"candidate file {path} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BatchError(f"candidate file {path} is not JSON: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen batch", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", action="append", help="default tt; 'crossings' runs the kit's crossings")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="default op, ac, noise and psrr")
    parser.add_argument("--candidates", required=True, help="JSON list of mappings of size names to values")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "batch"))
    args = parser.parse_args(argv)

    try:
        candidates = read_candidates(args.candidates)
        corners = expand_corners(args.kit, args.corner or ["tt"])
        failed = False
        for bench in args.bench or DEFAULT_BENCHES:
            results = run(args.kit, bench, corners, candidates, Path(args.workdir) / args.kit / bench, args.jobs)
            print(table(bench, corners, candidates, results))
            failed |= any(result.failed for outcomes in results.values() for result in outcomes)
    except BomsenError as error:
        print(f"batch: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
