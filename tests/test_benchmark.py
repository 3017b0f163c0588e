import math

import pytest

from bomsen import benchmark
from bomsen.batch import BatchError, Outcome
from bomsen.benchmark import BenchmarkError
from bomsen.characterise import CharacteriseError
from bomsen.kits import BomsenError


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

    def batch_time(label, run, candidates, workdir):
        repeat = int(workdir.name.rsplit("_", 1)[1])
        return walls[len(candidates)][order[repeat]]

    monkeypatch.setattr(benchmark, "batch_time", batch_time)
    per_candidate, once = benchmark.marginal_cost("op", None, [{}] * 64, tmp_path)
    assert per_candidate == pytest.approx(0.1)
    assert once == pytest.approx(3.4)


@pytest.mark.parametrize("walls", [[0.012, 0.009, 0.015], [0.015, 0.012, 0.009]])
def test_analysis_time_takes_the_fastest_run(monkeypatch, tmp_path, walls):
    times = iter(walls)
    monkeypatch.setattr(benchmark, "stamped_time", lambda *args: next(times))
    assert benchmark.analysis_time("sg13g2", "op", "", [], [], tmp_path) == pytest.approx(0.009)


def test_a_batch_run_with_a_failed_candidate_fails(tmp_path):
    def run(candidates, workdir):
        return [Outcome(figures={"gain_db": 10.0}), Outcome(error="singular matrix")]

    with pytest.raises(BenchmarkError, match="sg13g2 ac batch run failed: candidate 2: singular matrix"):
        benchmark.batch_time("sg13g2 ac", run, [{}, {}], tmp_path)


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


# SG13G2 FIRST CUT
DECK_VALUES = {"w2": 10e-6, "m2": 150, "w1": 10e-6, "m1": 40, "r2": 150.0, "c1": 60e-12, "c2": 60e-12}


def test_the_first_cut_gives_its_own_values():
    values = benchmark.sg13g2_values(benchmark.SG13G2_DECK)
    assert values == pytest.approx(DECK_VALUES)


def test_sg13g2_candidates_are_drawn_with_the_seed(monkeypatch):
    first = benchmark.draw_sg13g2_candidates(DECK_VALUES, 8)
    assert benchmark.draw_sg13g2_candidates(DECK_VALUES, 8) == first
    for candidate in first:
        assert list(candidate) == benchmark.SG13G2_VARIED
        for name, value in candidate.items():
            assert abs(value / DECK_VALUES[name] - 1) <= benchmark.SPREAD + 0.005
        assert all(isinstance(candidate[name], int) for name in benchmark.SG13G2_COUNTS)
    assert len({tuple(candidate.values()) for candidate in first}) == 8
    monkeypatch.setattr(benchmark, "SEED", benchmark.SEED + 1)
    assert benchmark.draw_sg13g2_candidates(DECK_VALUES, 8) != first


@pytest.mark.parametrize("drawn, least", [(0.6, 1), (4.0, 3)])
def test_a_drawn_count_is_whole_and_one_at_least(drawn, least):
    candidates = benchmark.draw_sg13g2_candidates({**DECK_VALUES, "m1": drawn}, 16)
    assert min(candidate["m1"] for candidate in candidates) == least


def test_values_are_written_into_the_param_lines():
    text = ".param r2=150 ratio=64\nr1 vdd outp {ratio*r2}\nr2 vdd outn {r2}\n"
    assert benchmark.with_parameters(text, {"r2": "163.3"}) == \
        ".param r2=163.3 ratio=64\nr1 vdd outp {ratio*r2}\nr2 vdd outn {r2}\n"
    with pytest.raises(BenchmarkError, match="no .param c1"):
        benchmark.with_parameters(text, {"r2": "163.3", "c1": "4.2e-11"})


@pytest.mark.parametrize("change, message", [
    (("m1=40", "m1=forty"), "m1: 'forty' is not a SPICE number"),
    (("m1=40", "m3=40"), "has no .param m1"),
    (("r2=150", "r2=150 r2=160"), "sets r2 twice"),
    (("c2=60p", "c2=0"), "c2 = 0 must be above zero"),
])
def test_a_garbled_first_cut_fails(tmp_path, change, message):
    deck = tmp_path / "first_cut.sp"
    deck.write_text(benchmark.SG13G2_DECK.read_text().replace(*change, 1))
    with pytest.raises(BenchmarkError, match=message):
        benchmark.sg13g2_values(deck)


def test_a_missing_first_cut_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchmarkError, match="not readable"):
        benchmark.sg13g2_values(tmp_path / "first_cut.sp")
    monkeypatch.setattr(benchmark, "SG13G2_DECK", tmp_path / "first_cut.sp")
    with pytest.raises(BomsenError):
        benchmark.sg13g2_section(2, tmp_path)


