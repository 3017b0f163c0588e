"""Size the read stage with optuna, each candidate screened by the equations and judged by batch ngspice."""

import argparse
import json
import math
import os
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from bomsen import batch, check, schematic, screen
from bomsen.kits import ROOT, BomsenError, expand_corners, kit_facts

CORNERS = ["tt", "slow_hot", "fast_cold"]
BENCHES = ["op", "ac", "noise", "psrr", "headroom"]
OBJECTIVE = "noise.input_uv"
SEED = 130
BUDGET = 160
ROUND = 8                     # candidates asked of the sampler before the batch runs them

# Margins over each binding and datasheet row's limit
MARGINS = {"gain_db": ("db", 0.5), "f_high_mhz": ("relative", 0.10), "input_uv": ("relative", 0.10),
           "psrr_10meg_db": ("db", 2.0), "bias_error_pct": ("absolute", 1.0)}
# A missed stretch row adds to the score, in uV for each unit of its shortfall
STRETCH_WEIGHT_UV = 10.0
STRETCH_UNITS = {"gain_db": ("db", 1.0), "psrr_10meg_db": ("db", 1.0), "f_low_khz": ("relative", 0.10),
                 "input_uv": ("relative", 0.10)}
FAILED_SCORE = 1e3            # told to the sampler for a candidate without figures
FAILED_VIOLATION = 10.0
SCREENED_VIOLATION = 0.01       # floor under the screen's own measure of a miss
SHORTLIST = 3                 # best candidates that go through the startup bench at once
SPREAD = 3.0                  # counts and lengths searched this far either way of the start point
BIAS_STEP_MA = 0.01

SENSOR = {"resistance": 30.0, "capacitance": 2e-12, "bias_ma": (1.0, 5.0)}
ROWS = {"sky130": ROOT / "signoff" / "read_stage_sky130.toml"}


class OptimiseError(BomsenError):
    pass


# SEARCH SPACE
@dataclass
class Variable:
    name: str                 # as the report prints it
    key: str                  # the sampler's parameter
    kind: str                 # count, length, ratio or bias
    low: float
    high: float


# Searched sizes of the read stage, by the report's name, with the size each sets
SEARCHED = [
    ("W1", "M1.mult", "count"),
    ("W2", "M2.mult", "count"),
    ("R2 units", "R2.mult", "count"),
    ("N", "N", "ratio"),
    ("C1", "C1.MF", "count"),
    ("C2", "C2.MF", "count"),
    ("GM bias", "gm.RB.L", "length"),
    ("sensor bias", "bias_ma", "bias"),
]


def start_point(kit):
    """The committed sizes and bench settings, as the search's first candidate."""
    kit_facts(kit)
    sizes = schematic.read_sizes()
    bench = schematic.read_bench_parameters()
    nominal_n = int(batch.spice_number(bench["nominal_n"]))
    if sizes["R1.count"] * sizes["R2.mult"] != nominal_n:
        raise OptimiseError(f"the benches take N = {nominal_n}, the schematic draws R1.count x R2.mult = "
                            f"{sizes['R1.count'] * sizes['R2.mult']}")
    values = {key: sizes[key] for _, key, kind in SEARCHED if kind in ("count", "length")}
    values["N"] = nominal_n
    values["bias_ma"] = batch.spice_number(bench["idac_set"]) * nominal_n * 1e3
    return sizes, values


def variables(start, sensor, ranges=None):
    """The search ranges, SPREAD either way of the start point unless given, the sensor bias
    from the sensor's range."""
    ranges = dict(ranges or {})
    unknown = sorted(set(ranges) - {key for _, key, _ in SEARCHED})
    if unknown:
        raise OptimiseError(f"no searched size {', '.join(unknown)}")
    found = []
    for name, key, kind in SEARCHED:
        if key in ranges:
            low, high = ranges[key]
        elif kind == "bias":
            low, high = sensor["bias_ma"]
        elif kind == "length":
            low, high = start[key] / SPREAD, start[key] * SPREAD
        else:
            low, high = max(1, math.ceil(start[key] / SPREAD)), math.floor(start[key] * SPREAD)
        if not (math.isfinite(low) and math.isfinite(high)) or low > high or low <= 0:
            raise OptimiseError(f"empty search range for {name} ({key}): {low:g} to {high:g}")
        found.append(Variable(name, key, kind, low, high))
    return found


