import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bomsen import batch, characterise, check, kits, optimise, schematic
from bomsen.batch import BatchError, Outcome

DECKS = kits.KITS["sky130"]["benches"]
CASES = Path(__file__).parent / "cases" / "batch_figures"


@pytest.fixture
def ngspice():
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert (DECKS / "op.spice").is_file(), f"{DECKS}/op.spice not found: run make build first"


# CANDIDATES
def test_parameter_names():
    assert batch.parameter("M1.W") == "size_m1_w"
    assert batch.parameter("gm.MA.mult") == "size_gm_ma_mult"


@pytest.mark.parametrize("candidates, message", [
    ([{"M9.W": 1}], "unknown size M9.W"),
    ([{"M2.W": 0}], "M2.W = 0 must be above zero"),
    ([{"M2.W": -1}], "must be above zero"),
    ([{"M2.W": "wide"}], "is not a number"),
    ([{"M2.W": True}], "is not a number"),
    ([{"M2.mult": 2.5}], "must be a whole number"),
    ([{"R1.count": 7.5}], "must be a whole number"),
    ([], "non-empty list"),
    ({"M2.W": 1}, "non-empty list"),
    ([{"M2.W": 12}, ["M2.W", 1]], "candidate 2 is not a mapping"),
])
def test_bad_candidates_fail(candidates, message):
    with pytest.raises(BatchError, match=message):
        batch.check_candidates(candidates, schematic.instances())


def test_candidate_file_must_be_json(tmp_path):
    path = tmp_path / "candidates.json"
    path.write_text("M2.W = 12\n")
    with pytest.raises(BatchError, match="is not JSON"):
        batch.read_candidates(path)
    with pytest.raises(BatchError, match="not found"):
        batch.read_candidates(tmp_path / "missing.json")


def test_main_fails_on_a_file_that_is_not_json(tmp_path, capsys):
    path = tmp_path / "candidates.json"
    path.write_text("[{")
    assert batch.main(["--candidates", str(path)]) == 1
    assert "is not JSON" in capsys.readouterr().err


# DECK
def test_every_size_becomes_a_parameter(ngspice):
    text, defaults, models = batch.parameterise((DECKS / "op.spice").read_text(), schematic.instances())
    drawn = schematic.read_sizes()
    assert set(defaults) == set(drawn) - set(batch.DRAWN) | set(batch.BENCH_VALUES)
    assert defaults["bench.idac_set"] == "6.47917e-05" and defaults["sensor.R"] == "30"
    assert "rsensor sig sense {size_sensor_r} noisy=0" in text
    for size, value in ((size, value) for size, value in defaults.items() if size not in batch.BENCH_VALUES):
        assert float(value) == pytest.approx(drawn[size]), size
        assert "{" + batch.parameter(size) + "}" in text
    assert "mult={size_m2_mult} m={size_m2_mult}" in text
    assert text.count("W={size_r1_w}") == drawn["R1.count"]
    assert models["M2"] == "sky130_fd_pr__nfet_01v8"
    assert models["gm.PA"] == "sky130_fd_pr__pfet_01v8"


def test_sizes_left_out_stay_numbers(ngspice):
    text, defaults, _ = batch.parameterise((DECKS / "op.spice").read_text(), schematic.instances(),
                                           keep={"M2.W"})
    assert "W={size_m2_w}" in text
    assert ".param size_m2_w=10" in text
    assert "size_m2_l" not in text
    assert "size_m1_w" not in text
    assert "rsensor sig sense 30 noisy=0" in text
    assert set(defaults) == set(schematic.read_sizes()) - set(batch.DRAWN) | set(batch.BENCH_VALUES)


def test_netlist_without_a_sized_instance_fails(ngspice):
    text = (DECKS / "op.spice").read_text().replace("XM3 ", "XM9 ")
    with pytest.raises(BatchError, match="lacks M3 in read_stage"):
        batch.parameterise(text, schematic.instances())


