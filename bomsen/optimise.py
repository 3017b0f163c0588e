"""Size the read stage with optuna, each candidate screened by the equations and judged by batch ngspice."""

import argparse
import json
import math
import os
import shutil
import statistics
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
STARTUP = "startup"
OBJECTIVE = "noise.input_uv"
SEED = 130
BUDGET = 160
ROUND = 8                     # candidates asked of the sampler before the batch runs them

# Margins towards the inside of each held row's limit, by figure. A held row whose figure
# has none stops the search. The headroom figures already hold 50 mV over v(DSAT) with the
# supply 30 mV low, so their margin only covers the metal that extraction adds. Extraction
# takes f high down by 31.5 % at slow_hot and raises the noise by up to 15 % (the
# hand-sized block and candidate 362 of the moonshot search at commit 507cd2f, each from
# the schematic to its whole sign-off run), so those two margins cover that.
MARGINS = {
    "gain_db": ("db", 0.5), "f_high_mhz": ("relative", 0.50), "f_low_khz": ("relative", 0.10),
    "input_uv": ("relative", 0.20), "psrr_10meg_db": ("db", 2.0), "bias_error_pct": ("absolute", 1.0),
    "supply_ma": ("relative", 0.10), "idac_margin_mv": ("absolute", 10.0), "idac_pin_mv": ("absolute", 10.0),
    "dac_compliance_mv": ("absolute", 10.0), "dac_headroom_mv": ("absolute", 5.0),
    "settle_us": ("relative", 0.10), "peak_pct": ("absolute", 2.0),
    **{name: ("absolute", 5.0) for name in check.FIGURES},
}
# Statistics of a Monte Carlo row that the search can hold: every sample, or the band of
# three standard deviations about the mean
STATISTICS = (None, "3sigma")
# A missed stretch row adds to the score, in uV for each unit of its shortfall
STRETCH_WEIGHT_UV = 10.0
STRETCH_UNITS = {"gain_db": ("db", 1.0), "psrr_10meg_db": ("db", 1.0), "f_low_khz": ("relative", 0.10),
                 "input_uv": ("relative", 0.10)}
FAILED_SCORE = 1e3            # told to the sampler for a candidate without figures
FAILED_VIOLATION = 10.0
SCREENED_VIOLATION = 0.01       # floor under the screen's own measure of a miss
CHECK_COST = 1                # evaluations of the budget that one leader check takes
SPREAD = 3.0                  # counts and lengths searched this far either way of the start point
BIAS_STEP_MA = 0.01

SENSOR = {"resistance": 30.0, "capacitance": 2e-12, "bias_ma": (1.0, 5.0)}
# The block's sign-off rows, datasheet rows included, hold only for the block's own
# sensor. Another sensor is held to the specification's rows alone.
ROWS = {kit: ROOT / "signoff" / f"read_stage_{kit}.toml" for kit in ("sky130", "sg13g2")}
LIMITS = {kit: ROOT / "signoff" / f"read_stage_{kit}.limits.toml" for kit in ("sky130", "sg13g2")}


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
    sizes = schematic.read_sizes(kit=kit)
    bench = schematic.read_bench_parameters(kit=kit)
    nominal_n = int(batch.spice_number(bench["nominal_n"]))
    if sizes["R1.count"] * sizes["R2.mult"] != nominal_n:
        raise OptimiseError(f"the benches take N = {nominal_n}, the schematic draws R1.count x R2.mult = "
                            f"{sizes['R1.count'] * sizes['R2.mult']}")
    values = {key: sizes[key] for _, key, kind in SEARCHED if kind in ("count", "length")}
    values["N"] = nominal_n
    values["bias_ma"] = batch.spice_number(bench["idac_set"]) * nominal_n * 1e3
    return sizes, values


def check_build(kit, sizes, bench):
    """The built bench netlists hold the schematic's sizes and bench settings. A build left
    behind by an edit of the schematic would make the batch run another start point than
    the one that the screen and the report take from the schematic."""
    catalogue = schematic.instances(kit=kit)
    folder = kit_facts(kit)["benches"]
    drawn = {**sizes, **{f"bench.{name}": batch.spice_number(value) for name, value in bench.items()}}
    stale = []
    for name in dict.fromkeys([*(batch.DERIVED.get(name, (name,))[0] for name in BENCHES), STARTUP]):
        deck = folder / f"{name}.spice"
        if not deck.is_file():
            raise OptimiseError(f"bench deck {deck} not found: run make build first")
        _, defaults, _ = batch.parameterise(deck.read_text(), catalogue, kit=kit)
        for size, value in sorted(defaults.items()):
            built = batch.spice_number(value)
            if size in drawn and not math.isclose(built, drawn[size], rel_tol=1e-9):
                stale.append(f"{name}.spice {size} {value} against {drawn[size]:g}")
    if stale:
        raise OptimiseError(f"the bench netlists in {folder} do not hold the schematic's sizes "
                            f"({'; '.join(stale[:4])}{'; ...' if len(stale) > 4 else ''}): run make build")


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
            _check_range(name, key, kind, low, high, sensor)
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