def suggest(trial, variable):
    if variable.kind in ("count", "ratio"):
        return trial.suggest_int(variable.key, int(variable.low), int(variable.high), log=True)
    if variable.kind == "bias":
        low = math.ceil(variable.low / BIAS_STEP_MA - 1e-9) * BIAS_STEP_MA
        high = math.floor(variable.high / BIAS_STEP_MA + 1e-9) * BIAS_STEP_MA
        if low > high:
            raise OptimiseError(f"empty search range for {variable.name}: {variable.low:g} to {variable.high:g} mA")
        return trial.suggest_float(variable.key, low, high, step=BIAS_STEP_MA)
    return trial.suggest_float(variable.key, variable.low, variable.high, log=True)


def candidate_of(kit, values, sensor, bench_sensor):
    """Sizes and bench settings of one point of the search, snapped to the kit's grid and to
    whole unit counts. N is taken to the nearest whole count of R1 units."""
    grid = kit_facts(kit)["grid_um"]
    candidate = {key: int(round(values[key])) for _, key, kind in SEARCHED if kind == "count"}
    for _, key, kind in SEARCHED:
        if kind == "length":
            candidate[key] = round(round(values[key] / grid) * grid, 6)
    candidate["R1.count"] = max(1, round(values["N"] / candidate["R2.mult"]))
    nominal_n = candidate["R1.count"] * candidate["R2.mult"]
    candidate["bench.nominal_n"] = nominal_n
    candidate["bench.idac_set"] = float(f"{values['bias_ma'] * 1e-3 / nominal_n:.6g}")
    if sensor["resistance"] != bench_sensor["resistance"]:
        candidate["sensor.R"] = sensor["resistance"]
    if sensor["capacitance"] != bench_sensor["capacitance"]:
        candidate["sensor.C"] = sensor["capacitance"]
    return candidate


def bias_of(candidate):
    """The sensor bias that a candidate programmes, in A."""
    return candidate["bench.idac_set"] * candidate["bench.nominal_n"]


# ROWS
@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None         # with the margin
    high: float | None
    stretch: bool
    corners: list | None = None
    limit: str = ""           # as the specification gives it

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"


def _with_margin(figure, value, side):
    kind, amount = MARGINS.get(figure, ("absolute", 0.0))
    sign = 1 if side == "low" else -1
    if kind == "relative":
        return value * (1 + sign * amount)
    return value + sign * amount


def load_rows(path):
    """The rows of a sign-off configuration and of the limits file it includes. The Monte
    Carlo rows are left out, and listed apart, because each candidate has one sample."""
    path = Path(path)
    if not path.is_file():
        raise OptimiseError(f"rows file {path} not found")
    try:
        config = tomllib.loads(path.read_text())
        specs = list(config.get("spec", []))
        if "include" in config:
            included = ROOT / config["include"]
            if not included.is_file():
                raise OptimiseError(f"{path} includes {included}, which is not found")
            specs = list(tomllib.loads(included.read_text()).get("spec", [])) + specs
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{path} is not TOML: {error}") from None

    rows, left_out = [], []
    for spec in specs:
        if not isinstance(spec, dict) or "figure" not in spec or "name" not in spec:
            raise OptimiseError(f"{path}: a row without a name or a figure: {spec}")
        if spec.get("samples"):
            left_out.append(spec["name"])
            continue
        bench, _, figure = spec["figure"].partition(".")
        if not figure or ("min" not in spec and "max" not in spec):
            raise OptimiseError(f"{path}: row {spec['name']} needs a bench.figure and a min or a max")
        for bound in ("min", "max"):
            if bound in spec and (isinstance(spec[bound], bool) or not isinstance(spec[bound], (int, float))):
                raise OptimiseError(f"{path}: row {spec['name']} has {bound} = {spec[bound]!r}, not a number")
        stretch = bool(spec.get("stretch", False))
        low, high = spec.get("min"), spec.get("max")
        limit = " and ".join(part for part in (f">= {low:g}" if low is not None else "",
                                               f"<= {high:g}" if high is not None else "") if part)
        if not stretch:
            low = _with_margin(figure, low, "low") if low is not None else None
            high = _with_margin(figure, high, "high") if high is not None else None
        rows.append(Row(spec["name"], bench, figure, low, high, stretch, spec.get("corners"), limit))
    return rows, left_out