def test_bench_body_drops_the_thread_count():
    body = batch.bench_body("* deck\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    assert body == ["op"]
    with pytest.raises(BatchError, match="no control block"):
        batch.bench_body("* deck\nr1 a 0 1\n.end\n")


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(kits.KITS["sky130"], "benches", tmp_path)
    with pytest.raises(BatchError, match="op.spice not found"):
        batch.run("sky130", "op", ["tt"], [{"M2.W": 12}], tmp_path / "runs")


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(BatchError, match="unknown bench nobench"):
        batch.run("sky130", "nobench", ["tt"], [{"M2.W": 12}], tmp_path)


def test_clamp_moves_a_candidate_into_the_bins(ngspice):
    _, defaults, models = batch.parameterise((DECKS / "op.spice").read_text(), schematic.instances())
    clamped = batch.clamp_candidate("sky130", {"M2.W": 0.42, "M1.L": 20.2}, defaults, models, {"M1", "M2"})
    # M2's drawn L of 0.5 um sits on a bin edge, and 20.2 um is the top edge
    assert clamped == {"M2.W": 0.42, "M2.L": 0.502, "M1.L": 20.198}
    assert batch.clamp_candidate("sky130", {"M2.W": 12}, defaults, models, {"M2"}) == {"M2.W": 12, "M2.L": 0.502}
    assert batch.clamp_candidate("sky130", {"M2.W": 12}, defaults, models, set()) == {"M2.W": 12}


@pytest.mark.parametrize("size, value, message", [
    ("M1.L", 20.21, r"M1.L = 20.21 um is outside the range of sky130_fd_pr__nfet_01v8 in sky130, 0.15 to 20.2 um"),
    ("M1.L", 0.14, "M1.L = 0.14 um is outside"),
    ("M2.W", 0.41, r"M2.W = 0.41 um per finger is outside .* 0.42 to 1010 um"),
    ("M2.W", 1e6, r"M2.W = 1e\+06 um per finger is outside"),
])
def test_user_size_outside_the_kit_fails(ngspice, size, value, message):
    _, defaults, models = batch.parameterise((DECKS / "op.spice").read_text(), schematic.instances())
    with pytest.raises(BatchError, match=message):
        batch.clamp_candidate("sky130", {size: value}, defaults, models, {"M1", "M2"})


def test_batch_names_the_candidate_outside_the_kit(ngspice, tmp_path):
    with pytest.raises(BatchError, match=r"candidate 2: M2.W = 1e\+06 um per finger is outside"):
        batch.run("sky130", "op", ["tt"], [{"M2.W": 12}, {"M2.W": 1e6}], tmp_path)


def test_devices_with_a_parameter_in_w_l_or_nf_are_binned():
    assert batch.binned_prefixes({"M2.W", "M1.mult", "gm.MA.L", "C1.MF"}) == {"M2", "gm.MA"}


# LOG
def test_log_out_of_order_is_garbled():
    log = "@@ candidate 1\n@@ plot op1\n@@ candidate 3\n"
    with pytest.raises(BatchError, match="garbled log: candidate 3 where candidate 2 was due"):
        batch.log_sections(log, [1, 2, 3])


def test_log_without_candidates_stops():
    with pytest.raises(BatchError, match="stopped before the first candidate: Error: no such file"):
        batch.log_sections("Error: no such file\n", [1, 2])


def test_settle_restarts_after_a_failed_parse(tmp_path):
    sections = {1: ["@@ plot op1"], 2: ["Error: circuit not parsed."], 3: ["@@ plot op1"]}
    outcomes, rest = batch.settle(sections, [1, 2, 3, 4], tmp_path, ["x"], "op")
    assert sorted(outcomes) == [1, 2] and rest == [3, 4]
    assert "circuit not parsed" in outcomes[2].error


def test_settle_reruns_what_a_dead_process_left(tmp_path):
    outcomes, rest = batch.settle({1: ["@@ plot op1"], 2: ["fatal"]}, [1, 2, 3], tmp_path, ["x"], "op")
    assert sorted(outcomes) == [1, 2] and rest == [3]


@pytest.mark.parametrize("section, message", [
    (["Error: singular matrix"], "singular matrix"),
    ([], "ended without a plot"),
    (["@@ plot const"], "opened no plot"),
    (["@@ plot op1"], "wrote no figures"),
])
def test_candidate_without_figures_fails(tmp_path, section, message):
    result = batch.outcome(section, tmp_path, ["gain_db"], "ac")
    assert result.failed and message in result.error


# ERROR LINES AND FIGURES THAT ARE NOT FINITE
@pytest.mark.parametrize("line, error", [
    ("Error: measure  f_low_hz  when(WHEN) : out of interval", True),
    ("  error on line 12 of the deck", True),
    ("Fatal error: out of memory", True),
    ("doAnalyses: OP:  Timestep too small; cause unrecorded.", True),
    ("op simulation(s) aborted", True),
    ("bias_error_pct = -0.389447", False),
    ("ratio_error_pct = -0.403208", False),
    ("Warning: Dynamic gmin stepping failed", False),
    ("Note: Starting true gmin stepping", False),
    ("Warning: r.xdut.xr2.rbody: resistance too low or not given, set to 1 mOhm", False),
])
def test_error_lines(line, error):
    assert bool(batch.ERROR_LINE.search(line)) == error


def settled(tmp_path, log, raws, bench):
    """The outcomes of a written log section, each candidate's raw file copied into its folder."""
    for number, raw in enumerate(raws, start=1):
        (tmp_path / f"candidate_{number}").mkdir()
        shutil.copy(CASES / raw, tmp_path / f"candidate_{number}" / "figures.raw")
    numbers = list(range(1, len(raws) + 1))
    outcomes, rest = batch.settle(batch.log_sections((CASES / log).read_text(), numbers), numbers, tmp_path,
                                  characterise.FIGURES[bench], bench)
    assert rest == []
    return [outcomes[number] for number in numbers]


def test_warnings_and_figure_prints_leave_a_good_run(tmp_path):
    # The section holds failed gmin steppings before source stepping converged, and the op
    # bench's bias_error_pct prints, which the batch's message pattern matches
    result, = settled(tmp_path, "op_harmless.txt", ["op_good.raw"], "op")
    assert not result.failed, result.error
    assert result.figures["bias_error_pct"] == pytest.approx(-0.389447)


@pytest.mark.parametrize("kind", ["nan", "inf"])
def test_figure_that_is_not_finite_fails_alone(tmp_path, kind):
    first, bad, third = settled(tmp_path, f"ac_{kind}.txt", ["good_1.raw", f"{kind}_2.raw", "good_3.raw"], "ac")
    assert first.figures == pytest.approx({"gain_db": 10.6078, "f_high_mhz": 777.221, "f_low_khz": 140.174})
    assert third.figures == pytest.approx({"gain_db": 10.3222, "f_high_mhz": 794.858, "f_low_khz": 137.096})
    assert bad.failed and bad.error == f"figure not finite: f_high_mhz = {kind}"


@pytest.mark.parametrize("value, failed", [("1.7976931348623157e+308", False), ("-inf", True), ("garbled", True)])
def test_largest_figure_passes(tmp_path, value, failed):
    (tmp_path / "candidate_1").mkdir()
    raw = (CASES / "good_1.raw").read_text().replace("777.221,0", f"{value},0")
    (tmp_path / "candidate_1" / "figures.raw").write_text(raw)
    section = (CASES / "ac_nan.txt").read_text().split("@@ candidate 2")[0].splitlines()[1:]
    result = batch.outcome(section, tmp_path / "candidate_1", characterise.FIGURES["ac"], "ac")
    assert result.failed == failed


def test_error_line_between_good_candidates(tmp_path, ngspice):
    # A DAC current of 30 A drives the op of the headroom bench into failure, and ngspice
    # still leaves plot op1 with every figure of it
    first, bad, third = batch.run("sky130", "headroom", ["tt"], [{}, {"bench.idac_set": 30.0}, {"M2.mult": 100}],
                                  tmp_path)["tt"]
    assert not first.failed and not third.failed
    assert set(first.figures) == set(third.figures) == set(check.FIGURES)
    assert first.figures["headroom_m2_mv"] != pytest.approx(third.figures["headroom_m2_mv"], rel=1e-3)
    assert bad.failed and bad.error.startswith("ngspice reported: ")
    assert "The operating point could not be simulated successfully" in bad.error
    assert (tmp_path / "headroom_tt_1" / "candidate_2" / "figures.raw").is_file()


def test_gmin_warnings_leave_a_good_run(tmp_path, ngspice):
    result = batch.run("sky130", "headroom", ["tt"], [{"bench.idac_set": 3.0}], tmp_path)["tt"][0]
    assert not result.failed, result.error
    assert "Warning: Dynamic gmin stepping failed" in (tmp_path / "decks" / "headroom_tt_1.log").read_text()


# WORST CORNER
@pytest.mark.parametrize("figure, first, second, worst", [
    ("gain_db", 9.0, 11.0, "a"), ("gain_db", 11.0, 9.0, "b"),
    ("input_uv", 12.0, 13.0, "b"), ("input_uv", 13.0, 12.0, "a"),
    ("bias_error_pct", -3.0, 1.0, "a"), ("bias_error_pct", 1.0, -3.0, "b"),
])
def test_worst_corner_both_orders(figure, first, second, worst):
    outcomes = {"a": Outcome(figures={figure: first}), "b": Outcome(figures={figure: second})}
    assert batch.worst(outcomes, figure)[0] == worst


def test_worst_skips_failed_corners():
    outcomes = {"a": Outcome(error="singular matrix"), "b": Outcome(figures={"gain_db": 11.0})}
    assert batch.worst(outcomes, "gain_db") == ("b", 11.0)
    with pytest.raises(BatchError, match="no corner gave gain_db"):
        batch.worst({"a": Outcome(error="singular matrix")}, "gain_db")
    with pytest.raises(BatchError, match="no sense of worse"):
        batch.worst(outcomes, "loudness")


# RUNS
def test_bad_bin_between_good_candidates(tmp_path, monkeypatch, ngspice):
    # Without the clamp the middle candidate has no model bin. The third must come from
    # a process of its own, never from the first candidate's circuit.
    monkeypatch.setattr(batch, "clamp_candidate", lambda kit, candidate, defaults, models, prefixes: dict(candidate))
    results = batch.run("sky130", "op", ["tt"], [{"M2.W": 10}, {"M2.W": 0.3}, {"M2.W": 12}], tmp_path / "three")
    first, bad, third = results["tt"]
    assert not first.failed and not third.failed
    assert bad.failed and "circuit not parsed" in bad.error
    alone = batch.run("sky130", "op", ["tt"], [{"M2.W": 12}], tmp_path / "alone")["tt"][0]
    assert third.figures == pytest.approx(alone.figures, rel=1e-9)
    assert third.figures["bias_error_pct"] != pytest.approx(first.figures["bias_error_pct"], rel=1e-6)


def test_size_on_a_bin_edge_is_moved_and_runs(tmp_path, ngspice):
    result = batch.run("sky130", "op", ["tt"], [{"M2.W": 0.42, "M2.L": 0.5}], tmp_path)["tt"][0]
    assert not result.failed
    assert result.sizes == {"M2.W": 0.42, "M2.L": 0.502}


def test_candidate_that_prints_no_figure_fails_alone(tmp_path, ngspice):
    # C1 two hundred times larger puts the low pole below the sweep, so its measure fails
    results = batch.run("sky130", "ac", ["tt"], [{"C1.MF": 24}, {"C1.MF": 5000}, {"C1.MF": 20}], tmp_path)["tt"]
    assert [result.failed for result in results] == [False, True, False]
    assert "out of interval" in results[1].error


def test_main_marks_failed_candidates(tmp_path, capsys, ngspice):
    path = tmp_path / "candidates.json"
    path.write_text(json.dumps([{"C1.MF": 24}, {"C1.MF": 5000}]))
    assert batch.main(["--bench", "ac", "--candidates", str(path), "--workdir", str(tmp_path / "runs")]) == 1
    out = capsys.readouterr().out
    assert "ac 1         tt" in out and "ac 2         tt          FAILED: " in out


# START-UP AGAINST A SEPARATE RUN
STARTUP_CANDIDATE = {"C1.MF": 30, "gm.RB.L": 60.0, "M2.mult": 120, "bench.idac_set": 50e-6}
STARTUP_LINES = {                          # instance, keys, value in SPICE
    "C1.MF": ("XC1", ["MF", "m"], "30"),
    "gm.RB.L": ("XRB", ["L"], "60"),
    "M2.mult": ("XM2", ["mult", "m"], "120"),
}


def written_startup(text):
    """The startup bench with STARTUP_CANDIDATE's values written into its lines."""
    text = re.sub(r"\n\+", " ", text)
    for instance, keys, value in STARTUP_LINES.values():
        lines = re.findall(rf"^{instance} .*$", text, re.M)
        assert len(lines) == 1, instance
        line = lines[0]
        for key in keys:
            line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", line)
            assert count == 1, f"{instance} {key}"
        text = text.replace(lines[0], line)
    text, count = re.subn(r"^(\.param .*\bidac_set=)\S+", r"\g<1>50u", text, flags=re.M)
    assert count == 1
    return text


def test_startup_against_a_separate_run(tmp_path, ngspice):
    result = batch.run("sky130", "startup", ["tt"], [STARTUP_CANDIDATE], tmp_path / "batch")["tt"][0]
    assert not result.failed, result.error
    assert result.sizes == STARTUP_CANDIDATE
    deck = characterise.wrap_deck(written_startup((DECKS / "startup.spice").read_text()),
                                  kits.corner_header("sky130", "tt"))
    log = characterise.run_deck(deck, tmp_path / "alone", "startup at tt", "sky130")
    alone = characterise.parse_figures(log, characterise.FIGURES["startup"])
    # The separate run prints six significant digits
    assert result.figures == pytest.approx(alone, rel=1e-5)
    start = batch.run("sky130", "startup", ["tt"], [{}], tmp_path / "start")["tt"][0]
    assert start.figures["settle_us"] != pytest.approx(alone["settle_us"], rel=0.01)


# SECOND SIMULATION
SECOND_CANDIDATES = [
    {},
    {"M2.W": 6, "M2.L": 0.45},                     # across the W and the L bin edge of nfet_01v8
    {"M1.mult": 30, "C1.MF": 20, "R2.mult": 9, "gm.MA.W": 2.5},
]
SECOND_TOLERANCE = 1e-3


def separate_deck(kit, bench, candidate, folder):
    """The bench netlisted by xschem from a copy of the schematic that holds the candidate."""
    shutil.copytree(batch.ROOT / "xschem", folder / "xschem")
    shutil.copytree(batch.ROOT / "tb", folder / "tb")
    if candidate:
        schematic.write_sizes(candidate, folder / "xschem" / kit, kit=kit)
    return schematic.netlist(folder / "tb" / kit / f"{bench}.sch", folder / f"{bench}.spice").read_text()


def separate_run(kit, bench, corner, deck, folder):
    log = characterise.run_deck(characterise.wrap_deck(deck, kits.corner_header(kit, corner)), folder,
                                f"{bench} at {corner}", kit)
    figures = characterise.parse_figures(log, characterise.FIGURES[bench])
    if bench in characterise.POSTS:
        figures.update(characterise.POSTS[bench](folder))
    return figures


@pytest.mark.parametrize("bench", ["op", "ac", "noise", "psrr"])
def test_batch_against_separate_runs(bench, tmp_path, ngspice):
    assert shutil.which("xschem"), "xschem not found on PATH"
    corners = ["tt", "fast_cold"]
    results = batch.run("sky130", bench, corners, SECOND_CANDIDATES, tmp_path / "batch", jobs=2)
    # The separate runs take the sizes as the batch simulated them, which the clamp may
    # have moved by 2 nm off a bin edge
    simulated = [result.sizes for result in results["tt"]]
    for requested, sizes in zip(SECOND_CANDIDATES, simulated):
        for size, value in requested.items():
            assert abs(sizes[size] - value) <= kits.CLEARANCE_UM + 1e-9, size
    decks = [separate_deck("sky130", bench, sizes, tmp_path / f"copy_{number}")
             for number, sizes in enumerate(simulated)]
    runs = [(corner, number) for corner in corners for number in range(len(SECOND_CANDIDATES))]
    with ThreadPoolExecutor(max_workers=4) as pool:
        separate = pool.map(lambda run: separate_run("sky130", bench, run[0], decks[run[1]],
                                                     tmp_path / f"run_{run[0]}_{run[1]}"), runs)
        for (corner, number), alone in zip(runs, separate):
            batched = results[corner][number]
            assert not batched.failed, batched.error
            for figure, value in alone.items():
                assert batched.figures[figure] == pytest.approx(value, rel=SECOND_TOLERANCE, abs=1e-6), \
                    f"{bench} {figure} at {corner}, candidate {number + 1}"


def test_bin_edge_candidate_selects_another_bin():
    bins = kits.model_bins("sky130", "sky130_fd_pr__nfet_01v8")

    def bin_of(width, length):
        return next(index for index, (lmin, lmax, wmin, wmax) in enumerate(bins)
                    if lmin <= length < lmax and wmin <= width < wmax)

    drawn = schematic.read_sizes()
    moved = SECOND_CANDIDATES[1]
    assert bin_of(drawn["M2.W"], drawn["M2.L"]) != bin_of(moved["M2.W"], moved["M2.L"])


# BENCH VALUES
@pytest.mark.parametrize("text, value", [("62.5u", 62.5e-6), ("2p", 2e-12), ("30", 30.0), ("1meg", 1e6),
                                         ("1.5k", 1500.0), ("4e-3", 4e-3), ("10pF", 10e-12)])
def test_spice_numbers(text, value):
    assert batch.spice_number(text) == pytest.approx(value, abs=0)


@pytest.mark.parametrize("text", ["", "u", "1..2", "twelve"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BatchError, match="not a SPICE number"):
        batch.spice_number(text)


def test_bench_values_are_checked():
    with pytest.raises(BatchError, match="bench.nominal_n = 64.5 must be a whole number"):
        batch.check_candidates([{"bench.nominal_n": 64.5}], schematic.instances())
    with pytest.raises(BatchError, match="unknown size bench.vdd"):
        batch.check_candidates([{"bench.vdd": 1.8}], schematic.instances())


def test_bench_that_lacks_a_parameter_leaves_it_out(ngspice):
    _, defaults, _ = batch.parameterise((DECKS / "ac.spice").read_text(), schematic.instances())
    assert "bench.idac_set" in defaults and "bench.nominal_n" not in defaults


def test_bench_values_reach_the_bench(tmp_path, ngspice):
    # N given as 80 against the drawn 48 reads as a bias error of 48/80 - 1, and a 40 ohm
    # sensor takes the gain down by about 20 log10(46/56)
    candidates = [{}, {"bench.idac_set": 50e-6, "bench.nominal_n": 80}, {"sensor.R": 40}]
    op = batch.run("sky130", "op", ["tt"], candidates, tmp_path / "op")["tt"]
    assert op[1].figures["bias_error_pct"] == pytest.approx((1 + op[0].figures["bias_error_pct"] / 100) * 0.6 * 100 - 100,
                                                            abs=0.05)
    ac = batch.run("sky130", "ac", ["tt"], candidates, tmp_path / "ac")["tt"]
    assert ac[2].figures["gain_db"] - ac[0].figures["gain_db"] == pytest.approx(-1.75, abs=0.3)


def test_headroom_bench_matches_the_check(tmp_path, ngspice):
    from bomsen import check
    result = batch.run("sky130", "headroom", ["slow_hot"], [{}], tmp_path / "batch")["slow_hot"][0]
    assert not result.failed, result.error
    margins = check.run("sky130", "slow_hot", tmp_path / "check")
    for role, path in check.NAMED.items():
        # the batch keeps the bench's own tolerances, the check tightens them
        assert result.figures[check.figure(role)] == pytest.approx(margins[path].margin_mv, abs=0.2), role


# MISMATCH SAMPLES
@pytest.mark.parametrize("seeds", [[], [0], [1, 1], [1, 2.5], "1,2", [True]])
def test_bad_seeds_fail(seeds, tmp_path):
    with pytest.raises(BatchError, match="seeds must be a list of distinct whole numbers above zero"):
        batch.run_samples("sky130", "op", ["tt"], [{}], seeds, tmp_path)


def test_samples_against_separate_runs(tmp_path, ngspice):
    # A separate run of each seed takes .option seed, as a sign-off sample does, and the
    # mismatch models on; the batch draws them again at each reset from setseed.
    assert shutil.which("xschem"), "xschem not found on PATH"
    candidates = [{}, {"M2.mult": 100, "R2.mult": 6, "R1.count": 12}]
    seeds = [1, 2, 7]
    results = batch.run_samples("sky130", "op", ["tt"], candidates, seeds, tmp_path / "batch")["tt"]
    nominal = batch.run("sky130", "op", ["tt"], candidates, tmp_path / "nominal")["tt"]
    for number, candidate in enumerate(candidates):
        deck = separate_deck("sky130", "op", candidate, tmp_path / f"copy_{number}")
        values, separate = [], []
        for seed, batched in zip(seeds, results[number]):
            assert not batched.failed, batched.error
            header = kits.corner_header("sky130", "tt", mismatch=True) + f"\n.option seed={seed}"
            log = characterise.run_deck(characterise.wrap_deck(deck, header), tmp_path / f"run_{number}_{seed}",
                                        f"op seed {seed}", "sky130")
            alone = characterise.parse_figures(log, characterise.FIGURES["op"])
            for figure, value in alone.items():
                assert batched.figures[figure] == pytest.approx(value, rel=SECOND_TOLERANCE, abs=1e-6), \
                    f"{figure}, candidate {number + 1}, seed {seed}"
            values.append(batched.figures["bias_error_pct"])
            separate.append(alone["bias_error_pct"])
        # the search's Monte Carlo band on the batch's samples is the band of the separate runs
        row = optimise.Row("bias_error_mc", "op", "bias_error_pct", -4.0, 4.0, False, ["tt"], samples=3,
                           statistic="3sigma")
        batched_band, separate_band = optimise.band(row, "tt", values), optimise.band(row, "tt", separate)
        assert batched_band.mean == pytest.approx(separate_band.mean, rel=1e-3, abs=1e-5)
        assert batched_band.sigma == pytest.approx(separate_band.sigma, rel=1e-3)
        # the samples differ from each other and from the nominal run
        assert len(set(values)) == len(seeds)
        assert all(abs(value - nominal[number].figures["bias_error_pct"]) > 1e-3 for value in values)


# SG13G2 AGAINST SEPARATE RUNS
SG13G2_CANDIDATES = [
    {"M2.W": 8, "M2.L": 0.35, "C1.MF": 40, "gm.RB.L": 80},
    {"M1.mult": 60, "R2.mult": 8, "R1.count": 10, "M2.nf": 2, "gm.MA.W": 3, "gm.MA.L": 2.5, "cas_stack.RF.L": 25},
]


@pytest.fixture
def sg13g2_decks(tmp_path, monkeypatch):
    """The SG13G2 benches netlisted from the schematics as they stand, in place of the build."""
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert shutil.which("xschem"), "xschem not found on PATH"
    folder = tmp_path / "decks"
    for bench in ("op", "ac"):
        schematic.netlist(batch.ROOT / "tb" / "sg13g2" / f"{bench}.sch", folder / f"{bench}.spice")
    monkeypatch.setitem(kits.KITS["sg13g2"], "benches", folder)
    return folder


def test_sg13g2_lengths_become_parameters_in_um(sg13g2_decks):
    text, defaults, models = batch.parameterise((sg13g2_decks / "op.spice").read_text(),
                                                schematic.instances(kit="sg13g2"), kit="sg13g2")
    drawn = schematic.read_sizes(kit="sg13g2")
    assert set(defaults) == set(drawn) - set(batch.DRAWN) | set(batch.BENCH_VALUES)
    for size, value in ((size, value) for size, value in defaults.items() if size not in batch.BENCH_VALUES):
        assert float(value) == pytest.approx(drawn[size], rel=1e-12, abs=0), size
    assert "w={size_m2_w*1e-6} l={size_m2_l*1e-6} ng={size_m2_nf} m={size_m2_mult}" in text
    assert text.count("w={size_r1_w*1e-6} l={size_r1_l*1e-6} m=1") == drawn["R1.count"]
    assert "w=25u l=25u m={size_c1_mf}" in text
    assert models["M2"] == "sg13_lv_nmos" and models["R2"] == "rppd" and models["C1"] == "cap_cmim"


def test_sg13g2_garbled_netlist_length_fails(sg13g2_decks):
    text = (sg13g2_decks / "op.spice").read_text()
    text = re.sub(r"^(XM2 .* w=)\S+", r"\g<1>wide", text, count=1, flags=re.M)
    with pytest.raises(BatchError, match="XM2 in read_stage has w=wide, not a length"):
        batch.parameterise(text, schematic.instances(kit="sg13g2"), kit="sg13g2")


@pytest.mark.parametrize("bench", ["op", "ac"])
def test_sg13g2_batch_against_separate_runs(bench, tmp_path, sg13g2_decks):
    results = batch.run("sg13g2", bench, ["tt"], SG13G2_CANDIDATES, tmp_path / "batch", jobs=2)["tt"]
    assert "psp103.osdi" in (tmp_path / "batch" / "decks" / ".spiceinit").read_text()
    assert len(list((tmp_path / "batch").glob("drawing_*"))) == 1      # R1.count of the second candidate
    for number, (candidate, batched) in enumerate(zip(SG13G2_CANDIDATES, results)):
        assert not batched.failed, batched.error
        assert batched.sizes == candidate
        deck = separate_deck("sg13g2", bench, candidate, tmp_path / f"copy_{number}")
        alone = separate_run("sg13g2", bench, "tt", deck, tmp_path / f"run_{number}")
        for figure, value in alone.items():
            assert batched.figures[figure] == pytest.approx(value, rel=SECOND_TOLERANCE, abs=1e-6), \
                f"{bench} {figure}, candidate {number + 1}"
    # the candidates differ, so the parameters reached the circuit
    assert results[0].figures != pytest.approx(results[1].figures, rel=1e-3)