def _check_range(name, key, kind, low, high, sensor):
    """A range given by the user must lie where the block can be drawn and the sensor biased."""
    if not (math.isfinite(low) and math.isfinite(high)) or low > high or low <= 0:
        raise OptimiseError(f"empty search range for {name} ({key}): {low:g} to {high:g}")
    if kind in ("count", "ratio") and (low != int(low) or high != int(high)):
        raise OptimiseError(f"{name} ({key}) is a count of units: {low:g} to {high:g} must be whole numbers")
    if kind == "bias":
        least, most = sensor["bias_ma"]
        if low < least or high > most:
            raise OptimiseError(f"sensor bias range {low:g} to {high:g} mA ({key}) is outside the sensor's "
                                f"{least:g} to {most:g} mA")


def start_inside(start, found_variables):
    """The start point moved into the search ranges, with each move as (name, from, to)."""
    moved, moves = dict(start), []
    for variable in found_variables:
        value = min(max(start[variable.key], variable.low), variable.high)
        if variable.kind in ("count", "ratio"):
            value = min(max(round(value), math.ceil(variable.low)), math.floor(variable.high))
        elif variable.kind == "bias":
            least = math.ceil(variable.low / BIAS_STEP_MA - 1e-9) * BIAS_STEP_MA
            most = math.floor(variable.high / BIAS_STEP_MA + 1e-9) * BIAS_STEP_MA
            value = round(min(max(round(value / BIAS_STEP_MA) * BIAS_STEP_MA, least), most), 6)
        moved[variable.key] = value
        # The sensor bias is also snapped to its step, which is no move into the range
        if not variable.low <= start[variable.key] <= variable.high:
            moves.append((variable.name, start[variable.key], value))
    return moved, moves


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
    samples: int = 0          # mismatch samples, for a Monte Carlo row
    statistic: str | None = None

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"


def _with_margin(row_name, figure, value, side):
    if figure not in MARGINS:
        raise OptimiseError(f"row {row_name} ({figure}) has no margin: give one in optimise.MARGINS")
    kind, amount = MARGINS[figure]
    sign = 1 if side == "low" else -1
    if kind == "relative":
        return value * (1 + sign * amount)
    return value + sign * amount


def _specs(path, chain=()):
    """The spec rows of a configuration and of every file that it includes, included first.
    Included paths are taken from the project's folder, as sign-off takes them."""
    if path.resolve() in chain:
        raise OptimiseError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise OptimiseError(f"{path} is not TOML: {error}") from None
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise OptimiseError(f"{path}: include must be a path or a list of paths")
    specs = []
    for name in includes:
        included = ROOT / name
        if not included.is_file():
            raise OptimiseError(f"{path} includes {included}, which is not found")
        specs += _specs(included, (*chain, path.resolve()))
    return specs + list(config.get("spec", []))


def load_rows(path):
    """The rows of a sign-off configuration and of the files it includes, each held limit
    moved inwards by its margin."""
    path = Path(path)
    if not path.is_file():
        raise OptimiseError(f"rows file {path} not found")
    specs = _specs(path)
    names = [spec.get("name") for spec in specs if isinstance(spec, dict)]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise OptimiseError(f"{path}: rows named twice: {', '.join(map(str, twice))}")

    rows = []
    for spec in specs:
        if not isinstance(spec, dict) or "figure" not in spec or "name" not in spec:
            raise OptimiseError(f"{path}: a row without a name or a figure: {spec}")
        bench, _, figure = spec["figure"].partition(".")
        if not figure or ("min" not in spec and "max" not in spec):
            raise OptimiseError(f"{path}: row {spec['name']} needs a bench.figure and a min or a max")
        for bound in ("min", "max"):
            if bound in spec and (isinstance(spec[bound], bool) or not isinstance(spec[bound], (int, float))):
                raise OptimiseError(f"{path}: row {spec['name']} has {bound} = {spec[bound]!r}, not a number")
        samples = spec.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0 or samples == 1:
            raise OptimiseError(f"{path}: row {spec['name']} has samples = {samples!r}, not a count of two or more")
        statistic = spec.get("statistic")
        if samples and statistic not in STATISTICS:
            raise OptimiseError(f"{path}: row {spec['name']} takes the statistic {statistic}, which the search "
                                f"cannot hold (it holds every sample or 3sigma)")
        stretch = bool(spec.get("stretch", False))
        low, high = spec.get("min"), spec.get("max")
        limit = " and ".join(part for part in (f">= {low:g}" if low is not None else "",
                                               f"<= {high:g}" if high is not None else "") if part)
        if not stretch:
            low = _with_margin(spec["name"], figure, low, "low") if low is not None else None
            high = _with_margin(spec["name"], figure, high, "high") if high is not None else None
        rows.append(Row(spec["name"], bench, figure, low, high, stretch, spec.get("corners"), limit,
                        samples, statistic))
    return rows