def headroom_rows():
    return [Row(f"headroom {role}", "headroom", check.figure(role), check.LIMIT_MV, None, False,
                limit=f">= {check.LIMIT_MV:g}") for role in check.NAMED]


# JUDGING
@dataclass
class Judged:
    row: Row
    corner: str
    value: float
    slack: float              # over the limit with its margin, in units of the limit; below zero misses


def _scale(row):
    limit = row.low if row.low is not None else row.high
    return max(abs(limit), 1.0)


def slack(row, value):
    parts = []
    if row.low is not None:
        parts.append((value - row.low) / _scale(row))
    if row.high is not None:
        parts.append((row.high - value) / _scale(row))
    return min(parts)


def judge(rows, figures, corners):
    """Every row at every corner that it applies to; a figure that is missing fails."""
    judged = []
    for row in rows:
        for corner in row.corners or corners:
            if corner not in corners:
                continue
            value = figures.get(corner, {}).get(row.key)
            if value is None or not math.isfinite(value):
                raise OptimiseError(f"no figure {row.key} at {corner} for row {row.name}")
            judged.append(Judged(row, corner, value, slack(row, value)))
    return judged


def worst_objective(figures, corners):
    """The worst corner's input noise and that corner."""
    values = {corner: figures[corner][OBJECTIVE] for corner in corners if OBJECTIVE in figures.get(corner, {})}
    if len(values) != len(corners):
        missing = sorted(set(corners) - set(values))
        raise OptimiseError(f"no {OBJECTIVE} at {', '.join(missing)}")
    corner = max(values, key=values.get)
    return values[corner], corner


def shortfall(row, value):
    """How far a stretch row is missed, in its units (zero when met)."""
    kind, unit = STRETCH_UNITS.get(row.figure, ("relative", 0.10))
    gaps = []
    if row.low is not None:
        gaps.append(row.low - value if kind == "db" else (row.low - value) / abs(row.low))
    if row.high is not None:
        gaps.append(value - row.high if kind == "db" else (value - row.high) / abs(row.high))
    return max(0.0, *gaps) / unit


# RECORDS
@dataclass
class Record:
    number: int
    candidate: dict
    figures: dict = field(default_factory=dict)      # corner -> {bench.figure: value}
    error: str = ""
    screened: list = field(default_factory=list)     # the screen's reasons to reject
    screen_violation: float = 0.0
    judged: list = field(default_factory=list)
    objective: float | None = None
    objective_corner: str = ""
    stretch_uv: float = 0.0
    startup: dict = field(default_factory=dict)      # corner -> {startup.figure: value}
    startup_error: str = ""

    @property
    def evaluated(self):
        return not self.screened

    @property
    def startup_done(self):
        return bool(self.startup or self.startup_error)

    @property
    def feasible(self):
        return self.evaluated and not self.error and not self.startup_error \
            and all(item.slack >= 0 for item in self.judged if not item.row.stretch)

    @property
    def score(self):
        if self.objective is None or self.error or self.screened:
            return FAILED_SCORE
        return self.objective + self.stretch_uv

    @property
    def violation(self):
        if self.screened:
            return SCREENED_VIOLATION + self.screen_violation
        if self.error or self.startup_error or self.objective is None:
            return FAILED_VIOLATION
        return sum(-item.slack for item in self.judged if not item.row.stretch and item.slack < 0)


def settle_record(record, rows, corners):
    """Judge a record's figures against the rows; a record without every figure fails."""
    if record.screened or record.error:
        return record
    try:
        record.judged = judge(rows, record.figures, corners)
        record.objective, record.objective_corner = worst_objective(record.figures, corners)
    except OptimiseError as error:
        record.error = str(error)
        return record
    record.stretch_uv = STRETCH_WEIGHT_UV * sum(shortfall(item.row, item.value)
                                                for item in record.judged if item.row.stretch)
    return record


