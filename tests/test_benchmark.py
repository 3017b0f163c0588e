import math

import pytest

from bomsen import benchmark
from bomsen.batch import Outcome
from bomsen.benchmark import BenchmarkError


# AGREEMENT OF THE TWO WAYS
def test_figures_within_the_relative_tolerance_agree():
    assert benchmark.agree(10.0, 10.0 * (1 + 0.9 * benchmark.RELATIVE))
    assert not benchmark.agree(10.0, 10.0 * (1 + 1.1 * benchmark.RELATIVE))
    assert not benchmark.agree(10.0 * (1 + 1.1 * benchmark.RELATIVE), 10.0)


def test_figures_near_zero_take_the_absolute_floor():
    assert benchmark.agree(0.0, 0.9 * benchmark.ABSOLUTE)
    assert not benchmark.agree(0.0, 1.1 * benchmark.ABSOLUTE)


def one_candidate(monkeypatch, ours, theirs):
    monkeypatch.setattr(benchmark, "BENCHES", ["ac"])
    return benchmark.compare([{"M2.W": 5.0}], {"ac": [ours]}, {"ac": [theirs]})


def test_a_differing_figure_is_a_problem(monkeypatch):
    ours = Outcome(figures={"gain_db": 10.0}, sizes={"M2.W": 5.0})
    theirs = Outcome(figures={"gain_db": 10.1})
    assert one_candidate(monkeypatch, ours, theirs) == \
        ["ac candidate 1: gain_db is 10 by the batch and 10.1 by the runner"]


def test_a_failed_run_and_a_missing_figure_are_problems(monkeypatch):
    good = Outcome(figures={"gain_db": 10.0}, sizes={"M2.W": 5.0})
    assert one_candidate(monkeypatch, good, Outcome(error="timestep too small")) == \
        ["ac candidate 1: runner run failed: timestep too small"]
    assert one_candidate(monkeypatch, good, Outcome(figures={})) == \
        ["ac candidate 1: gain_db missing from the runner"]


def test_a_clamped_candidate_is_a_problem(monkeypatch):
    ours = Outcome(figures={"gain_db": 10.0}, sizes={"M2.W": 5.5})
    assert one_candidate(monkeypatch, ours, Outcome(figures={"gain_db": 10.0})) == \
        ["ac candidate 1: the batch clamped M2.W to {'M2.W': 5.5}"]


def test_a_size_moved_off_a_bin_edge_is_no_problem(monkeypatch):
    ours = Outcome(figures={"gain_db": 10.0}, sizes={"M2.W": 5.002, "M2.L": 0.502})
    assert one_candidate(monkeypatch, ours, Outcome(figures={"gain_db": 10.0})) == []


# COST PER CANDIDATE
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_marginal_cost_takes_the_faster_run_of_each_size(monkeypatch, tmp_path, order):
    # 4 candidates in 3.8 s and 64 in 9.8 s: 0.1 s per candidate, 3.4 s paid once
    monkeypatch.setattr(benchmark, "COST_COUNTS", (4, 64))
    walls = {4: [3.8, 4.6], 64: [9.8, 10.9]}

    def batch_time(bench, candidates, workdir):
        repeat = int(workdir.name.rsplit("_", 1)[1])
        return walls[len(candidates)][order[repeat]]

    monkeypatch.setattr(benchmark, "batch_time", batch_time)
    per_candidate, once = benchmark.marginal_cost("op", [{}] * 64, tmp_path)
    assert per_candidate == pytest.approx(0.1)
    assert once == pytest.approx(3.4)


def test_stamps_are_read_in_order(tmp_path):
    path = tmp_path / "stamps"
    path.write_text("1797998503.082\n1797998503.221\n")
    assert benchmark.read_stamps(path, 2) == [1797998503.082, 1797998503.221]


@pytest.mark.parametrize("text, message", [
    ("1797998503.221\n1797998503.082\n", "run backwards"),
    ("1797998503.082\n", "holds 1 time stamps, not 2"),
    ("1797998503.082\n%s.%N\n", "not readable"),
])
def test_bad_stamps_fail(tmp_path, text, message):
    path = tmp_path / "stamps"
    path.write_text(text)
    with pytest.raises(BenchmarkError, match=message):
        benchmark.read_stamps(path, 2)


def test_missing_stamps_fail(tmp_path):
    with pytest.raises(BenchmarkError, match="not readable"):
        benchmark.read_stamps(tmp_path / "stamps", 2)


def test_least_noise_takes_only_feasible_candidates():
    from bomsen.optimise import Record
    figures = {"tt": {}}

    def record(number, objective, feasible):
        found = Record(number, {}, figures=figures, objective=objective)
        if not feasible:
            found.error = "op at tt: singular matrix"
        return found

    for first, second in ((12.0, 11.0), (11.0, 12.0)):
        records = [record(1, first, True), record(2, 5.0, False), record(3, second, True)]
        assert benchmark.least_noise(records) == [first, first, min(first, second)]
    assert benchmark.least_noise([record(1, 5.0, False)]) == [math.inf]
