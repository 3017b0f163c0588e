import json
import re
import shutil

import pytest

from bomsen import batch, kits, optimise, schematic, screen, tables
from bomsen.kits import KitError
from bomsen.optimise import OptimiseError, Record

CORNERS = ["tt", "slow_hot", "fast_cold"]
ROWS = optimise.load_rows(optimise.ROWS["sky130"])
ALL_ROWS = [*ROWS, *optimise.headroom_rows()]
DECKS = kits.KITS["sky130"]["benches"]


@pytest.fixture
def ngspice():
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert (DECKS / "op.spice").is_file(), f"{DECKS}/op.spice not found: run make build first"


def passing(rows, corners):
    """Figures that meet every row with room, at every corner."""
    figures = {corner: {} for corner in corners}
    for row in rows:
        if row.low is not None and row.high is not None:
            value = (row.low + row.high) / 2
        elif row.low is not None:
            value = row.low + 1 + abs(row.low)
        else:
            value = row.high / 2
        for corner in corners:
            figures[corner][row.key] = value
    return figures


def record_with(changes, corners=CORNERS):
    figures = passing(ALL_ROWS, corners)
    for (corner, key), value in changes.items():
        figures[corner][key] = value
    return optimise.settle_record(Record(1, {}, figures=figures), [row for row in ALL_ROWS if row.bench != "startup"],
                                  corners)


# ROWS
def test_rows_take_the_margins():
    rows = {row.name: row for row in ROWS}
    assert rows["datasheet_gain"].low == pytest.approx(8.464 + 0.5)
    assert rows["gain"].low == pytest.approx(6.5)
    assert rows["datasheet_bandwidth"].low == pytest.approx(321.7 * 1.5)
    assert rows["datasheet_noise"].high == pytest.approx(16.49 * 0.8)
    assert rows["datasheet_psrr"].low == pytest.approx(24.52 + 2)
    assert (rows["bias_error"].low, rows["bias_error"].high) == (pytest.approx(-4), pytest.approx(4))
    # stretch rows are goals at their own limit
    assert rows["gain_stretch"].low == 11 and rows["gain_stretch"].stretch
    # the Monte Carlo row is held, at tt, on its band of 3 sigma
    monte_carlo = rows["bias_error_mc"]
    assert (monte_carlo.samples, monte_carlo.statistic, monte_carlo.corners) == (40, "3sigma", ["tt"])
    assert (monte_carlo.low, monte_carlo.high) == (pytest.approx(-4), pytest.approx(4))


@pytest.mark.parametrize("name, side, limit", [
    ("datasheet_low_pole", "high", 185.8 * 0.9),
    ("supply_current", "high", 1.5 * 0.9),
    ("idac_margin", "low", 60.0),
    ("idac_pin", "low", 410.0),
    ("dac_compliance", "high", 340.0),
    ("dac_headroom", "low", 55.0),
    ("settle", "high", 18.0),
    ("startup_peak", "high", 108.0),
    ("headroom M2", "low", 55.0),
])
def test_every_held_row_has_its_margin(name, side, limit):
    row = next(row for row in ALL_ROWS if row.name == name)
    assert getattr(row, side) == pytest.approx(limit)
    sign = 1 if side == "high" else -1
    inside = optimise.judge([row], {"tt": {row.key: limit - sign * 1e-3}}, ["tt"])
    past = optimise.judge([row], {"tt": {row.key: limit + sign * 1e-3}}, ["tt"])
    assert inside[0].slack >= 0 and past[0].slack < 0