def best(records):
    """The feasible record of least score, the earlier one on a tie; None when none is feasible."""
    feasible = [record for record in records if record.feasible]
    return min(feasible, key=lambda record: (record.score, record.number)) if feasible else None


def ranked(records):
    return sorted((record for record in records if record.feasible), key=lambda record: (record.score, record.number))


# SIMULATION
def simulate(kit, corners, candidates, workdir, jobs, benches=BENCHES):
    """Figures of each candidate: [{corner: {bench.figure: value}}, ...] and the errors."""
    figures = [{corner: {} for corner in corners} for _ in candidates]
    errors = [[] for _ in candidates]
    # The processes are shared out among the benches, which run at once
    workers = min(len(benches), jobs)
    shares = [jobs // workers + (1 if index < jobs % workers else 0) for index in range(workers)]
    shares += [1] * (len(benches) - workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {bench: pool.submit(batch.run, kit, bench, corners, candidates, Path(workdir) / bench, share)
                   for bench, share in zip(benches, shares)}
        for bench, future in futures.items():
            outcomes = future.result()
            for corner in corners:
                for index, outcome in enumerate(outcomes[corner]):
                    if outcome.failed:
                        errors[index].append(f"{bench} at {corner}: {outcome.error}")
                    else:
                        figures[index][corner].update({f"{bench}.{name}": value
                                                       for name, value in outcome.figures.items()})
    return figures, ["; ".join(messages) for messages in errors]


# SEARCH
@dataclass
class Settings:
    kit: str = "sky130"
    corners: list = field(default_factory=lambda: list(CORNERS))
    budget: int = BUDGET
    seed: int = SEED
    sampler: str = "tpe"
    round: int = ROUND
    jobs: int = 1
    sensor: dict = field(default_factory=lambda: dict(SENSOR))
    rows: Path | None = None
    ranges: dict = field(default_factory=dict)
    workdir: Path = ROOT / "build" / "optimise"


@dataclass
class Search:
    settings: Settings
    variables: list
    records: list
    start: Record
    winner: Record | None
    rows: list
    left_out: list
    seconds: float
    startup_checked: list = field(default_factory=list)


def _sampler(settings):
    if settings.sampler == "random":
        return optuna.samplers.RandomSampler(seed=settings.seed)
    if settings.sampler == "tpe":
        return optuna.samplers.TPESampler(seed=settings.seed, constant_liar=True)
    raise OptimiseError(f"unknown sampler {settings.sampler}: tpe or random")


def _key(candidate):
    return tuple(sorted(candidate.items()))


def search(settings, evaluate=None, screener=None, progress=None):
    """Run the search. evaluate(candidates, benches) gives (figures, errors) of each candidate, and
    tests hand in their own in place of ngspice."""
    kit = settings.kit
    kit_facts(kit)
    corners = expand_corners(kit, settings.corners)
    if settings.budget < 1:
        raise OptimiseError(f"the budget must be one candidate or more, not {settings.budget}")
    if settings.round < 1:
        raise OptimiseError(f"a round must hold one candidate or more, not {settings.round}")
    sensor = _checked_sensor(settings.sensor)
    rows_path = settings.rows or ROWS.get(kit)
    if rows_path is None:
        raise OptimiseError(f"no rows file known for {kit}: give one")
    rows, left_out = load_rows(rows_path)
    rows = [*rows, *headroom_rows()]
    simulated_rows = [row for row in rows if row.bench != "startup"]
    startup_rows = [row for row in rows if row.bench == "startup" and not row.stretch]

    start_sizes, start_values = start_point(kit)
    found_variables = variables(start_values, sensor, settings.ranges)
    bench_sensor = _bench_sensor(kit)
    workdir = Path(settings.workdir) / kit
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    if evaluate is None:
        def evaluate(candidates, benches):
            return simulate(kit, corners, candidates, workdir / "batch", settings.jobs, benches)
    began = time.monotonic()
    records, seen, started = [], {}, {}
    if screener is None:
        # The start point's settling time calibrates the screen's start-up estimate
        start = candidate_of(kit, start_values, sensor, bench_sensor)
        figures, errors = evaluate([start], ["startup"])
        started[_key(start)] = (figures[0], errors[0])
        settle = {corner: figures[0][corner]["startup.settle_us"] for corner in corners
                  if not errors[0] and "startup.settle_us" in figures[0].get(corner, {})}
        screener = screen.Screen(kit, corners, start_sizes, start_values["bias_ma"] * 1e-3, bench_sensor, settle,
                                 workdir)

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=_sampler(settings))
    study.enqueue_trial({variable.key: start_values[variable.key] for variable in found_variables})
    while len(records) < settings.budget:
        trials = [study.ask() for _ in range(min(settings.round, settings.budget - len(records)))]
        batch_records, to_run = [], []
        for trial in trials:
            values = {variable.key: suggest(trial, variable) for variable in found_variables}
            candidate = candidate_of(kit, values, sensor, bench_sensor)
            record = Record(len(records) + len(batch_records) + 1, candidate)
            if record.number > 1:
                found = screener.misses(candidate, bias_of(candidate), sensor, rows)
                record.screened = [miss.reason for miss in found]
                record.screen_violation = sum(miss.amount for miss in found)
            if not record.screened and _key(candidate) not in seen:
                to_run.append(record)
            batch_records.append(record)

        unique = {}
        for record in to_run:
            unique.setdefault(_key(record.candidate), record)
        if unique:
            figures, errors = evaluate([record.candidate for record in unique.values()], BENCHES)
            for record, found, error in zip(unique.values(), figures, errors):
                seen[_key(record.candidate)] = (found, error)
        for record in batch_records:
            if not record.screened:
                record.figures, record.error = seen[_key(record.candidate)]
                settle_record(record, simulated_rows, corners)
        # A candidate that would lead the search goes through the startup bench before the
        # sampler hears of it, so that the search learns where start-up is too slow.
        leading = min((record.score for record in records if record.feasible and record.startup_done),
                      default=math.inf)
        leaders = [record for record in batch_records if record.feasible and record.score < leading]
        check_startup(leaders, corners, startup_rows, evaluate, started)
        for trial, record in zip(trials, batch_records):
            trial.set_constraint("violation", record.violation)
            study.tell(trial, record.score)
        records += batch_records
        if progress:
            progress(records)

    winner, checked = _startup(corners, records, startup_rows, evaluate, started)
    _keep(records, workdir / "records.json")
    return Search(settings, found_variables, records, records[0], winner, rows, left_out,
                  time.monotonic() - began, checked)


def check_startup(records, corners, rows, evaluate, started):
    """The startup bench on records that have not been through it, each judged on its rows."""
    waiting = [record for record in records if not record.startup_done]
    unique = {}
    for record in waiting:
        if _key(record.candidate) not in started:
            unique.setdefault(_key(record.candidate), record)
    if unique:
        figures, errors = evaluate([record.candidate for record in unique.values()], ["startup"])
        for key, found, error in zip(unique, figures, errors):
            started[key] = (found, error)
    for record in waiting:
        record.startup, record.startup_error = started[_key(record.candidate)]
        if not record.startup_error:
            try:
                record.judged += judge(rows, record.startup, corners)
            except OptimiseError as error:
                record.startup_error = str(error)


def _startup(corners, records, rows, evaluate, started):
    """The best record that holds the startup rows, taking the ranked records a shortlist at
    a time through the startup bench; None when none holds them."""
    checked = [record for record in records if record.startup_done]
    while True:
        order = ranked(records)
        if not order:
            return None, checked
        if order[0].startup_done:
            return order[0], checked
        shortlist = [record for record in order if not record.startup_done][:SHORTLIST]
        check_startup(shortlist, corners, rows, evaluate, started)
        checked += shortlist


def _keep(records, path):
    """Every candidate with its figures, in the work folder, for a look after the search."""
    fields = ("number", "candidate", "figures", "error", "screened", "objective", "startup", "startup_error")
    path.write_text(json.dumps([{name: getattr(record, name) for name in fields} | {"score": record.score,
                                "feasible": record.feasible} for record in records], indent=1))


def _checked_sensor(sensor):
    checked = dict(SENSOR)
    checked.update(sensor or {})
    for name in ("resistance", "capacitance"):
        value = checked[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise OptimiseError(f"sensor {name} {value!r} must be a number above zero")
    bias = checked["bias_ma"]
    if not isinstance(bias, (list, tuple)) or len(bias) != 2:
        raise OptimiseError(f"sensor bias_ma must be a pair of mA, not {bias!r}")
    low, high = bias
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in bias) \
            or not 0 < low <= high:
        raise OptimiseError(f"empty search range for the sensor bias: {low} to {high} mA")
    checked["bias_ma"] = (float(low), float(high))
    return checked


def _bench_sensor(kit):
    deck = kit_facts(kit)["benches"] / "op.spice"
    if not deck.is_file():
        raise OptimiseError(f"bench deck {deck} not found: run make build first")
    _, defaults, _ = batch.parameterise(deck.read_text(), schematic.instances())
    return {"resistance": batch.spice_number(defaults["sensor.R"]),
            "capacitance": batch.spice_number(defaults["sensor.C"])}


# REPORT
def _value(record, corner, key):
    return record.figures.get(corner, {}).get(key, record.startup.get(corner, {}).get(key))


def _bounds(row):
    """The row's limits with their margins, as text."""
    return " and ".join(part for part in (f">= {row.low:.4g}" if row.low is not None else "",
                                          f"<= {row.high:.4g}" if row.high is not None else "") if part)


def _cell(value):
    return "-" if value is None else f"{value:.4g}"


def size_lines(result):
    """The searched sizes of the start point and of the best candidate, with their ranges."""
    start, winner = result.start, result.winner

    def shown(record, key):
        if record is None:
            return "-"
        value = bias_of(record.candidate) * 1e3 if key == "bias_ma" else record.candidate[key]
        return f"{value:.6g}"

    lines = [f"{'size':<16}{'key':<18}{'range':>20}{'start':>12}{'best':>12}"]
    for variable in result.variables:
        rows = [(variable.name, variable.key)]
        if variable.key == "N":
            rows = [("N", "bench.nominal_n"), ("R1 units", "R1.count")]
        elif variable.key == "bias_ma":
            rows = [("sensor bias mA", "bias_ma"), ("I_DAC", "bench.idac_set")]
        for number, (name, key) in enumerate(rows):
            span = f"{variable.low:g} to {variable.high:g}" if number == 0 else "-"
            lines.append(f"{name:<16}{key:<18}{span:>20}{shown(start, key):>12}{shown(winner, key):>12}")
    return lines


def comparison_lines(result):
    """The best candidate beside the start point, row by row and corner by corner."""
    corners = expand_corners(result.settings.kit, result.settings.corners)
    head = f"{'row':<24}{'limit':>16}{'with margin':>18}" + "".join(f"{corner + ' start':>18}{corner + ' best':>18}"
                                                                  for corner in corners)
    lines = [head]
    for row in result.rows:
        margin = _bounds(row)
        cells = []
        for corner in corners:
            applies = corner in (row.corners or corners)
            for record in (result.start, result.winner):
                value = _value(record, corner, row.key) if record is not None and applies else None
                cells.append(f"{_cell(value):>18}")
        lines.append(f"{row.name + (' (stretch)' if row.stretch else ''):<24}{row.limit:>16}{margin:>18}" + "".join(cells))
    return lines


def counts(result):
    records = result.records
    return {
        "asked": len(records),
        "rejected by the equations": sum(1 for record in records if record.screened),
        "evaluated by ngspice": sum(1 for record in records if record.evaluated),
        "failed in ngspice": sum(1 for record in records if record.evaluated and record.error),
        "feasible": sum(1 for record in records if record.feasible),
        "through the startup bench": len(result.startup_checked),
    }


def worst_gain(record, corners):
    values = [record.figures[corner]["ac.gain_db"] for corner in corners if "ac.gain_db" in record.figures.get(corner, {})]
    return min(values) if len(values) == len(corners) else None


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    corners = expand_corners(result.settings.kit, result.settings.corners)
    groups = {"feasible": [], "infeasible": []}
    for record in result.records:
        gain = worst_gain(record, corners)
        if record.evaluated and not record.error and gain is not None and record.objective is not None:
            groups["feasible" if record.feasible else "infeasible"].append((gain, record.objective))
    figure, axes = pyplot.subplots(figsize=(6, 4.2))
    for label, colour in (("infeasible", "0.7"), ("feasible", "tab:blue")):
        if groups[label]:
            axes.scatter(*zip(*groups[label]), s=12, c=colour, label=label)
    for label, record, marker in (("start", result.start, "s"), ("best", result.winner, "*")):
        if record is not None and record.objective is not None and worst_gain(record, corners) is not None:
            axes.scatter([worst_gain(record, corners)], [record.objective], s=90, marker=marker,
                         c="tab:red", label=label, zorder=3)
    axes.set_xlabel("worst-corner gain (dB)")
    axes.set_ylabel("worst-corner input noise (uV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def report(result, command, path):
    settings = result.settings
    corners = expand_corners(settings.kit, settings.corners)
    picture = Path(path).with_suffix(".png")
    plot(result, picture)
    sampler = {"tpe": "TPE", "random": "random"}[settings.sampler]
    winner = result.winner
    lines = [
        f"<!-- Generated by `{command}` (bomsen/optimise.py); do not edit. -->",
        "",
        f"# Sizing of the {settings.kit} read stage",
        "",
        f"The search ran optuna's {sampler} sampler at seed {settings.seed} over {settings.budget} candidates, "
        f"{settings.round} at a time, from the committed sizes, at {', '.join(corners)} on the schematic. "
        f"It took {result.seconds:.0f} s on {settings.jobs} ngspice processes at most.",
        "",
        "| Setting | Value |",
        "|---|---|",
        f"| sensor | {settings.sensor['resistance']:g} ohm, {settings.sensor['capacitance'] * 1e12:g} pF, "
        f"bias {settings.sensor['bias_ma'][0]:g} to {settings.sensor['bias_ma'][1]:g} mA |",
        f"| rows | {Path(settings.rows or ROWS[settings.kit]).relative_to(ROOT)} and the file it includes |",
        f"| objective | worst-corner {OBJECTIVE} |",
        "| margins | " + ", ".join(f"{name} {amount * 100:g} %" if kind == "relative" else
                                   f"{name} {amount:g}{' dB' if kind == 'db' else ''}"
                                   for name, (kind, amount) in MARGINS.items()) + " |",
        f"| headroom | {check.LIMIT_MV:g} mV on every device that the check names, supply lowered by "
        f"{check.SUPPLY_DROP_V * 1e3:g} mV |",
        f"| stretch rows | goals, {STRETCH_WEIGHT_UV:g} uV added to the score per unit of shortfall |",
        f"| rows left out | {', '.join(result.left_out) or 'none'} (one sample per candidate) |",
        "",
        "## Sizes",
        "",
        "| Size | Key | Range | Start | Best |",
        "|---|---|---|---|---|",
    ]
    for line in size_lines(result)[1:]:
        lines.append("| " + " | ".join(_columns(line, [16, 18, 20, 12, 12])) + " |")
    lines += ["", "## Figures", ""]
    if winner is None:
        lines += ["No candidate met every row, so only the start point is given.", ""]
    lines += ["The margin is the best candidate's figure less its limit with the margin, on the side of the limit.",
              "", "| Row | Limit | With margin | " + " | ".join(f"{corner} start | {corner} best | {corner} margin"
                                                          for corner in corners) + " |",
              "|---|---|---|" + "---|---|---|" * len(corners)]
    for row in result.rows:
        margin = _bounds(row)
        cells = []
        for corner in corners:
            applies = corner in (row.corners or corners)
            start_value = _value(result.start, corner, row.key) if applies else None
            best_value = _value(winner, corner, row.key) if winner and applies else None
            spare = None
            if best_value is not None:
                spare = min(([best_value - row.low] if row.low is not None else [])
                            + ([row.high - best_value] if row.high is not None else []))
            cells += [_cell(start_value), _cell(best_value), _cell(spare)]
        name = f"{row.name} (stretch)" if row.stretch else row.name
        lines.append(f"| {name} | {row.limit} | {margin} | " + " | ".join(cells) + " |")
    lines += ["", "## Candidates", "", "| Candidates | Count |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in counts(result).items()]
    if winner is not None:
        lines += ["", f"The best is candidate {winner.number}, with {winner.objective:.3f} uV at "
                      f"{winner.objective_corner} and a score of {winner.score:.3f}."]
    lines += ["", "## Noise against gain", "",
              f"![worst-corner noise against worst-corner gain]({picture.name})", ""]
    Path(path).write_text("\n".join(lines))
    return picture


def _columns(line, widths):
    cells, position = [], 0
    for width in widths:
        cells.append(line[position:position + width].strip())
        position += width
    return cells


# COMMAND
def _ranges(texts):
    ranges = {}
    for text in texts or []:
        key, _, span = text.partition("=")
        low, _, high = span.partition(":")
        try:
            ranges[key] = (float(low), float(high))
        except ValueError:
            raise OptimiseError(f"--range {text}: give KEY=LOW:HIGH") from None
    return ranges


def _sensor_file(path):
    if path is None:
        return dict(SENSOR)
    path = Path(path)
    if not path.is_file():
        raise OptimiseError(f"sensor file {path} not found")
    try:
        found = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"sensor file {path} is not TOML: {error}") from None
    unknown = sorted(set(found) - set(SENSOR))
    if unknown:
        raise OptimiseError(f"sensor file {path}: unknown {', '.join(unknown)}")
    return {**SENSOR, **found}


def write(result, cells=schematic.SCHEMATICS, benches=schematic.BENCHES):
    """The best candidate's sizes into the schematic and its bias into the benches."""
    winner = result.winner
    if winner is None:
        raise OptimiseError("no candidate to write")
    if any(key.startswith("sensor.") for key in winner.candidate):
        raise OptimiseError("the benches hold another sensor than the search's, so the sizes are not written")
    schematic.write_sizes({key: value for key, value in winner.candidate.items() if not key.startswith("bench.")},
                          cells)
    schematic.write_bench_parameters({"idac_set": winner.candidate["bench.idac_set"],
                                      "nominal_n": winner.candidate["bench.nominal_n"]}, benches)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen size", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--budget", type=int, default=BUDGET, help="candidates, the start point included")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--corner", action="append", help="default tt, slow_hot and fast_cold")
    parser.add_argument("--round", type=int, default=ROUND, help="candidates asked of the sampler at once")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    parser.add_argument("--sampler", choices=["tpe", "random"], default="tpe")
    parser.add_argument("--sensor", help="TOML with resistance (ohm), capacitance (F) and bias_ma = [low, high]")
    parser.add_argument("--rows", help="sign-off configuration whose rows constrain the search")
    parser.add_argument("--range", action="append", help="KEY=LOW:HIGH in place of a default search range")
    parser.add_argument("--write", action="store_true", help="write the best candidate into the schematic")
    parser.add_argument("--report", help="default doc/sizing_KIT.md")
    parser.add_argument("--no-report", action="store_true")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "optimise"))
    args = parser.parse_args(argv)

    try:
        settings = Settings(kit=args.kit, corners=args.corner or list(CORNERS), budget=args.budget, seed=args.seed,
                            sampler=args.sampler, round=args.round, jobs=max(1, args.jobs),
                            sensor=_sensor_file(args.sensor), rows=Path(args.rows) if args.rows else None,
                            ranges=_ranges(args.range), workdir=Path(args.workdir))

        def progress(records):
            found = best(records)
            print(f"size: {len(records)} of {settings.budget} candidates, "
                  f"best so far {f'{found.score:.3f}' if found else 'none'}", flush=True)

        result = search(settings, progress=progress)
        print("\n".join(size_lines(result)))
        print("\n".join(comparison_lines(result)))
        for name, value in counts(result).items():
            print(f"size: {name}: {value}")
        if not args.no_report:
            path = Path(args.report or ROOT / "doc" / f"sizing_{args.kit}.md")
            command = " ".join(["bomsen size", *(sys.argv[1:] if argv is None else argv)])
            report(result, command, path)
            print(f"size: report in {path}")
        if result.winner is None:
            print("size: no candidate met every row", file=sys.stderr)
            return 1
        print(f"size: best candidate {result.winner.number}, worst-corner noise {result.winner.objective:.3f} uV "
              f"at {result.winner.objective_corner}, score {result.winner.score:.3f}")
        if args.write:
            write(result)
            print("size: the best candidate is written into the schematic and the benches")
    except BomsenError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