def test_every_sg13g2_bench_prints_its_figures(tmp_path):
    for bench, (text, body, figures) in benchmark.sg13g2_benches(tmp_path).items():
        assert ".lib" not in text and ".temp" not in text
        benchmark.with_parameters(text, {name: "1" for name in benchmark.SG13G2_VARIED})
        assert not any("num_threads" in line for line in body)
        for figure in figures:
            assert f'echo "{figure} = $&{figure}"' in body, (bench, figure)


def test_a_garbled_batch_log_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(benchmark, "corner_header", lambda kit, corner: "* models")
    logs = iter(["@@ candidate 2\n", "Circuit: read stage\nError: no such model sg13_lv_nmos\n"])
    monkeypatch.setattr(benchmark.characterise, "run_deck", lambda *args: next(logs))
    text = ".title first cut\n.param w2=10u\n.control\n.endc\n.end\n"
    arguments = ("op", text, ["op"], ["isensor_ma"], [{"w2": 1e-5}, {"w2": 9e-6}], tmp_path)
    with pytest.raises(BatchError, match="candidate 2 where candidate 1 was due"):
        benchmark.sg13g2_batch(*arguments)
    with pytest.raises(BatchError, match="stopped before the first candidate"):
        benchmark.sg13g2_batch(*arguments)


def test_a_runner_run_without_its_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(benchmark.characterise, "run_deck", lambda *args: "isensor_ma = 2.83\n")
    result = benchmark.sg13g2_candidate("op", "", ["isensor_ma"], tmp_path)
    assert result.error == "the candidate's run ended without a plot"

    def crash(*args):
        raise CharacteriseError("ngspice failed on op op_1 (exit 1)")

    monkeypatch.setattr(benchmark.characterise, "run_deck", crash)
    assert benchmark.sg13g2_candidate("op", "", ["isensor_ma"], tmp_path).error == \
        "ngspice failed on op op_1 (exit 1)"


@pytest.mark.parametrize("per_candidate, verdict", [(0.05 + 0.1 + 0.001, "missed"), (0.05 + 0.1 - 0.001, "met")])
def test_the_cost_verdict_holds_the_analysis_time_plus_the_margin(per_candidate, verdict):
    assert benchmark.MARGIN_S == 0.1
    assert benchmark.within(per_candidate, 0.05) == (verdict == "met")
    assert benchmark.cost_row("noise", per_candidate, 0.18, 0.05).endswith(f"0.150  {verdict}")


def fake_section(monkeypatch, tmp_path, walls, runner_outcome=None):
    """The SG13G2 part with every ngspice run replaced: 2 candidates, the batch and
    runner times in walls, op's cost 0.001 s inside the limit and ac's 0.001 s past it."""
    monkeypatch.setattr(benchmark, "CANDIDATES", 2)
    monkeypatch.setattr(benchmark, "corner_header", lambda kit, corner: "* models")
    good = {"op": {"isensor_ma": 2.83}, "ac": {"gain_db": 10.5}, "noise": {"input_uv": 6.9}}

    def outcomes(benches, candidates, processes, workdir, failed=None):
        return {bench: [failed or Outcome(figures=dict(good[bench]), sizes=dict(candidate)) for candidate in candidates]
                for bench in benches}

    monkeypatch.setattr(benchmark, "run_sg13g2_batch", outcomes)
    monkeypatch.setattr(benchmark, "run_sg13g2_runner",
                        lambda *args: outcomes(*args, failed=runner_outcome))
    times = iter(walls)
    monkeypatch.setattr(benchmark, "timed", lambda call, *args: (call(*args), next(times)))
    extra = {"op": -0.001, "ac": 0.001, "noise": -0.05}
    monkeypatch.setattr(benchmark, "marginal_cost",
                        lambda label, run, candidates, workdir: (0.01 + 0.1 + extra[label.split()[1]], 0.18))
    monkeypatch.setattr(benchmark, "analysis_time", lambda *args: 0.01)
    return benchmark.sg13g2_section(2, tmp_path)


@pytest.mark.parametrize("walls, ratio", [((2.0, 3.0), "1.5"), ((1.0, 12.0), "12.0")])
def test_the_sg13g2_ratio_is_printed_and_never_fails(monkeypatch, tmp_path, capsys, walls, ratio):
    assert fake_section(monkeypatch, tmp_path, walls) == []
    printed = capsys.readouterr().out
    assert f"batch over runner: {ratio} (measured only, the goal of 10 is held on sky130 alone)" in printed
    rows = {line.split()[0]: line.split()[-1] for line in printed.splitlines()
            if line.split()[:1] in (["op"], ["ac"], ["noise"])}
    assert rows == {"op": "met", "ac": "missed", "noise": "met"}


def test_an_sg13g2_runner_failure_is_a_problem(monkeypatch, tmp_path):
    problems = fake_section(monkeypatch, tmp_path, (2.0, 3.0), Outcome(error="timestep too small"))
    assert problems[0] == "op candidate 1: runner run failed: timestep too small"
    assert len(problems) == 6