def test_a_row_without_a_margin_fails_to_load(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "ripple"\nfigure = "op.ripple_mv"\nmax = 3\n')
    with pytest.raises(OptimiseError, match=r"row ripple \(ripple_mv\) has no margin"):
        optimise.load_rows(path)
    # a stretch row is a goal and needs none
    path.write_text('[[spec]]\nname = "ripple"\nfigure = "op.ripple_mv"\nmax = 3\nstretch = true\n')
    assert optimise.load_rows(path)[0].high == 3


@pytest.mark.parametrize("text, message", [
    ("[[spec]\n", "is not TOML"),
    ('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\n', "needs a bench.figure and a min or a max"),
    ('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = "six"\n', "not a number"),
    ('[[spec]]\nfigure = "ac.gain_db"\nmin = 6\n', "without a name"),
    ('[[spec]]\nname = "mc"\nfigure = "op.bias_error_pct"\nmin = -5\nsamples = 40\nstatistic = "sigma"\n',
     "takes the statistic sigma, which the search cannot hold"),
    ('[[spec]]\nname = "mc"\nfigure = "op.bias_error_pct"\nmin = -5\nsamples = 1\n', "not a count of two or more"),
])
def test_garbled_rows_fail(tmp_path, text, message):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(OptimiseError, match=message):
        optimise.load_rows(path)
    with pytest.raises(OptimiseError, match="not found"):
        optimise.load_rows(tmp_path / "missing.toml")


# CONSTRAINTS
@pytest.mark.parametrize("key, corner, limit, sign", [
    ("ac.gain_db", "fast_cold", 8.964, -1),               # datasheet gain with 0.5 dB
    ("ac.f_high_mhz", "slow_hot", 321.7 * 1.5, -1),        # datasheet f high with 50 %
    ("noise.input_uv", "tt", 16.49 * 0.8, 1),              # datasheet noise with 20 %
    ("psrr.psrr_10meg_db", "tt", 26.52, -1),
    ("op.bias_error_pct", "fast_cold", 4.0, 1),
    ("op.bias_error_pct", "slow_hot", -4.0, -1),
    ("headroom.headroom_gm_mt_mv", "slow_hot", 55.0, -1),    # the headroom rule with 5 mV
])
def test_constraint_just_past_rejects_and_just_inside_keeps(key, corner, limit, sign):
    past = record_with({(corner, key): limit + sign * 1e-3})
    inside = record_with({(corner, key): limit - sign * 1e-3})
    assert not past.feasible
    assert inside.feasible
    missed = [item for item in past.judged if item.slack < 0 and not item.row.stretch]
    assert {(item.row.key, item.corner) for item in missed} == {(key, corner)}


def test_missing_figure_fails_the_candidate():
    figures = passing(ALL_ROWS, CORNERS)
    del figures["slow_hot"]["psrr.psrr_10meg_db"]
    record = optimise.settle_record(Record(1, {}, figures=figures), ALL_ROWS[:-1], CORNERS)
    assert record.error and "psrr.psrr_10meg_db at slow_hot" in record.error
    assert not record.feasible and record.score == optimise.FAILED_SCORE


# OBJECTIVE
@pytest.mark.parametrize("first, second, corner", [(12.0, 13.0, "slow_hot"), (13.0, 12.0, "tt")])
def test_objective_takes_the_worst_corner(first, second, corner):
    figures = {"tt": {optimise.OBJECTIVE: first}, "slow_hot": {optimise.OBJECTIVE: second}}
    assert optimise.worst_objective(figures, ["tt", "slow_hot"]) == (max(first, second), corner)
    with pytest.raises(OptimiseError, match="no noise.input_uv at fast_cold"):
        optimise.worst_objective(figures, ["tt", "slow_hot", "fast_cold"])


@pytest.mark.parametrize("value, expected", [(11.0, 0.0), (10.5, 0.5), (12.0, 0.0)])
def test_stretch_shortfall(value, expected):
    row = next(row for row in ROWS if row.name == "gain_stretch")
    assert optimise.shortfall(row, value) == pytest.approx(expected)


def test_failed_candidate_never_wins():
    good = record_with({("tt", optimise.OBJECTIVE): 12.0})
    good.number, good.check = 2, optimise.Check()
    failed = record_with({("tt", optimise.OBJECTIVE): 5.0})
    failed.error = "noise at tt: singular matrix"
    failed.check = optimise.Check()
    screened = Record(3, {}, screened=["tt: gain_db 3 against 6.5 or more"])
    for order in ([failed, good, screened], [screened, good, failed]):
        assert optimise.best(order) is good
    assert optimise.best([failed, screened]) is None


def test_ties_go_to_the_earlier_candidate():
    first, second = record_with({}), record_with({})
    second.number = 2
    first.check, second.check = optimise.Check(), optimise.Check()
    assert optimise.best([second, first]) is first


# CANDIDATES
def test_candidate_snaps_to_the_grid_and_whole_counts():
    values = {"M1.mult": 40.4, "M2.mult": 150, "R2.mult": 8, "N": 70, "C1.MF": 24, "C2.MF": 30,
              "gm.RB.L": 40.0021, "bias_ma": 3.0}
    sensor = {"resistance": 30.0, "capacitance": 2e-12}
    candidate = optimise.candidate_of("sky130", values, sensor, sensor)
    assert candidate["gm.RB.L"] == 40.0 and candidate["M1.mult"] == 40
    assert candidate["R1.count"] == 9 and candidate["bench.nominal_n"] == 72
    assert candidate["bench.idac_set"] == pytest.approx(3e-3 / 72, rel=1e-5)
    assert optimise.bias_of(candidate) == pytest.approx(3e-3, rel=1e-5)
    assert "sensor.R" not in candidate
    other = optimise.candidate_of("sky130", values, {"resistance": 45.0, "capacitance": 2e-12}, sensor)
    assert other["sensor.R"] == 45.0 and "sensor.C" not in other


def test_start_point_is_the_committed_block():
    sizes, values = optimise.start_point("sky130")
    assert values["N"] == sizes["R1.count"] * sizes["R2.mult"] == 48
    assert values["bias_ma"] == pytest.approx(3.11)
    assert values["M2.mult"] == sizes["M2.mult"]


def test_ranges_spread_about_the_start():
    _, start = optimise.start_point("sky130")
    found = {variable.key: variable for variable in optimise.variables(start, optimise.SENSOR)}
    assert (found["M2.mult"].low, found["M2.mult"].high) == (48, 429)
    assert (found["bias_ma"].low, found["bias_ma"].high) == (1.0, 5.0)
    assert found["gm.RB.L"].low == pytest.approx(63.32 / 3)


@pytest.mark.parametrize("ranges, message", [
    ({"M2.mult": (300, 100)}, r"empty search range for W2 \(M2.mult\)"),
    ({"gm.RB.L": (0, 10)}, "empty search range for GM bias"),
    ({"M9.mult": (1, 2)}, "no searched size M9.mult"),
])
def test_empty_search_range_fails(ranges, message):
    _, start = optimise.start_point("sky130")
    with pytest.raises(OptimiseError, match=message):
        optimise.variables(start, optimise.SENSOR, ranges)


def test_empty_sensor_bias_fails():
    with pytest.raises(OptimiseError, match="empty search range for the sensor bias: 5 to 1 mA"):
        optimise.search(optimise.Settings(sensor={"bias_ma": (5, 1)}), evaluate=fail_all, screener=NoScreen())


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit nokit"):
        optimise.search(optimise.Settings(kit="nokit"), evaluate=fail_all, screener=NoScreen())


def test_bad_budget_and_sampler_fail(tmp_path):
    for budget in (0, 1):
        with pytest.raises(OptimiseError, match="budget must hold the start point and one leader check"):
            optimise.search(optimise.Settings(budget=budget, workdir=tmp_path), evaluate=fail_all,
                            screener=NoScreen())
    with pytest.raises(OptimiseError, match="unknown sampler anneal"):
        optimise.search(optimise.Settings(sampler="anneal", budget=2, workdir=tmp_path), evaluate=fail_all,
                        screener=NoScreen())


# SEARCH WITH A STAND-IN EVALUATOR
class NoScreen:
    def misses(self, candidate, bias, sensor, rows):
        return []


class HalfScreen:
    """Rejects every candidate whose M2 is narrower than the start point's."""
    def misses(self, candidate, bias, sensor, rows):
        return [screen.Miss("tt: M2 narrow", 1 - candidate["M2.mult"] / 150)] if candidate["M2.mult"] < 150 else []


def fail_all(candidates, benches, corners=CORNERS, seeds=None):
    return [{} for _ in candidates], ["op at tt: singular matrix" for _ in candidates]


class Evaluator:
    """Figures that meet every row, with a noise that falls as M2 and C2 grow and the
    bias falls, and mismatch samples of the bias error spread by their seed; the
    candidates in fail run into an error."""
    def __init__(self, fail=(), rows=ALL_ROWS):
        self.fail, self.calls, self.rows = set(fail), [], rows

    def noise(self, candidate):
        return 4 + 600 / candidate["M2.mult"] + 20 / candidate["C2.MF"] + 100 * candidate["bench.idac_set"] ** 0.5

    def sample(self, candidate, seed):
        return 0.5 * ((seed % 7) - 3) / 3

    def __call__(self, candidates, benches, corners=CORNERS, seeds=None):
        self.calls.append((len(candidates), tuple(benches), tuple(corners), bool(seeds)))
        figures, errors = [], []
        for candidate in candidates:
            found = passing(self.rows, corners)
            for number, corner in enumerate(corners):
                found[corner][optimise.OBJECTIVE] = self.noise(candidate) + (0.0, 0.5, 0.2, 0.1)[number % 4]
            if seeds:
                found = {corner: [{**found[corner], "op.bias_error_pct": self.sample(candidate, seed)}
                                  for seed in seeds] for corner in corners}
            failed = any(all(candidate.get(key) == value for key, value in case) for case in self.fail)
            figures.append({} if failed else found)
            errors.append("noise at slow_hot: timestep too small" if failed else "")
        return figures, errors


def settings(tmp_path, **changes):
    return optimise.Settings(**{"budget": 24, "round": 6, "workdir": tmp_path, **changes})


def test_one_seed_gives_one_best(tmp_path):
    first = optimise.search(settings(tmp_path / "a"), evaluate=Evaluator(), screener=NoScreen())
    second = optimise.search(settings(tmp_path / "b"), evaluate=Evaluator(), screener=NoScreen())
    assert first.winner.candidate == second.winner.candidate
    assert [record.candidate for record in first.records] == [record.candidate for record in second.records]
    other = optimise.search(settings(tmp_path / "c", seed=131), evaluate=Evaluator(), screener=NoScreen())
    assert [record.candidate for record in other.records][1:] != [record.candidate for record in first.records][1:]


def test_search_starts_from_the_committed_block_and_keeps_the_budget(tmp_path):
    evaluator = Evaluator()
    result = optimise.search(settings(tmp_path), evaluate=evaluator, screener=NoScreen())
    _, start = optimise.start_point("sky130")
    assert len(result.records) + optimise.CHECK_COST * result.checks == result.evaluations == 24
    assert result.start.candidate["M2.mult"] == start["M2.mult"]
    assert result.start.candidate["bench.idac_set"] == pytest.approx(6.47917e-05)
    assert result.winner.objective <= result.start.objective
    crossings = tuple(kits.KITS["sky130"]["crossings"])
    assert {call[1:] for call in evaluator.calls} == {
        (tuple(optimise.BENCHES), tuple(CORNERS), False),          # candidates
        (("startup",), tuple(CORNERS), False),                      # leader checks
        (("op",), ("tt",), True),
        (tuple(optimise.BENCHES), crossings, False),
    }
    # only a candidate that leads the search goes through the leader check
    checked = [record for record in result.records if record.check is not None]
    assert result.winner in checked and result.winner.leads
    assert len(checked) < len([record for record in result.records if record.feasible])
    # each check is counted in the budget
    assert result.checks == len({optimise._key(record.candidate) for record in checked})
    assert optimise.counts(result)["evaluations spent"] == 24


def test_failed_candidate_in_a_search_never_wins(tmp_path):
    clean = optimise.search(settings(tmp_path / "a"), evaluate=Evaluator(), screener=NoScreen())
    best = tuple(clean.winner.candidate.items())
    failing = optimise.search(settings(tmp_path / "b"), evaluate=Evaluator(fail=[best]), screener=NoScreen())
    assert failing.winner.candidate != clean.winner.candidate
    failed = [record for record in failing.records if record.candidate == clean.winner.candidate]
    assert failed and all(record.error and not record.feasible for record in failed)


def test_screened_candidates_skip_ngspice(tmp_path):
    evaluator = Evaluator()
    result = optimise.search(settings(tmp_path), evaluate=evaluator, screener=HalfScreen())
    screened = [record for record in result.records if record.screened]
    assert screened and all(record.candidate["M2.mult"] < 150 for record in screened)
    simulated = sum(count for count, benches, corners, seeds in evaluator.calls
                    if benches == tuple(optimise.BENCHES) and corners == tuple(CORNERS))
    assert simulated <= len(result.records) - len(screened)
    assert optimise.counts(result)["rejected by the equations"] == len(screened)


def test_winner_must_hold_the_startup_rows(tmp_path):
    clean = optimise.search(settings(tmp_path / "a"), evaluate=Evaluator(), screener=NoScreen())
    first = clean.winner.candidate

    class SlowStart(Evaluator):
        def __call__(self, candidates, benches, corners=CORNERS, seeds=None):
            figures, errors = super().__call__(candidates, benches, corners, seeds)
            for candidate, found in zip(candidates, figures):
                if benches == ["startup"] and candidate == first:
                    found["slow_hot"]["startup.settle_us"] = 20.001
            return figures, errors

    result = optimise.search(settings(tmp_path / "b"), evaluate=SlowStart(), screener=NoScreen())
    slow = [record for record in result.records if record.candidate == first]
    assert clean.winner.candidate == first
    assert slow and all(not record.feasible for record in slow)
    assert any(item.row.name == "settle" and item.slack < 0 for item in slow[0].check.judged)
    assert result.winner.candidate != first and result.winner.leads
    assert result.winner is optimise.best(result.records)


def test_no_feasible_candidate_leaves_no_winner(tmp_path):
    result = optimise.search(settings(tmp_path, budget=6), evaluate=fail_all, screener=NoScreen())
    assert result.winner is None and optimise.counts(result)["met every row at the search's corners"] == 0


# SCREEN AGAINST NGSPICE
SCREENED = [{}, {"M2.mult": 100, "R2.mult": 6, "R1.count": 12, "bench.idac_set": 3e-3 / 72, "bench.nominal_n": 72}]


def test_screen_against_ngspice(tmp_path, ngspice):
    sizes, start = optimise.start_point("sky130")
    table = tables.build("sky130", "tt", tmp_path / "tables")
    base = screen.base_point("sky130", "tt", sizes, start["bias_ma"] * 1e-3, 2e-12, tmp_path / "op")
    models = screen.models_of("sky130", (DECKS / "op.spice").read_text())
    results = batch.run("sky130", "ac", ["tt"], SCREENED, tmp_path / "batch")["tt"]
    for candidate, result in zip(SCREENED, results):
        assert not result.failed, result.error
        bias = optimise.bias_of(candidate) if candidate else start["bias_ma"] * 1e-3
        prediction = screen.predict("sky130", table, base, models, {**sizes, **candidate}, bias,
                                    {"resistance": 30.0, "capacitance": 2e-12})
        simulated = result.figures
        assert abs(prediction.figures["gain_db"] - simulated["gain_db"]) <= 1.0
        assert prediction.figures["f_high_mhz"] / simulated["f_high_mhz"] == pytest.approx(1, abs=0.25)
        assert prediction.figures["f_low_khz"] / simulated["f_low_khz"] == pytest.approx(1, abs=0.25)


def test_settle_estimate_against_the_startup_bench(tmp_path, ngspice):
    sizes, start = optimise.start_point("sky130")
    table = tables.build("sky130", "tt", tmp_path / "tables")
    models = screen.models_of("sky130", (DECKS / "op.spice").read_text())
    sensor = {"resistance": 30.0, "capacitance": 2e-12}
    candidates = [{}, {"gm.RB.L": 60.0, "C1.MF": 30}]
    results = batch.run("sky130", "startup", ["tt"], candidates, tmp_path / "batch")["tt"]
    assert not any(result.failed for result in results)
    base = screen.base_point("sky130", "tt", sizes, start["bias_ma"] * 1e-3, 2e-12, tmp_path / "op")
    screen.calibrate("sky130", table, base, models, sensor, results[0].figures["settle_us"])
    prediction = screen.predict("sky130", table, base, models, {**sizes, **candidates[1]}, start["bias_ma"] * 1e-3,
                                sensor)
    assert prediction.figures["settle_us"] / results[1].figures["settle_us"] == pytest.approx(1, abs=0.5)


# SCREEN VERDICT
def screened(figures, stack=1.0):
    return [miss.reason for miss in screen.misses(screen.Prediction(figures, stack),
                                                  [row for row in ALL_ROWS if not row.stretch])]


PREDICTED = {"gain_db": 10.0, "f_high_mhz": 700.0, "f_low_khz": 140.0, "settle_us": 12.0}


@pytest.mark.parametrize("figure, past, inside", [
    ("gain_db", 8.964 - 1.001, 8.964 - 0.999),                   # datasheet gain with its margin, less 1 dB
    ("f_high_mhz", 321.7 * 1.5 / 1.25 - 0.01, 321.7 * 1.5 / 1.25 + 0.01),
    ("f_low_khz", 185.8 * 0.9 * 1.5 + 0.01, 185.8 * 0.9 * 1.5 - 0.01),     # datasheet f low with 10 %, less 50 %
    ("settle_us", 18 * 1.5 + 0.01, 18 * 1.5 - 0.01),
])
def test_screen_rejects_just_past_and_keeps_just_inside(figure, past, inside):
    assert screened(PREDICTED) == []
    assert any(reason.startswith(figure) for reason in screened({**PREDICTED, figure: past}))
    assert screened({**PREDICTED, figure: inside}) == []


def test_screen_rejects_a_short_stack():
    assert screened(PREDICTED, stack=-screen.STACK_TOLERANCE_V - 1e-4) == ["M1 and M2 stack short by 30 mV"]
    assert screened(PREDICTED, stack=-screen.STACK_TOLERANCE_V + 1e-4) == []


def test_screen_needs_the_devices_of_the_bench(ngspice):
    text = (DECKS / "op.spice").read_text().replace("XM2 ", "XM9 ")
    with pytest.raises(screen.ScreenError, match="lacks xdut.xm2"):
        screen.models_of("sky130", text)


# REPORT AND COMMAND
def test_report_and_write(tmp_path):
    result = optimise.search(settings(tmp_path / "search"), evaluate=Evaluator(), screener=NoScreen())
    path = tmp_path / "sizing_sky130.md"
    picture = optimise.report(result, "bomsen size --budget 24", path)
    text = path.read_text()
    assert text.startswith("<!-- Generated by `bomsen size --budget 24` (bomsen/optimise.py)")
    for heading in ("## Sizes", "## Figures", "## Leader checks", "## Candidates", "## Noise against gain"):
        assert heading in text
    assert f"| asked | {len(result.records)} |" in text
    assert picture.is_file() and picture.stat().st_size > 1000

    shutil.copytree(optimise.ROOT / "xschem" / "sky130", tmp_path / "cells")
    shutil.copytree(optimise.ROOT / "tb" / "sky130", tmp_path / "benches")
    optimise.write(result, tmp_path / "cells", tmp_path / "benches")
    sizes = schematic.read_sizes(tmp_path / "cells")
    for key, value in result.winner.candidate.items():
        if not key.startswith("bench."):
            assert sizes[key] == pytest.approx(value), key
    written = schematic.read_bench_parameters(tmp_path / "benches")
    assert int(written["nominal_n"]) == result.winner.candidate["bench.nominal_n"]
    assert sizes["R1.count"] * sizes["R2.mult"] == result.winner.candidate["bench.nominal_n"]


def test_write_refuses_another_sensor(tmp_path):
    result = optimise.search(settings(tmp_path, sensor={"resistance": 45.0}, budget=6), evaluate=Evaluator(),
                             screener=NoScreen())
    with pytest.raises(OptimiseError, match="another sensor"):
        optimise.write(result, tmp_path / "cells", tmp_path / "benches")


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "size: unknown kit nokit"),
    (["--range", "M2.mult=300:100"], "size: empty search range for W2 (M2.mult): 300 to 100"),
    (["--range", "M2.mult=wide"], "give KEY=LOW:HIGH"),
])
def test_command_fails_with_a_clear_message(arguments, message, capsys, tmp_path):
    assert optimise.main([*arguments, "--no-report", "--workdir", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_sensor_file(tmp_path):
    path = tmp_path / "sensor.toml"
    path.write_text("resistance = 45.0\nbias_ma = [0.5, 2.0]\n")
    assert optimise._sensor_file(path) == {"resistance": 45.0, "capacitance": 2e-12, "bias_ma": [0.5, 2.0]}
    path.write_text("resistance = 45.0\nbias = 2\n")
    with pytest.raises(OptimiseError, match="unknown bias"):
        optimise._sensor_file(path)
    path.write_text("resistance = \n")
    with pytest.raises(OptimiseError, match="is not TOML"):
        optimise._sensor_file(path)


# MONTE CARLO BANDS
MONTE_CARLO = next(row for row in ROWS if row.name == "bias_error_mc")


@pytest.mark.parametrize("values", [[0.5, -0.5, 1.5, -1.5], [-1.5, 1.5, -0.5, 0.5]])
def test_band_takes_three_sigma_about_the_mean(values):
    found = optimise.band(MONTE_CARLO, "tt", values)
    sigma = (sum(value ** 2 for value in values) / 3) ** 0.5      # n - 1, about a mean of zero
    assert found.mean == pytest.approx(0) and found.sigma == pytest.approx(sigma)
    assert (found.low, found.high) == (pytest.approx(-3 * sigma), pytest.approx(3 * sigma))
    assert found.slack == pytest.approx((4 - 3 * sigma) / 4)


def test_band_off_zero_by_hand():
    # mean 3, deviations -2, -1, 1, 2: sigma = sqrt(10 / 3) = 1.82574, band 3 -+ 5.47723
    for values in ([1.0, 2.0, 4.0, 5.0], [5.0, 4.0, 2.0, 1.0]):
        found = optimise.band(MONTE_CARLO, "tt", values)
        assert (found.mean, found.sigma) == (pytest.approx(3.0), pytest.approx(1.82574, rel=1e-5))
        assert (found.low, found.high) == (pytest.approx(-2.47723, rel=1e-5), pytest.approx(8.47723, rel=1e-5))


def test_band_of_every_sample_takes_the_extremes():
    row = optimise.Row("every", "op", "bias_error_pct", -4.0, 4.0, False, ["tt"], samples=3)
    for values in ([1.0, -3.0, 2.0], [2.0, -3.0, 1.0]):
        found = optimise.band(row, "tt", values)
        assert (found.low, found.high) == (-3.0, 2.0) and found.slack == pytest.approx(0.25)


@pytest.mark.parametrize("values, message", [
    ([1.0], "has 1 samples, not two or more"),
    ([1.0, float("nan")], "not a finite number"),
    ([1.0, None], "not a finite number"),
])
def test_garbled_samples_fail(values, message):
    with pytest.raises(OptimiseError, match=message):
        optimise.band(MONTE_CARLO, "tt", values)


def leader(number, score, spread):
    """A record that met every row at the corners, with a Monte Carlo band of +-spread."""
    record = record_with({})
    record.number, record.objective = number, score
    record.check = optimise.Check(bands=[optimise.band(MONTE_CARLO, "tt", [-spread, spread])])
    return record


def test_leaders_with_unequal_bands_go_by_score():
    # a band of 3 sigma of two samples at +-x is +-3x/sqrt(2)
    narrow, wide = leader(1, 12.0, 0.5), leader(2, 11.0, 0.9)
    assert wide.check.bands[0].high == pytest.approx(3 * 0.9 * 2 ** 0.5)     # 3.8, inside 4
    assert narrow.check.bands[0].slack > wide.check.bands[0].slack > 0
    for order in ([narrow, wide], [wide, narrow]):
        assert optimise.best(order) is wide
    wide.objective = 13.0
    for order in ([narrow, wide], [wide, narrow]):
        assert optimise.best(order) is narrow


def test_a_band_just_past_its_limit_cannot_win():
    edge = 4.0 / (3 * 2 ** 0.5)                     # the spread whose band reaches 4 exactly
    past, inside = leader(1, 11.0, edge * 1.0001), leader(2, 12.0, edge * 0.9999)
    assert past.check.bands[0].slack < 0 <= inside.check.bands[0].slack
    for order in ([past, inside], [inside, past]):
        assert optimise.best(order) is inside
    assert optimise.best([past]) is None


class Spread(Evaluator):
    """The Monte Carlo samples of one candidate spread past the bias row's band."""
    def __init__(self, wide):
        super().__init__()
        self.wide = wide

    def sample(self, candidate, seed):
        return 3.0 * (-1) ** seed if candidate == self.wide else super().sample(candidate, seed)


class Crossing(Evaluator):
    """One candidate misses the datasheet gain at one crossing."""
    def __init__(self, low):
        super().__init__()
        self.low = low

    def __call__(self, candidates, benches, corners=CORNERS, seeds=None):
        figures, errors = super().__call__(candidates, benches, corners, seeds)
        for candidate, found in zip(candidates, figures):
            if candidate == self.low and "ff_hot_low" in corners and not seeds:
                found["ff_hot_low"]["ac.gain_db"] = 8.964 - 1e-3
        return figures, errors


@pytest.mark.parametrize("make", [Spread, Crossing])
def test_a_leader_that_misses_its_check_never_wins(tmp_path, make):
    clean = optimise.search(settings(tmp_path / "a"), evaluate=Evaluator(), screener=NoScreen())
    first = clean.winner.candidate
    result = optimise.search(settings(tmp_path / "b"), evaluate=make(first), screener=NoScreen())
    missed = [record for record in result.records if record.candidate == first]
    assert missed and all(record.check is not None and not record.leads for record in missed)
    assert missed[0].violation > 0
    assert result.winner is not None and result.winner.candidate != first and result.winner.leads
    expected = "bias_error_mc at tt" if make is Spread else "datasheet_gain at ff_hot_low"
    assert optimise.verdict(missed[0]) == f"missed {expected}"


def test_a_failed_sample_fails_the_check(tmp_path):
    class Failing(Evaluator):
        def __call__(self, candidates, benches, corners=CORNERS, seeds=None):
            figures, errors = super().__call__(candidates, benches, corners, seeds)
            return figures, ["op at tt, seed 7: timestep too small" if seeds else error for error in errors]

    result = optimise.search(settings(tmp_path), evaluate=Failing(), screener=NoScreen())
    checked = [record for record in result.records if record.check is not None]
    assert checked and all(not record.leads for record in checked) and result.winner is None
    assert "seed 7" in optimise.verdict(checked[0])


def test_checks_wait_for_the_budget(tmp_path):
    # With three evaluations the start point and one other fill the first round, one check fits
    result = optimise.search(settings(tmp_path, budget=3, round=6), evaluate=Evaluator(), screener=NoScreen())
    assert len(result.records) == 2 and result.checks == 1 and result.evaluations == 3
    unchecked = [record for record in result.records if record.unchecked]
    assert all(record.check is None and record.meets_corners for record in unchecked)


def test_report_gives_every_leader(tmp_path):
    result = optimise.search(settings(tmp_path / "search"), evaluate=Evaluator(), screener=NoScreen())
    path = tmp_path / "sizing_sky130.md"
    optimise.report(result, "bomsen size --budget 24", path)
    text = path.read_text()
    checked = optimise.checked_records(result)
    for record in checked:
        band = record.check.bands[0]
        assert f"| {record.number} | {record.score:.3f} | {band.mean:.3g} | {band.low:.3g} to {band.high:.3g} |" in text
        for corner in result.crossings:
            assert f"| {record.number} | {corner} |" in text
    assert f"{len(checked)} candidates went through the leader check" in text
    lines = optimise.leader_lines(result, result.winner)
    assert lines[0].startswith(f"candidate {result.winner.number}: held")
    assert any("bias_error_mc at tt, 40 samples" in line for line in lines)
    assert sum(line.startswith("  startup at ") for line in lines) == 3
    assert sum(line.startswith("  ss_cold_low: ") for line in lines) == 1


# USER INPUTS
@pytest.mark.parametrize("ranges, message", [
    ({"M2.mult": (50.5, 200)}, r"W2 \(M2.mult\) is a count of units: 50.5 to 200 must be whole numbers"),
    ({"bias_ma": (0.5, 2)}, r"sensor bias range 0.5 to 2 mA \(bias_ma\) is outside the sensor's 1 to 5 mA"),
    ({"bias_ma": (2, 5.01)}, "is outside the sensor's 1 to 5 mA"),
])
def test_user_range_outside_the_block_fails(ranges, message):
    _, start = optimise.start_point("sky130")
    with pytest.raises(OptimiseError, match=message):
        optimise.variables(start, optimise.SENSOR, ranges)


def test_start_point_moves_into_the_ranges():
    _, start = optimise.start_point("sky130")
    found = optimise.variables(start, optimise.SENSOR, {"M2.mult": (200, 300), "bias_ma": (1.004, 2.5),
                                                        "gm.RB.L": (10, 30)})
    moved, moves = optimise.start_inside(start, found)
    assert (moved["M2.mult"], moved["bias_ma"], moved["gm.RB.L"]) == (200, 2.5, 30)
    assert moves == [("W2", 143, 200), ("GM bias", 63.32, 30), ("sensor bias", pytest.approx(3.11), 2.5)]
    assert optimise.start_inside(start, optimise.variables(start, optimise.SENSOR))[1] == []
    low, _ = optimise.start_inside({**start, "bias_ma": 0.2}, found)
    assert low["bias_ma"] == 1.01
    snapped, moves = optimise.start_inside({**start, "bias_ma": 2.4967}, found)
    assert snapped["bias_ma"] == 2.5 and ("sensor bias", 2.4967, 2.5) not in moves
    _, moves = optimise.start_inside({**start, "bias_ma": 2.5001}, found)
    assert ("sensor bias", 2.5001, 2.5) in moves


def test_search_starts_inside_the_user_ranges(tmp_path, recwarn):
    result = optimise.search(settings(tmp_path, budget=6, ranges={"M2.mult": (200, 300), "bias_ma": (1, 2)}),
                             evaluate=Evaluator(), screener=NoScreen())
    assert result.start.candidate["M2.mult"] == 200
    assert optimise.bias_of(result.start.candidate) == pytest.approx(2e-3, rel=1e-4)
    assert not [warning for warning in recwarn if "out of" in str(warning.message)]
    assert optimise.counts(result)["start point sizes moved into the ranges"] == 2


def test_another_sensor_takes_the_specification_rows(tmp_path):
    sensor = {"resistance": 100.0, "capacitance": 5e-12, "bias_ma": (0.5, 2.0)}
    result = optimise.search(settings(tmp_path / "other", sensor=sensor, budget=6), evaluate=Evaluator(),
                             screener=NoScreen())
    assert result.rows_path == optimise.LIMITS["sky130"]
    names = {row.name for row in result.rows}
    assert "gain" in names and "bias_error_mc" in names
    assert not [name for name in names if name.startswith("datasheet_")]
    assert result.start.candidate["sensor.R"] == 100.0 and result.start.candidate["sensor.C"] == 5e-12
    path = tmp_path / "report.md"
    optimise.report(result, "bomsen size", path)
    text = path.read_text()
    assert "| sensor | 100 ohm, 5 pF, bias 0.5 to 2 mA, not the block's |" in text
    assert ("| rows | signoff/read_stage_sky130.limits.toml, the specification's rows alone because the sensor "
            "is not the block's |") in text
    assert "sensor bias 3.11 to 2" in text and "| ranges | W1 9 to 78," in text

    own = optimise.search(settings(tmp_path / "own", budget=6), evaluate=Evaluator(), screener=NoScreen())
    assert own.rows_path == optimise.ROWS["sky130"]
    assert "datasheet_gain" in {row.name for row in own.rows}
    given = optimise.search(settings(tmp_path / "given", sensor=sensor, budget=6, rows=optimise.ROWS["sky130"]),
                            evaluate=Evaluator(), screener=NoScreen())
    assert "datasheet_gain" in {row.name for row in given.rows}


def test_search_moves_are_counted(tmp_path):
    result = optimise.search(settings(tmp_path), evaluate=Evaluator(), screener=NoScreen())
    moved = [record for record in result.records
             if record.asked["N"] != record.candidate["R1.count"] * record.candidate["R2.mult"]]
    assert optimise.counts(result)["N moved to a whole count of R1 units"] == len(moved) > 0
    assert optimise.counts(result)["R1 units raised to one"] == 0
    raised = Record(2, {"R2.mult": 20, "R1.count": 1, "bench.nominal_n": 20}, asked={"N": 8})
    result.records.append(raised)
    assert optimise.counts(result)["R1 units raised to one"] == 1


def test_batch_clamp_fails_the_candidate(tmp_path, monkeypatch):
    def moved(kit, bench, corners, candidates, workdir, jobs=1):
        return {corner: [batch.Outcome(figures={"gain_db": 10.0}, sizes={**candidate, "M2.mult": 1})
                         for candidate in candidates] for corner in corners}
    monkeypatch.setattr(batch, "run", moved)
    figures, errors = optimise.simulate("sky130", ["tt"], [{"M2.mult": 150}], tmp_path, 1, ["ac"])
    assert errors == ["ac at tt: the batch moved M2.mult into the kit's bins"]


class KindScreen:
    def misses(self, candidate, bias, sensor, rows):
        if candidate["M2.mult"] < 150:
            return [screen.Miss("tt: gain_db low", 0.1, "gain_db"), screen.Miss("slow_hot: gain_db low", 0.1, "gain_db")]
        if candidate["C2.MF"] < 30:
            return [screen.Miss("tt: C_p3 came out at -1e-13 F", 1.0, "non-physical")]
        return []


def test_screen_rejections_are_counted_by_reason(tmp_path):
    result = optimise.search(settings(tmp_path), evaluate=Evaluator(), screener=KindScreen())
    found = optimise.counts(result)
    narrow = sum(1 for record in result.records[1:] if record.candidate["M2.mult"] < 150)
    small = sum(1 for record in result.records[1:] if record.candidate["M2.mult"] >= 150
                and record.candidate["C2.MF"] < 30)
    assert narrow and small
    assert found["rejected by the equations on gain_db"] == narrow
    assert found["rejected by the equations on non-physical"] == small
    assert found["rejected by the equations"] == narrow + small


class LowGain(Evaluator):
    def __call__(self, candidates, benches, corners=CORNERS, seeds=None):
        figures, errors = super().__call__(candidates, benches, corners, seeds)
        for candidate, found in zip(candidates, figures):
            if "ac" in benches and not seeds:
                for corner in corners:
                    found[corner]["ac.gain_db"] = 5.0 + candidate["C1.MF"] / 1000
        return figures, errors


def test_report_names_the_binding_row(tmp_path):
    result = optimise.search(settings(tmp_path / "search", budget=8), evaluate=LowGain(), screener=NoScreen())
    assert result.winner is None
    nearest = min((record for record in result.records if record.evaluated),
                  key=lambda record: (record.violation, record.number))
    gain = 5.0 + nearest.candidate["C1.MF"] / 1000
    # gain >= 6 dB with its margin of 0.5 dB, and the datasheet row's 8.464 dB with 0.5 dB
    lines = optimise.binding(result)
    assert lines[0] == (f"candidate {nearest.number} misses datasheet_gain at tt: {gain:.4g} against >= 8.964, "
                        f"by {8.964 - gain:.4g}")
    assert lines[1].startswith(f"candidate {nearest.number} misses datasheet_gain at slow_hot")
    path = tmp_path / "report.md"
    optimise.report(result, "bomsen size", path)
    assert f"- {lines[0]}" in path.read_text()


def stand_in_simulate(kit, corners, candidates, workdir, jobs, benches=optimise.BENCHES, seeds=None):
    return Evaluator()(candidates, benches, corners, seeds)


class StandInScreen(NoScreen):
    def __init__(self, *arguments):
        pass


@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setattr(optimise, "simulate", stand_in_simulate)
    monkeypatch.setattr(optimise.screen, "Screen", StandInScreen)


@pytest.mark.parametrize("where", ["relative", "absolute", "outside"])
def test_rows_path_relative_or_absolute(tmp_path, monkeypatch, stand_in, where):
    rows = optimise.ROWS["sky130"]
    if where == "relative":
        monkeypatch.chdir(optimise.ROOT)
        given, shown = "signoff/read_stage_sky130.toml", "signoff/read_stage_sky130.toml"
    elif where == "absolute":
        monkeypatch.chdir(tmp_path)
        given, shown = str(rows), "signoff/read_stage_sky130.toml"
    else:
        shutil.copy(rows, tmp_path / "rows.toml")
        monkeypatch.chdir(tmp_path)
        given, shown = "rows.toml", "rows.toml (outside the project)"
    report = tmp_path / "report.md"
    assert optimise.main(["--budget", "6", "--rows", given, "--report", str(report),
                          "--workdir", str(tmp_path / "work")]) == 0
    text = report.read_text()
    assert f"| rows | {shown} and the file it includes |" in text
    assert str(tmp_path) not in text and str(optimise.ROOT) not in text
    assert "--workdir work (outside the project)" in text.splitlines()[0]


def test_report_that_fails_keeps_the_search(tmp_path, stand_in, monkeypatch, capsys):
    def broken(*arguments):
        raise RuntimeError("no display")
    monkeypatch.setattr(optimise, "plot", broken)
    assert optimise.main(["--budget", "8", "--report", str(tmp_path / "report.md"),
                          "--workdir", str(tmp_path / "work")]) == 1
    records = tmp_path / "work" / "sky130" / "records.json"
    assert f"the search's candidates are kept in {records}" in capsys.readouterr().err
    kept = json.loads(records.read_text())
    assert len(kept) >= 6 and all(entry["candidate"] and entry["figures"] for entry in kept)
    assert kept[0]["candidate"]["M2.mult"] == optimise.start_point("sky130")[1]["M2.mult"]


def test_command_text_holds_no_machine_path(tmp_path, monkeypatch):
    monkeypatch.chdir(optimise.ROOT)
    text = optimise.command_text(["--budget", "6", "--workdir", str(tmp_path / "w"),
                                  f"--report={optimise.ROOT / 'doc' / 'x.md'}", "--rows", "signoff/x.toml"])
    assert text == "bomsen size --budget 6 --workdir w (outside the project) --report=doc/x.md --rows signoff/x.toml"


def test_search_for_a_100_ohm_sensor(tmp_path, ngspice):
    sensor = optimise.ROOT / "tests" / "cases" / "sensor_100ohm.toml"
    report = tmp_path / "sizing.md"
    status = optimise.main(["--corner", "tt", "--budget", "8", "--round", "4", "--jobs", "2", "--sensor", str(sensor),
                            "--range", "R2.mult=1:8", "--report", str(report), "--workdir", str(tmp_path / "work")])
    text = report.read_text()
    assert "| sensor | 100 ohm, 5 pF, bias 0.5 to 2 mA, not the block's |" in text
    assert "R2 units 1 to 8" in text and "sensor bias 3.11 to 2" in text
    if status == 0:
        assert "The best is candidate" in text
    else:
        assert status == 1 and "No candidate met every row" in text
        assert any(line.startswith("- candidate ") and ", by " in line for line in text.splitlines())


# ROWS FILES AND WHAT BINDS THE BEST
MOONSHOT = optimise.ROOT / "sizing" / "read_stage_sky130_moonshot.toml"


def test_rows_follow_nested_includes():
    rows = {row.name: row for row in optimise.load_rows(MOONSHOT)}
    assert {"bias_error_mc", "datasheet_gain", "gain_moonshot", "noise_moonshot"} <= set(rows)
    assert rows["gain_moonshot"].stretch and rows["gain_moonshot"].low == 12.9
    assert len(rows) == len(optimise.load_rows(optimise.ROWS["sky130"])) + 2


def test_a_rows_file_that_includes_itself_fails():
    with pytest.raises(OptimiseError, match="loop_rows.toml includes itself"):
        optimise.load_rows(optimise.ROOT / "tests" / "cases" / "loop_rows.toml")


@pytest.mark.parametrize("text, message", [
    ('include = 3\n', "include must be a path or a list of paths"),
    ('include = ["signoff/none.toml"]\n', "none.toml, which is not found"),
    ('include = "signoff/read_stage_sky130.toml"\n[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 7\n',
     "rows named twice: gain"),
])
def test_bad_includes_fail(tmp_path, text, message):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(OptimiseError, match=message):
        optimise.load_rows(path)


class GainAt(Evaluator):
    """Figures that meet every held row, with a gain of its own at each corner."""
    def __init__(self, gains):
        super().__init__()
        self.gains = gains

    def __call__(self, candidates, benches, corners=CORNERS, seeds=None):
        figures, errors = super().__call__(candidates, benches, corners, seeds)
        for found in figures:
            for corner in corners:
                if not seeds and "ac" in benches:
                    found[corner]["ac.gain_db"] = self.gains.get(corner, 14.0)
        return figures, errors


@pytest.mark.parametrize("gains, corner, gain", [
    ({"tt": 12.0, "slow_hot": 11.5}, "slow_hot", 11.5),
    ({"tt": 11.5, "slow_hot": 12.0}, "tt", 11.5),
])
def test_best_names_its_worst_stretch_shortfall(tmp_path, gains, corner, gain):
    result = optimise.search(settings(tmp_path, budget=6, rows=MOONSHOT), evaluate=GainAt(gains), screener=NoScreen())
    lines = optimise.limits_reached(result)
    assert f"stretch row gain_moonshot missed at {corner}: {gain:.4g} against >= 12.9, short by {12.9 - gain:.4g}" \
        in lines
    assert not [line for line in lines if line.startswith("stretch row gain_stretch")]
    held = [line for line in lines if line.startswith("held row")]
    assert len(held) == 3
    # gain 11.5 dB against the datasheet's 8.464 dB with its margin of 0.5 dB is the least room
    assert held[0] == f"held row datasheet_gain at {corner}: 11.5 against >= 8.964, {11.5 - 8.964:.4g} to spare"


# SG13G2
SG13G2_ROWS = [*optimise.load_rows(optimise.ROWS["sg13g2"]), *optimise.headroom_rows()]


@pytest.fixture
def sg13g2_decks(tmp_path, monkeypatch):
    """The SG13G2 benches netlisted from the schematics as they stand, in place of the build."""
    assert shutil.which("xschem"), "xschem not found on PATH"
    folder = tmp_path / "decks"
    for bench in ("op", "ac", "noise", "psrr", "startup"):
        schematic.netlist(optimise.ROOT / "tb" / "sg13g2" / f"{bench}.sch", folder / f"{bench}.spice")
    monkeypatch.setitem(kits.KITS["sg13g2"], "benches", folder)
    return folder


def test_sg13g2_search_starts_from_its_schematic_and_writes_a_copy(tmp_path, sg13g2_decks):
    result = optimise.search(settings(tmp_path / "search", kit="sg13g2"), evaluate=Evaluator(rows=SG13G2_ROWS),
                             screener=NoScreen())
    assert result.rows_path == optimise.ROWS["sg13g2"]
    assert {row.name for row in result.rows} == {row.name for row in SG13G2_ROWS}
    sizes, committed = optimise.start_point("sg13g2")
    bench = schematic.read_bench_parameters(kit="sg13g2")
    start = result.records[0].candidate
    assert {key: start[key] for key in ("M1.mult", "M2.mult", "R2.mult", "C1.MF", "C2.MF", "R1.count")} == \
        {key: sizes[key] for key in ("M1.mult", "M2.mult", "R2.mult", "C1.MF", "C2.MF", "R1.count")}
    assert start["gm.RB.L"] == pytest.approx(sizes["gm.RB.L"], rel=1e-12, abs=0)
    assert start["bench.nominal_n"] == int(bench["nominal_n"]) == sizes["R1.count"] * sizes["R2.mult"]
    assert result.block_sensor == {"resistance": 30.0, "capacitance": pytest.approx(2e-12, rel=1e-9, abs=0)}
    assert result.winner is not None and result.winner.candidate != start

    shutil.copytree(optimise.ROOT / "xschem", tmp_path / "xschem")
    shutil.copytree(optimise.ROOT / "tb", tmp_path / "tb")
    sky130 = {path: path.read_bytes() for path in sorted((tmp_path / "xschem" / "sky130").glob("*.sch"))}
    optimise.write(result, tmp_path / "xschem" / "sg13g2", tmp_path / "tb" / "sg13g2")
    written = schematic.read_sizes(tmp_path / "xschem" / "sg13g2", kit="sg13g2")
    for key, value in result.winner.candidate.items():
        if not key.startswith("bench."):
            assert written[key] == pytest.approx(value, rel=1e-12, abs=0), key
    assert written["R1.count"] * written["R2.mult"] == result.winner.candidate["bench.nominal_n"]
    parameters = schematic.read_bench_parameters(tmp_path / "tb" / "sg13g2", kit="sg13g2")
    assert int(parameters["nominal_n"]) == result.winner.candidate["bench.nominal_n"]
    assert float(parameters["idac_set"]) == result.winner.candidate["bench.idac_set"]
    length = schematic.length_text(result.winner.candidate["gm.RB.L"], "1u")
    assert re.search(rf"\{{name=RB\nw=\S+\nl={re.escape(length)}\n", (tmp_path / "xschem" / "sg13g2" / "gm.sch").read_text())
    assert {path: path.read_bytes() for path in sky130} == sky130


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_build_that_holds_the_schematic_passes(kit, request):
    if kit == "sg13g2":
        request.getfixturevalue("sg13g2_decks")
    sizes, _ = optimise.start_point(kit)
    optimise.check_build(kit, sizes, schematic.read_bench_parameters(kit=kit))


@pytest.mark.parametrize("change, named", [
    (lambda text: re.sub(r"^(XM2 .* m=)(\d+)", lambda match: f"{match.group(1)}{int(match.group(2)) + 1}", text,
                         count=1, flags=re.M), "op.spice M2.mult"),
    (lambda text: re.sub(r"^(XRB .* l=)(\S+)", r"\g<1>1u", text, count=1, flags=re.M), "op.spice gm.RB.L 1"),
    (lambda text: re.sub(r"idac_set=\S+", "idac_set=1u", text, count=1), "op.spice bench.idac_set 1u"),
])
def test_build_behind_the_schematic_fails(sg13g2_decks, change, named):
    path = sg13g2_decks / "op.spice"
    changed = change(path.read_text())
    assert changed != path.read_text()
    path.write_text(changed)
    sizes, _ = optimise.start_point("sg13g2")
    with pytest.raises(OptimiseError, match=rf"do not hold the schematic's sizes \({re.escape(named)}.*run make build"):
        optimise.check_build("sg13g2", sizes, schematic.read_bench_parameters(kit="sg13g2"))


def test_build_without_a_bench_fails(sg13g2_decks):
    (sg13g2_decks / "startup.spice").unlink()
    sizes, _ = optimise.start_point("sg13g2")
    with pytest.raises(OptimiseError, match="startup.spice not found: run make build first"):
        optimise.check_build("sg13g2", sizes, schematic.read_bench_parameters(kit="sg13g2"))