def headroom_rows():
    return [Row(f"headroom {role}", "headroom", check.figure(role),
                _with_margin(f"headroom {role}", check.figure(role), check.LIMIT_MV, "low"), None, False,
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


def slack(row, value, high_value=None):
    """Room inside the row's limits, the low limit taken by value and the high one by
    high_value (value unless given); below zero misses."""
    high_value = value if high_value is None else high_value
    parts = []
    if row.low is not None:
        parts.append((value - row.low) / _scale(row))
    if row.high is not None:
        parts.append((row.high - high_value) / _scale(row))
    return min(parts)


def judge(rows, figures, corners):
    """Every row at every corner that it applies to, Monte Carlo rows apart; a figure that is
    missing fails."""
    judged = []
    for row in rows:
        if row.samples:
            continue
        for corner in row.corners or corners:
            if corner not in corners:
                continue
            value = figures.get(corner, {}).get(row.key)
            if value is None or not math.isfinite(value):
                raise OptimiseError(f"no figure {row.key} at {corner} for row {row.name}")
            judged.append(Judged(row, corner, value, slack(row, value)))
    return judged


@dataclass
class Band:
    row: Row
    corner: str
    values: list
    mean: float
    sigma: float
    low: float                # mean less 3 sigma, or the least sample
    high: float
    slack: float


def band(row, corner, values):
    """The spread of a Monte Carlo row's samples as its statistic takes it, judged on the row."""
    if len(values) < 2:
        raise OptimiseError(f"row {row.name} at {corner} has {len(values)} samples, not two or more")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise OptimiseError(f"row {row.name} at {corner} has a sample that is not a finite number")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    if row.statistic == "3sigma":
        low, high = mean - 3 * sigma, mean + 3 * sigma
    else:
        low, high = min(values), max(values)
    return Band(row, corner, list(values), mean, sigma, low, high, slack(row, low, high))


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
class Check:
    """What a candidate that would lead gave in the start-up bench at the search's corners,
    in the Monte Carlo samples and at the kit's crossings."""
    startup: dict = field(default_factory=dict)      # corner -> {startup.figure: value}
    samples: dict = field(default_factory=dict)      # row name -> {corner: [value per seed]}
    crossings: dict = field(default_factory=dict)    # corner -> {bench.figure: value}
    judged: list = field(default_factory=list)       # start-up and crossing rows
    bands: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def misses(self):
        return [item for item in [*self.judged, *self.bands] if not item.row.stretch and item.slack < 0]

    @property
    def passed(self):
        return not self.errors and not self.misses

    @property
    def violation(self):
        if self.errors:
            return FAILED_VIOLATION
        return sum(-item.slack for item in self.misses)


@dataclass
class Record:
    number: int
    candidate: dict
    figures: dict = field(default_factory=dict)      # corner -> {bench.figure: value}
    error: str = ""
    screened: list = field(default_factory=list)     # the screen's reasons to reject
    screened_kinds: list = field(default_factory=list)
    screen_violation: float = 0.0
    asked: dict = field(default_factory=dict)        # the sampler's values, before the grid and whole counts
    judged: list = field(default_factory=list)
    objective: float | None = None
    objective_corner: str = ""
    stretch_uv: float = 0.0
    check: Check | None = None
    unchecked: str = ""                              # why a candidate that would lead was not checked

    @property
    def evaluated(self):
        return not self.screened

    @property
    def meets_corners(self):
        """Every row held at the search's corners, before the leader check."""
        return self.evaluated and not self.error and all(item.slack >= 0 for item in self.judged
                                                         if not item.row.stretch)

    @property
    def feasible(self):
        """Meets every row at the corners, and held the leader check where it had one."""
        return self.meets_corners and (self.check is None or self.check.passed)

    @property
    def leads(self):
        return self.meets_corners and self.check is not None and self.check.passed

    @property
    def score(self):
        if self.objective is None or self.error or self.screened:
            return FAILED_SCORE
        return self.objective + self.stretch_uv

    @property
    def violation(self):
        if self.screened:
            return SCREENED_VIOLATION + self.screen_violation
        if self.error or self.objective is None:
            return FAILED_VIOLATION
        missed = sum(-item.slack for item in self.judged if not item.row.stretch and item.slack < 0)
        return missed + (self.check.violation if self.check else 0.0)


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
    """The record of least score among those that held the leader check, the earlier one on
    a tie; None when none did."""
    leading = [record for record in records if record.leads]
    return min(leading, key=lambda record: (record.score, record.number)) if leading else None


# SIMULATION
def simulate(kit, corners, candidates, workdir, jobs, benches=BENCHES, seeds=None):
    """Figures of each candidate, [{corner: {bench.figure: value}}, ...], and the errors.
    With seeds, each corner holds a list of figures, one per mismatch seed."""
    figures = [{corner: [{} for _ in seeds] if seeds else {} for corner in corners} for _ in candidates]
    errors = [[] for _ in candidates]
    # The processes are shared out among the benches, which run at once
    workers = min(len(benches), jobs)
    shares = [jobs // workers + (1 if index < jobs % workers else 0) for index in range(workers)]
    shares += [1] * (len(benches) - workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for bench, share in zip(benches, shares):
            if seeds:
                futures[bench] = pool.submit(batch.run_samples, kit, bench, corners, candidates, list(seeds),
                                             Path(workdir) / bench, share)
            else:
                futures[bench] = pool.submit(batch.run, kit, bench, corners, candidates, Path(workdir) / bench, share)
        for bench, future in futures.items():
            outcomes = future.result()
            for corner in corners:
                for index, found in enumerate(outcomes[corner]):
                    for position, outcome in enumerate(found if seeds else [found]):
                        where = f"{bench} at {corner}" + (f", seed {seeds[position]}" if seeds else "")
                        if outcome.failed:
                            errors[index].append(f"{where}: {outcome.error}")
                            continue
                        # The search sets no transistor's W or L, so a size moved into the
                        # kit's bins means that the candidate is not the one simulated.
                        moved = sorted(size for size, value in outcome.sizes.items()
                                       if size in candidates[index] and value != candidates[index][size])
                        if moved:
                            errors[index].append(f"{where}: the batch moved {', '.join(moved)} into the kit's bins")
                            continue
                        target = figures[index][corner][position] if seeds else figures[index][corner]
                        target.update({f"{bench}.{name}": value for name, value in outcome.figures.items()})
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
    seconds: float
    crossings: list = field(default_factory=list)
    checks: int = 0                                   # leader checks run, each CHECK_COST evaluations
    check_seconds: float = 0.0
    rows_path: Path | None = None
    block_sensor: dict = field(default_factory=dict)  # the sensor of the block's benches
    start_moves: list = field(default_factory=list)   # (name, from, to) into the ranges
    records_path: Path | None = None

    @property
    def evaluations(self):
        return len(self.records) + CHECK_COST * self.checks


def _sampler(settings):
    if settings.sampler == "random":
        return optuna.samplers.RandomSampler(seed=settings.seed)
    if settings.sampler == "tpe":
        return optuna.samplers.TPESampler(seed=settings.seed, constant_liar=True)
    raise OptimiseError(f"unknown sampler {settings.sampler}: tpe or random")


def _key(candidate):
    return tuple(sorted(candidate.items()))


class Leaders:
    """The leader check of candidates that would lead the search: the start-up bench at the
    search's corners, the Monte Carlo rows' samples and every bench at the kit's crossings,
    each row held with its margin. A candidate is checked once, whatever its number."""

    def __init__(self, rows, corners, crossings, evaluate):
        self.corners, self.crossings, self.evaluate = corners, crossings, evaluate
        self.startup_rows = [row for row in rows if row.bench == STARTUP and not row.samples]
        self.sample_rows = [row for row in rows if row.samples]
        self.crossing_rows = [row for row in rows if row.bench in BENCHES and not row.samples]
        unknown = sorted({row.bench for row in self.sample_rows} - set(batch.BENCHES))
        if unknown:
            raise OptimiseError(f"Monte Carlo rows on benches the batch does not run: {', '.join(unknown)}")
        self.startup = {}                            # candidate key -> (figures, error)
        self.done = {}                               # candidate key -> Check
        self.seconds = 0.0

    def calibration(self, candidate):
        """The start-up figures of a candidate, run once and kept for its check."""
        key = _key(candidate)
        if key not in self.startup:
            figures, errors = self.evaluate([candidate], [STARTUP])
            self.startup[key] = (figures[0], errors[0])
        return self.startup[key]

    def check(self, record):
        key = _key(record.candidate)
        if key in self.done:
            return self.done[key], False
        began = time.monotonic()
        found = Check()
        figures, error = self.calibration(record.candidate)
        found.startup = figures
        if error:
            found.errors.append(error)
        else:
            self._judge(found, self.startup_rows, figures, self.corners)

        for row in self.sample_rows:
            where = row.corners or ["tt"]
            seeds = list(range(1, row.samples + 1))
            figures, errors = self.evaluate([record.candidate], [row.bench], corners=where, seeds=seeds)
            if errors[0]:
                found.errors.append(errors[0])
                continue
            found.samples[row.name] = {}
            for corner in where:
                values = [sample.get(row.key) for sample in figures[0][corner]]
                if any(value is None for value in values):
                    found.errors.append(f"row {row.name} at {corner}: a sample without {row.key}")
                    continue
                found.samples[row.name][corner] = values
                try:
                    found.bands.append(band(row, corner, values))
                except OptimiseError as problem:
                    found.errors.append(str(problem))

        figures, errors = self.evaluate([record.candidate], BENCHES, corners=self.crossings)
        found.crossings = figures[0]
        if errors[0]:
            found.errors.append(errors[0])
        else:
            self._judge(found, self.crossing_rows, figures[0], self.crossings)
        found.seconds = time.monotonic() - began
        self.seconds += found.seconds
        self.done[key] = found
        return found, True

    @staticmethod
    def _judge(found, rows, figures, corners):
        try:
            found.judged += judge(rows, figures, corners)
        except OptimiseError as problem:
            found.errors.append(str(problem))


def search(settings, evaluate=None, screener=None, progress=None):
    """Run the search. evaluate(candidates, benches, corners=None, seeds=None) gives (figures,
    errors) of each candidate, and tests hand in their own in place of ngspice."""
    kit = settings.kit
    kit_facts(kit)
    corners = expand_corners(kit, settings.corners)
    crossings = expand_corners(kit, ["crossings"])
    if settings.budget < 1 + CHECK_COST:
        raise OptimiseError(f"the budget must hold the start point and one leader check "
                            f"({1 + CHECK_COST} evaluations or more), not {settings.budget}")
    if settings.round < 1:
        raise OptimiseError(f"a round must hold one candidate or more, not {settings.round}")
    sensor = _checked_sensor(settings.sensor)
    bench_sensor = _bench_sensor(kit)
    own_sensor = all(sensor[name] == bench_sensor[name] for name in ("resistance", "capacitance"))
    rows_path = settings.rows or (ROWS if own_sensor else LIMITS).get(kit)
    if rows_path is None:
        raise OptimiseError(f"no rows file known for {kit}: give one")
    rows = [*load_rows(rows_path), *headroom_rows()]
    simulated_rows = [row for row in rows if row.bench in BENCHES]

    start_sizes, committed = start_point(kit)
    check_build(kit, start_sizes, schematic.read_bench_parameters(kit=kit))
    found_variables = variables(committed, sensor, settings.ranges)
    start_values, start_moves = start_inside(committed, found_variables)
    workdir = Path(settings.workdir) / kit
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    if evaluate is None:
        def evaluate(candidates, benches, corners=corners, seeds=None):
            folder = workdir / ("batch" if seeds is None else "samples")
            return simulate(kit, corners, candidates, folder, settings.jobs, benches, seeds)
    leaders = Leaders(rows, corners, crossings, evaluate)
    began = time.monotonic()
    records, seen = [], {}
    if screener is None:
        # The start point's settling time calibrates the screen's start-up estimate
        figures, error = leaders.calibration(candidate_of(kit, committed, bench_sensor, bench_sensor))
        missing = [corner for corner in corners if "startup.settle_us" not in figures.get(corner, {})]
        if error or missing:
            raise OptimiseError(f"the screen's calibration failed: the committed block's startup bench gave "
                                f"{error or 'no settle_us at ' + ', '.join(missing)}")
        settle = {corner: figures[corner]["startup.settle_us"] for corner in corners}
        screener = screen.Screen(kit, corners, start_sizes, committed["bias_ma"] * 1e-3, bench_sensor, settle,
                                 workdir)

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=_sampler(settings))
    study.enqueue_trial({variable.key: start_values[variable.key] for variable in found_variables})
    checks = 0
    while len(records) + CHECK_COST * checks < settings.budget:
        room = settings.budget - len(records) - CHECK_COST * checks
        # Room for one leader check is kept back from every round
        asked = min(settings.round, max(1, room - CHECK_COST))
        trials = [study.ask() for _ in range(asked)]
        batch_records, to_run = [], []
        for trial in trials:
            values = {variable.key: suggest(trial, variable) for variable in found_variables}
            candidate = candidate_of(kit, values, sensor, bench_sensor)
            record = Record(len(records) + len(batch_records) + 1, candidate, asked=values)
            if record.number > 1:
                found = screener.misses(candidate, bias_of(candidate), sensor, rows)
                record.screened = [miss.reason for miss in found]
                record.screened_kinds = [miss.kind or "other" for miss in found]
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

        # A candidate that would lead the search goes through the leader check before the
        # sampler hears of it, best first, until one holds it.
        leading = min((record.score for record in records if record.leads), default=math.inf)
        order = sorted((record for record in batch_records if record.meets_corners),
                       key=lambda record: (record.score, record.number))
        for record in order:
            if record.score >= leading:
                break
            known = _key(record.candidate) in leaders.done
            if not known and len(records) + len(batch_records) + CHECK_COST * (checks + 1) > settings.budget:
                record.unchecked = "the budget was spent"
                continue
            record.check, ran = leaders.check(record)
            checks += ran
            if record.leads:
                leading = record.score
        for trial, record in zip(trials, batch_records):
            trial.set_constraint("violation", record.violation)
            study.tell(trial, record.score)
        records += batch_records
        _keep(records, workdir / "records.json")
        if progress:
            progress(records, checks)

    return Search(settings, found_variables, records, records[0], best(records), rows,
                  time.monotonic() - began, crossings, checks, leaders.seconds, Path(rows_path), bench_sensor,
                  start_moves, workdir / "records.json")


def _keep(records, path):
    """Every candidate with its figures, in the work folder, for a look after the search."""
    fields = ("number", "candidate", "asked", "figures", "error", "screened", "objective", "unchecked")
    kept = []
    for record in records:
        entry = {name: getattr(record, name) for name in fields} | {"score": record.score,
                                                                   "feasible": record.feasible}
        if record.check is not None:
            entry["check"] = {"startup": record.check.startup, "samples": record.check.samples,
                              "crossings": record.check.crossings, "errors": record.check.errors,
                              "passed": record.check.passed, "seconds": record.check.seconds}
        kept.append(entry)
    path.write_text(json.dumps(kept, indent=1))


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
    _, defaults, _ = batch.parameterise(deck.read_text(), schematic.instances(kit=kit), kit=kit)
    return {"resistance": batch.spice_number(defaults["sensor.R"]),
            "capacitance": batch.spice_number(defaults["sensor.C"])}


# REPORT
def _value(record, corner, key):
    startup = record.check.startup if record.check else {}
    return record.figures.get(corner, {}).get(key, startup.get(corner, {}).get(key))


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
        if row.samples:
            continue
        margin = _bounds(row)
        cells = []
        for corner in corners:
            applies = corner in (row.corners or corners)
            for record in (result.start, result.winner):
                value = _value(record, corner, row.key) if record is not None and applies else None
                cells.append(f"{_cell(value):>18}")
        lines.append(f"{row.name + (' (stretch)' if row.stretch else ''):<24}{row.limit:>16}{margin:>18}" + "".join(cells))
    return lines


# Figures of the crossings that the report prints, with the least headroom of the check's devices
CROSSING_FIGURES = ["ac.gain_db", "ac.f_high_mhz", "ac.f_low_khz", "noise.input_uv", "psrr.psrr_10meg_db",
                    "op.bias_error_pct", "op.idac_margin_mv"]


def least_headroom(figures):
    """The least headroom of the check's devices in one corner's figures, and its device."""
    found = {role: figures.get(f"headroom.{check.figure(role)}") for role in check.NAMED}
    found = {role: value for role, value in found.items() if value is not None}
    if not found:
        return None, ""
    role = min(found, key=found.get)
    return found[role], role


def verdict(record):
    if record.check is None:
        return record.unchecked or "not checked"
    if record.check.errors:
        return "failed: " + "; ".join(record.check.errors)
    misses = [f"{item.row.name} at {item.corner}" for item in record.check.misses]
    return "held" if not misses else "missed " + ", ".join(misses)


def leader_lines(result, record):
    """A checked candidate's Monte Carlo bands, start-up figures and crossing figures."""
    found = record.check
    lines = [f"candidate {record.number}: {verdict(record)} ({found.seconds:.0f} s)"]
    for item in found.bands:
        samples = len(item.values)
        spread = "3 sigma" if item.row.statistic == "3sigma" else "every sample"
        lines.append(f"  {item.row.name} at {item.corner}, {samples} samples: mean {item.mean:.4g}, "
                     f"sigma {item.sigma:.4g}, {spread} {item.low:.4g} to {item.high:.4g} "
                     f"(held to {_bounds(item.row)})")
    for corner in expand_corners(result.settings.kit, result.settings.corners):
        figures = found.startup.get(corner, {})
        lines.append(f"  startup at {corner}: " + ", ".join(f"{key.split('.', 1)[1]} {_cell(figures.get(key))}"
                                                           for key in ("startup.settle_us", "startup.peak_pct")))
    for corner in result.crossings:
        figures = found.crossings.get(corner, {})
        value, role = least_headroom(figures)
        lines.append(f"  {corner}: " + ", ".join(f"{key.split('.', 1)[1]} {_cell(figures.get(key))}"
                                                 for key in CROSSING_FIGURES)
                     + f", least headroom {_cell(value)} mV ({role or '-'})")
    return lines


def checked_records(result):
    """The records that went through the leader check, each candidate once."""
    found = {}
    for record in result.records:
        if record.check is not None:
            found.setdefault(_key(record.candidate), record)
    return list(found.values())


def counts(result):
    records = result.records
    kinds = {}
    for record in records:
        for kind in sorted(set(record.screened_kinds)):
            kinds[kind] = kinds.get(kind, 0) + 1
    return {
        "asked": len(records),
        "rejected by the equations": sum(1 for record in records if record.screened),
        **{f"rejected by the equations on {kind}": kinds[kind] for kind in sorted(kinds)},
        "N moved to a whole count of R1 units": sum(1 for record in records if record.asked
                                                    and record.asked["N"] != record.candidate["bench.nominal_n"]),
        "R1 units raised to one": sum(1 for record in records if record.asked
                                      and round(record.asked["N"] / record.candidate["R2.mult"]) < 1),
        "start point sizes moved into the ranges": len(result.start_moves),
        "evaluated by ngspice": sum(1 for record in records if record.evaluated),
        "failed in ngspice": sum(1 for record in records if record.evaluated and record.error),
        "met every row at the search's corners": sum(1 for record in records if record.meets_corners),
        "leader checks run": result.checks,
        "held the leader check": sum(1 for record in records if record.leads),
        "would have led, left unchecked for lack of budget": sum(1 for record in records if record.unchecked),
        "evaluations spent": result.evaluations,
    }


def _missed(item):
    if isinstance(item, Band):
        return f"band {item.low:.4g} to {item.high:.4g}"
    return f"{item.value:.4g}"


def binding(result, limit=3):
    """The rows that the nearest candidate misses, worst first, as text; empty when a
    candidate leads."""
    if result.winner is not None:
        return []
    simulated = [record for record in result.records if record.evaluated and not record.error]
    if not simulated:
        return ["no candidate ran without an error"]
    nearest = min(simulated, key=lambda record: (record.violation, record.number))
    items = [item for item in nearest.judged if not item.row.stretch and item.slack < 0]
    if nearest.check is not None:
        items += nearest.check.misses
    items.sort(key=lambda item: item.slack)
    lines = [f"candidate {nearest.number} misses {item.row.name} at {item.corner}: {_missed(item)} "
             f"against {_bounds(item.row)}, by {-item.slack * _scale(item.row):.4g}" for item in items[:limit]]
    if nearest.check is not None and nearest.check.errors:
        lines.append(f"candidate {nearest.number}'s leader check failed: " + "; ".join(nearest.check.errors))
    return lines or [f"candidate {nearest.number} misses no row but was not checked: {verdict(nearest)}"]


def limits_reached(result, count=3):
    """What holds the best candidate back: each stretch row that it misses at its worst
    corner, and the held rows nearest their limits with the margin, the leader check's
    included, as text."""
    winner = result.winner
    if winner is None:
        return []
    items = [*winner.judged, *(winner.check.judged + winner.check.bands if winner.check else [])]
    lines = []
    for row in [row for row in result.rows if row.stretch]:
        missed = [item for item in items if item.row is row and item.slack < 0]
        if missed:
            worst = min(missed, key=lambda item: item.slack)
            lines.append(f"stretch row {row.name} missed at {worst.corner}: {_missed(worst)} against {row.limit}, "
                         f"short by {-worst.slack * _scale(row):.4g}")
    held = sorted((item for item in items if not item.row.stretch), key=lambda item: item.slack)[:count]
    lines += [f"held row {item.row.name} at {item.corner}: {_missed(item)} against {_bounds(item.row)}, "
              f"{item.slack * _scale(item.row):.4g} to spare" for item in held]
    return lines


def shown_path(path):
    """A path as the report gives it: from the project's folder, or by its name alone."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return f"{path.name} (outside the project)"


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
    samples = [row for row in result.rows if row.samples]
    sensor = settings.sensor
    own = all(sensor[name] == result.block_sensor.get(name) for name in ("resistance", "capacitance"))
    whose = ", the block's own" if own else ", not the block's"
    rows_text = shown_path(result.rows_path)
    if "include" in tomllib.loads(Path(result.rows_path).read_text()):
        rows_text += " and the file it includes"
    if not own and settings.rows is None:
        rows_text += ", the specification's rows alone because the sensor is not the block's"
    lines = [
        f"<!-- Generated by `{command}` (bomsen/optimise.py); do not edit. -->",
        "",
        f"# Sizing of the {settings.kit} read stage",
        "",
        f"The search ran optuna's {sampler} sampler at seed {settings.seed} over a budget of {settings.budget} "
        f"evaluations, {settings.round} candidates at a time, from the committed sizes, at {', '.join(corners)} "
        f"on the schematic. Each candidate counts as one evaluation and each leader check as {CHECK_COST}. "
        f"It took {result.seconds:.0f} s on {settings.jobs} ngspice processes at most, of which the leader checks "
        f"took {result.check_seconds:.0f} s.",
        "",
        "| Setting | Value |",
        "|---|---|",
        f"| sensor | {sensor['resistance']:g} ohm, {sensor['capacitance'] * 1e12:g} pF, "
        f"bias {sensor['bias_ma'][0]:g} to {sensor['bias_ma'][1]:g} mA{whose} |",
        f"| rows | {rows_text} |",
        "| ranges | " + ", ".join(f"{variable.name} {variable.low:g} to {variable.high:g}"
                                  for variable in result.variables) + " |",
        "| start point | " + ("the committed sizes" if not result.start_moves else
                              "the committed sizes moved into the ranges: " + ", ".join(
                                  f"{name} {before:g} to {after:g}" for name, before, after in result.start_moves))
        + " |",
        f"| objective | worst-corner {OBJECTIVE} |",
        "| margins | " + ", ".join(f"{name} {amount * 100:g} %" if kind == "relative" else
                                   f"{name} {amount:g}{' dB' if kind == 'db' else ''}"
                                   for name, (kind, amount) in MARGINS.items()
                                   if not name.startswith("headroom_")) + " |",
        f"| headroom | {check.LIMIT_MV:g} mV on every device that the check names, supply lowered by "
        f"{check.SUPPLY_DROP_V * 1e3:g} mV, with a margin of {MARGINS[check.FIGURES[0]][1]:g} mV |",
        f"| stretch rows | goals, {STRETCH_WEIGHT_UV:g} uV added to the score per unit of shortfall |",
        f"| leader check | the startup bench at {', '.join(corners)}; "
        + "; ".join(f"{row.name}, {row.samples} mismatch samples of the {row.bench} bench at "
                    f"{', '.join(row.corners or ['tt'])}" for row in samples)
        + f"; {', '.join(BENCHES)} at the crossings {', '.join(result.crossings)} |",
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
        lines += ["No candidate met every row and held the leader check, so only the start point is given. "
                  "The nearest candidate binds on these rows, each by the amount past its limit with the margin.", ""]
        lines += [f"- {line}" for line in binding(result)] + [""]
    else:
        lines += [f"The best candidate misses the stretch rows below at their worst corner, and the held rows "
                  f"nearest their limits with the margin, at the search's corners and in the leader check, bind it.",
                  ""]
        lines += [f"- {line}" for line in limits_reached(result)] + [""]
    lines += ["The margin is the best candidate's figure less its limit with the margin, on the side of the limit.",
              "", "| Row | Limit | With margin | " + " | ".join(f"{corner} start | {corner} best | {corner} margin"
                                                          for corner in corners) + " |",
              "|---|---|---|" + "---|---|---|" * len(corners)]
    for row in result.rows:
        if row.samples:
            continue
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

    checked = checked_records(result)
    lines += ["", "## Leader checks", "",
              f"{len(checked)} candidates went through the leader check, which took {result.check_seconds:.0f} s "
              f"in all. A candidate leads only if it holds every row of the check with its margin."]
    lines += ["", "| Candidate | Score | " + " | ".join(f"{row.name} mean | {row.name} band" for row in samples)
              + " | " + " | ".join(f"settle {corner} | peak {corner}" for corner in corners) + " | Time | Result |",
              "|---|---|" + "---|---|" * len(samples) + "---|---|" * len(corners) + "---|---|"]
    for record in checked:
        found = record.check
        cells = [str(record.number), f"{record.score:.3f}"]
        for row in samples:
            item = next((item for item in found.bands if item.row is row), None)
            cells += ["-", "-"] if item is None else [f"{item.mean:.3g}", f"{item.low:.3g} to {item.high:.3g}"]
        for corner in corners:
            figures = found.startup.get(corner, {})
            cells += [_cell(figures.get("startup.settle_us")), _cell(figures.get("startup.peak_pct"))]
        cells += [f"{found.seconds:.0f} s", verdict(record)]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "At the crossings, each leader gave these figures.", "",
              "| Candidate | Crossing | " + " | ".join(key.split(".", 1)[1] for key in CROSSING_FIGURES)
              + " | Least headroom, mV |", "|---|---|" + "---|" * (len(CROSSING_FIGURES) + 1)]
    for record in checked:
        for corner in result.crossings:
            figures = record.check.crossings.get(corner, {})
            value, role = least_headroom(figures)
            lines.append(f"| {record.number} | {corner} | " + " | ".join(_cell(figures.get(key))
                                                                     for key in CROSSING_FIGURES)
                         + f" | {_cell(value)} ({role or '-'}) |")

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


def write(result, cells=None, benches=None):
    """The best candidate's sizes into the schematic and its bias into the benches, by
    default the kit's own."""
    kit = result.settings.kit
    winner = result.winner
    if winner is None:
        raise OptimiseError("no candidate to write")
    if any(key.startswith("sensor.") for key in winner.candidate):
        raise OptimiseError("the benches hold another sensor than the search's, so the sizes are not written")
    schematic.write_sizes({key: value for key, value in winner.candidate.items() if not key.startswith("bench.")},
                          cells, kit=kit)
    schematic.write_bench_parameters({"idac_set": winner.candidate["bench.idac_set"],
                                      "nominal_n": winner.candidate["bench.nominal_n"]}, benches, kit=kit)


PATH_OPTIONS = ("--sensor", "--rows", "--report", "--workdir")


def command_text(arguments):
    """The command as the report gives it, with every path shown from the project's folder."""
    shown, following = [], None
    for argument in arguments:
        option, equals, value = argument.partition("=")
        if following:
            shown.append(shown_path(argument))
        elif equals and option in PATH_OPTIONS:
            shown.append(f"{option}={shown_path(value)}")
        else:
            shown.append(argument)
        following = argument in PATH_OPTIONS
    return " ".join(["bomsen size", *shown])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bomsen size", description=__doc__)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--budget", type=int, default=BUDGET,
                        help="evaluations: one per candidate, the start point included, and one per leader check")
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

        def progress(records, checks):
            found = best(records)
            print(f"size: {len(records)} candidates and {checks} leader checks of {settings.budget} evaluations, "
                  f"best so far {f'{found.score:.3f}' if found else 'none'}", flush=True)

        result = search(settings, progress=progress)
        print(f"size: every candidate with its sizes and figures in {result.records_path}")
        print("\n".join(size_lines(result)))
        print("\n".join(comparison_lines(result)))
        for name, value in counts(result).items():
            print(f"size: {name}: {value}")
        if not args.no_report:
            path = Path(args.report or ROOT / "doc" / f"sizing_{args.kit}.md")
            try:
                report(result, command_text(sys.argv[1:] if argv is None else argv), path)
            except Exception as error:
                print(f"size: the report {path} failed ({type(error).__name__}: {error}); the search's "
                      f"candidates are kept in {result.records_path}", file=sys.stderr)
                return 1
            print(f"size: report in {path}")
        if result.winner is None:
            print("size: no candidate met every row", file=sys.stderr)
            print("\n".join(f"size: {line}" for line in binding(result)), file=sys.stderr)
            return 1
        print(f"size: best candidate {result.winner.number}, worst-corner noise {result.winner.objective:.3f} uV "
              f"at {result.winner.objective_corner}, score {result.winner.score:.3f}")
        print("\n".join(f"size: {line}" for line in leader_lines(result, result.winner)))
        print("\n".join(f"size: {line}" for line in limits_reached(result)))
        if args.write:
            write(result)
            print("size: the best candidate is written into the schematic and the benches")
    except BomsenError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
