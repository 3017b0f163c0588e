import importlib.util
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bomsen import batch, crosscheck, kits, operating_point, optimise, schematic, screen, tables
from bomsen.screen import Miss, Prediction, ScreenError

DECKS = kits.KITS["sky130"]["benches"]
FAULTS = Path(__file__).parent / "faults"
NFET = "sky130_fd_pr__nfet_01v8"
SENSOR = {"resistance": 30.0, "capacitance": 2e-12}
SETTLE_US = 12.5              # any positive time: no test here looks at settle_us
ROWS = [*optimise.load_rows(optimise.ROWS["sky130"]), *optimise.headroom_rows()]
NARROW_M2 = {"M2.mult": 50, "bench.nominal_n": 64, "bench.idac_set": 4e-3 / 64}
NARROWER_M2 = {**NARROW_M2, "M2.mult": 38}


@pytest.fixture(scope="module")
def start():
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert (DECKS / "op.spice").is_file(), f"{DECKS}/op.spice not found: run make build first"
    sizes, values = optimise.start_point("sky130")
    return sizes, values["bias_ma"] * 1e-3


@pytest.fixture(scope="module")
def screened(start, tmp_path_factory):
    sizes, bias = start
    return screen.Screen("sky130", ["tt"], sizes, bias, SENSOR, {"tt": SETTLE_US}, tmp_path_factory.mktemp("screen"))


def sizes_of(screened, candidate):
    return {**screened.start_sizes, **{key: value for key, value in candidate.items() if key in screened.start_sizes}}


def predicted(module, screened, candidate, sensor=SENSOR):
    base = screened.bases["tt"]
    return module.predict("sky130", screened.tables["tt"], base, screened.models, sizes_of(screened, candidate),
                          optimise.bias_of(candidate), sensor)


# SCREEN AGAINST NGSPICE
# M2 narrow and R2 in many units bring the pole at SENSE next to the one at OUTN, so that
# M2's capacitance term at SENSE moves f high by more than its tolerance.
CANDIDATE = optimise.candidate_of("sky130", {"M1.mult": 30, "M2.mult": 60, "R2.mult": 20, "N": 60, "C1.MF": 30,
                                             "C2.MF": 40, "gm.RB.L": 30.0, "bias_ma": 3.5}, SENSOR, SENSOR)


@pytest.fixture(scope="module")
def simulated(start, tmp_path_factory):
    folder = tmp_path_factory.mktemp("batch")
    figures = {}
    for bench in ("ac", "noise"):
        result = batch.run("sky130", bench, ["tt"], [CANDIDATE], folder / bench)["tt"][0]
        assert not result.failed, result.error
        figures.update(result.figures)
    return figures


def held(module, screened, figures):
    """The screen's gain, f high and input noise against ngspice's, as crosscheck rows."""
    prediction = predicted(module, screened, CANDIDATE)
    assert not prediction.unphysical, prediction.unphysical
    found = prediction.figures
    return [crosscheck.gain_row(found["gain_db"], figures["gain_db"]),
            crosscheck.ratio_row("f_high_mhz", found["f_high_mhz"], figures["f_high_mhz"], crosscheck.POLE_TOLERANCE),
            crosscheck.ratio_row("input_uv2", found["input_uv"] ** 2, figures["input_uv"] ** 2,
                                 crosscheck.TOTAL_TOLERANCE)]


def test_candidate_is_not_the_start_point(start):
    sizes, bias = start
    assert any(sizes[size] != value for size, value in CANDIDATE.items() if size in sizes)
    assert optimise.bias_of(CANDIDATE) != pytest.approx(bias)


def test_screen_against_ngspice(screened, simulated):
    rows = held(screen, screened, simulated)
    assert [row.figure for row in rows if not row.ok] == [], "\n" + crosscheck.table("sky130", "tt", rows)


# POLE CAPACITANCES AGAINST THE OP
def op_deck(candidate):
    """The op bench with the candidate's values in place of the drawn ones."""
    text, _, _ = batch.parameterise((DECKS / "op.spice").read_text(), schematic.instances(), keep=set(candidate))
    for size, value in candidate.items():
        name = batch.parameter(size)
        if batch.BENCH_VALUES.get(size, ("",))[0] == "param":
            text, count = re.subn(rf"^(\.param\s.*\b{name}=)\S+", rf"\g<1>{value:.9g}", text, flags=re.M)
        else:
            text, count = re.subn(rf"^\.param {name}=\S+\n", "", text, flags=re.M)
            text = text.replace(f"{{{name}}}", f"{value:.9g}")
        assert count == 1, size
    return text


CAPACITANCE_CASES = [
    # R2 in 240 units puts their substrate capacitance at about half of C_p1. f high cannot
    # show it, because R2 is then 5 ohm and the pole at OUTN far above the others.
    pytest.param({"R2.mult": 240, "bench.nominal_n": 1920, "bench.idac_set": 4e-3 / 1920}, id="many_r2_units"),
    pytest.param(NARROW_M2, id="narrow_m2",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "C_p3 0.694 and C_p2 0.532 of the op's from candidate 323's start point: the screen moves C_p3 by the "
        "tables' Cgs and Csb of M2 (-dQg/dVs, -dQs/dVb at v(DS) = 0.45 V), while the op's node capacitance at "
        "SENSE is dQs/dVs, whose change was 0.64 of the screen's from the hand-sized start point"))),
]


def capacitance_rows(module, screened, candidate, folder, monkeypatch):
    folder.mkdir()
    (folder / "op.spice").write_text(op_deck(candidate))
    with monkeypatch.context() as patched:
        patched.setitem(kits.KITS["sky130"], "benches", folder)
        values = crosscheck.circuit_values(operating_point.run("sky130", "tt", folder))
    prediction = predicted(module, screened, candidate)
    assert not prediction.unphysical, prediction.unphysical
    return [crosscheck.ratio_row(name, prediction.values[name], values[name], crosscheck.POLE_TOLERANCE)
            for name in ("C_p1", "C_p2", "C_p3", "C_g", "C_gd2")]


@pytest.mark.parametrize("candidate", CAPACITANCE_CASES)
def test_pole_capacitances_against_the_op(candidate, screened, tmp_path, monkeypatch):
    # A pole goes as one over its capacitance, so each capacitance takes the pole tolerance
    rows = capacitance_rows(screen, screened, candidate, tmp_path / "op", monkeypatch)
    assert [row.figure for row in rows if not row.ok] == [], "\n" + crosscheck.table("sky130", "tt", rows)


# DELIBERATE TEST BUGS
def patched_screen(patch, folder):
    """bomsen/screen.py with a fault patch applied, as a module of its own."""
    (folder / "bomsen").mkdir(parents=True)
    shutil.copy(Path(screen.__file__), folder / "bomsen" / "screen.py")
    result = subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(FAULTS / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location(f"faulty_{patch.split('.')[0]}", folder / "bomsen" / "screen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_m2_sense_sign_is_caught(screened, simulated, tmp_path):
    faulty = patched_screen("screen_m2_sense_sign.patch", tmp_path)
    rows = held(faulty, screened, simulated)
    assert [row.figure for row in rows if not row.ok] == ["f_high_mhz"]


def test_substrate_quarter_is_caught(screened, tmp_path, monkeypatch):
    faulty = patched_screen("screen_substrate_quarter.patch", tmp_path / "patched")
    rows = capacitance_rows(faulty, screened, CAPACITANCE_CASES[0].values[0], tmp_path / "op", monkeypatch)
    assert [row.figure for row in rows if not row.ok] == ["C_p1"]


# LOUD FAILURES
def stored_table(folder, change):
    """A copy of the tt table, changed, where the screen looks for it."""
    source = tables.build("sky130", "tt").path
    folder.mkdir(exist_ok=True)
    path = folder / "tt.json"
    path.write_text(change(source.read_text()))
    return folder


def without(section, name):
    def change(text):
        data = json.loads(text)
        del data[section][name]
        return json.dumps(data)
    return change


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:100], "cannot be read"),
    (without("devices", NFET), f"no curves of {NFET} in the sky130 tt table"),
    (without("units", "sky130_fd_pr__res_high_po"), "no unit of sky130_fd_pr__res_high_po"),
])
def test_missing_table_stops_the_screen(start, tmp_path, change, message):
    sizes, bias = start
    folder = stored_table(tmp_path / "tables", change)
    with pytest.raises(ScreenError, match=rf"^tt: no usable gm/Id table: .*{re.escape(message)}"):
        screen.Screen("sky130", ["tt"], sizes, bias, SENSOR, {"tt": SETTLE_US}, tmp_path, tables_folder=folder)


@pytest.mark.parametrize("settle", [{"tt": SETTLE_US}, {"tt": SETTLE_US, "slow_hot": math.nan},
                                    {"tt": SETTLE_US, "slow_hot": 0.0}, {"tt": SETTLE_US, "slow_hot": -1.0},
                                    {"tt": SETTLE_US, "slow_hot": "12.5"}, {"tt": SETTLE_US, "slow_hot": True}])
def test_missing_settling_time_stops_the_screen(start, tmp_path, settle):
    sizes, bias = start
    with pytest.raises(ScreenError, match="^slow_hot: the start point's startup bench gave no settling time"):
        screen.Screen("sky130", ["tt", "slow_hot"], sizes, bias, SENSOR, settle, tmp_path)


def test_settling_time_just_above_zero_passes():
    assert screen.settling_time({"tt": 1e-300}, "tt") == 1e-300
    with pytest.raises(ScreenError, match="^tt: "):
        screen.settling_time({"tt": 0.0}, "tt")


def test_failed_start_point_op_stops_the_screen(start, tmp_path, monkeypatch):
    # A second source across the supply leaves the op no solution
    sizes, bias = start
    text = (DECKS / "op.spice").read_text().replace("\nvdd vdd 0 {vdd}\n", "\nvdd vdd 0 {vdd}\nvshort vdd 0 0\n")
    assert "vshort" in text
    (tmp_path / "op.spice").write_text(text)
    monkeypatch.setitem(kits.KITS["sky130"], "benches", tmp_path)
    with pytest.raises(ScreenError, match="^tt: the start point's op failed: ngspice failed on op at tt"):
        screen.base_point("sky130", "tt", sizes, bias, SENSOR["capacitance"], tmp_path / "runs")


def test_noise_calibration_needs_the_op(start, screened, tmp_path):
    sizes, bias = start
    base = screen.Base("tt", dict(screened.bases["tt"].values), sizes, SENSOR["capacitance"], bias)
    with pytest.raises(ScreenError, match="^tt: the base holds no operating point"):
        screen.calibrate_noise("sky130", screened.tables["tt"], base, screened.models, SENSOR, tmp_path)


@pytest.mark.parametrize("edge", ["low", "high"])
@pytest.mark.parametrize("past", [False, True])
def test_lookup_outside_the_table_stops_the_search(screened, edge, past):
    # M2 alone reaches the edge: one unit for the high edge, ten thousand for the low one
    units = 1 if edge == "high" else 10000
    width = screened.start_sizes["M2.W"] * units
    low, high = screened.tables["tt"].density_range(NFET, screened.start_sizes["M2.L"])
    outward = 1 if edge == "high" else -1
    density = (high if edge == "high" else low) * (1 + outward * (1e-6 if past else -1e-6))
    candidate = {"M2.mult": units, "bench.idac_set": density * width / 64, "bench.nominal_n": 64}
    if past:
        with pytest.raises(ScreenError, match=rf"^tt: density .* of {NFET} at L = 0.5 um is outside"):
            screened.misses(candidate, optimise.bias_of(candidate), SENSOR, ROWS)
    else:
        assert isinstance(screened.misses(candidate, optimise.bias_of(candidate), SENSOR, ROWS), list)


def test_tables_cover_the_default_ranges(start):
    sizes, bias = start
    _, values = optimise.start_point("sky130")
    ranges = {variable.key: (variable.low, variable.high) for variable in optimise.variables(values, optimise.SENSOR)}
    currents = [value * 1e-3 for value in ranges["bias_ma"]] + [bias]
    for corner in optimise.CORNERS:
        table = tables.build("sky130", corner)
        for name in ("M1", "M2"):
            length = sizes[f"{name}.L"]
            low, high = table.density_range(NFET, length)
            units = [*ranges[f"{name}.mult"], sizes[f"{name}.mult"]]
            for current in currents:
                for count in units:
                    density = current / (sizes[f"{name}.W"] * count)
                    assert low <= density <= high, f"{name} at {corner}: {density:.3g} A/um for {count} units"


# NON-PHYSICAL CANDIDATES
def test_non_physical_candidate_is_rejected(screened):
    # A narrow M2 and a sensor of about 30 fF take the screen's C_p3 through zero
    candidate = NARROWER_M2
    at_bench = predicted(screen, screened, candidate).values["C_p3"]
    zero = SENSOR["capacitance"] - at_bench
    assert 0 < zero < SENSOR["capacitance"]
    bias = optimise.bias_of(candidate)

    def rejected(capacitance):
        return screened.misses(candidate, bias, {**SENSOR, "capacitance": capacitance}, ROWS)

    found = rejected(zero * (1 - 1e-3))
    assert [miss.kind for miss in found] == ["non-physical"]
    assert found[0].reason.startswith("tt: non-physical: C_p3 came out at -")
    assert found[0].amount == screen.NON_PHYSICAL
    assert "non-physical" not in [miss.kind for miss in rejected(zero * (1 + 1e-3))]


@pytest.mark.parametrize("name", ["C_p1", "C_p3", "g_m2", "g_ds2", "G_m"])
@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf])
def test_unphysical_values(screened, name, value):
    values = dict(screened.bases["tt"].values)
    assert screen.unphysical(values) == ""
    assert screen.unphysical({**values, name: value}).startswith(f"{name} came out at ")
    assert screen.unphysical({**values, name: 1e-300}) == ""


# MISS KINDS
PREDICTED = {"gain_db": 10.0, "f_high_mhz": 700.0, "f_low_khz": 140.0, "settle_us": 12.0, "input_uv": 12.0}


def kinds(figures, stack=1.0, rows=ROWS):
    return [miss.kind for miss in screen.misses(Prediction(figures, stack), [row for row in rows if not row.stretch])]


def test_miss_keeps_its_two_positional_arguments():
    miss = Miss("tt: M2 narrow", 0.5)
    assert (miss.reason, miss.amount, miss.kind) == ("tt: M2 narrow", 0.5, "")


@pytest.mark.parametrize("figure, past", [("gain_db", 7.9), ("f_high_mhz", 250.0), ("f_low_khz", 300.0),
                                          ("settle_us", 30.0), ("input_uv", 20.0)])
def test_each_miss_names_its_figure(figure, past):
    assert kinds(PREDICTED) == []
    assert figure in kinds({**PREDICTED, figure: past})


def test_stack_and_non_physical_kinds():
    assert kinds(PREDICTED, stack=-0.1) == ["stack"]
    found = screen.misses(Prediction({}, math.nan, unphysical="C_p3 came out at -1e-15 F"), ROWS)
    assert [(miss.kind, miss.amount) for miss in found] == [("non-physical", screen.NON_PHYSICAL)]


def test_noise_is_held_in_power_on_either_side():
    high = min(row.high for row in ROWS if row.figure == "input_uv" and row.high is not None and not row.stretch)
    tolerance = crosscheck.TOTAL_TOLERANCE
    edge = high * math.sqrt(1 + tolerance)
    assert "input_uv" in kinds({**PREDICTED, "input_uv": edge * (1 + 1e-6)})
    assert "input_uv" not in kinds({**PREDICTED, "input_uv": edge * (1 - 1e-6)})
    floor = optimise.Row("noise_floor", "noise", "input_uv", 10.0, None, False)
    edge = 10.0 * math.sqrt(1 - tolerance)
    assert kinds({"input_uv": edge * (1 - 1e-6)}, rows=[floor]) == ["input_uv"]
    assert kinds({"input_uv": edge * (1 + 1e-6)}, rows=[floor]) == []


# SG13G2
SG13G2_DECKS = kits.KITS["sg13g2"]["benches"]
SG13G2_CORNERS = ["tt", "slow_hot"]
SG13G2_CANDIDATE = optimise.candidate_of("sg13g2", {"M1.mult": 87, "M2.mult": 100, "R2.mult": 11, "N": 55, "C1.MF": 77,
                                                    "C2.MF": 65, "gm.RB.L": 46.0, "bias_ma": 1.8}, SENSOR, SENSOR)


@pytest.fixture(scope="module")
def sg13g2_start():
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert (SG13G2_DECKS / "op.spice").is_file(), f"{SG13G2_DECKS}/op.spice not found: run make build first"
    sizes, values = optimise.start_point("sg13g2")
    optimise.check_build("sg13g2", sizes, schematic.read_bench_parameters(kit="sg13g2"))
    return sizes, values["bias_ma"] * 1e-3


@pytest.fixture(scope="module")
def sg13g2_screened(sg13g2_start, tmp_path_factory):
    sizes, bias = sg13g2_start
    return screen.Screen("sg13g2", SG13G2_CORNERS, sizes, bias, SENSOR, {corner: SETTLE_US for corner in SG13G2_CORNERS},
                         tmp_path_factory.mktemp("sg13g2_screen"))


def test_sg13g2_screen_takes_the_kits_devices(sg13g2_screened):
    assert sg13g2_screened.models == {"M1": "sg13_lv_nmos", "M2": "sg13_lv_nmos", "R2": "rppd", "C1": "cap_cmim"}


@pytest.mark.parametrize("corner", SG13G2_CORNERS)
def test_sg13g2_screen_against_ngspice(sg13g2_start, sg13g2_screened, corner, tmp_path):
    sizes, bias = sg13g2_start
    assert any(sizes[size] != value for size, value in SG13G2_CANDIDATE.items() if size in sizes)
    assert optimise.bias_of(SG13G2_CANDIDATE) != pytest.approx(bias, rel=1e-3, abs=0)
    figures = {}
    for bench in ("ac", "noise"):
        result = batch.run("sg13g2", bench, [corner], [SG13G2_CANDIDATE], tmp_path / bench)[corner][0]
        assert not result.failed, result.error
        figures.update(result.figures)
    merged = {**sizes, **{key: value for key, value in SG13G2_CANDIDATE.items() if key in sizes}}
    prediction = screen.predict("sg13g2", sg13g2_screened.tables[corner], sg13g2_screened.bases[corner],
                                sg13g2_screened.models, merged, optimise.bias_of(SG13G2_CANDIDATE), SENSOR)
    assert not prediction.unphysical, prediction.unphysical
    found = prediction.figures
    # f low is held to the screen's own tolerance, which its scaling of G_m by RB takes
    rows = [crosscheck.gain_row(found["gain_db"], figures["gain_db"]),
            crosscheck.ratio_row("f_high_mhz", found["f_high_mhz"], figures["f_high_mhz"], crosscheck.POLE_TOLERANCE),
            crosscheck.ratio_row("f_low_khz", found["f_low_khz"], figures["f_low_khz"], screen.TOLERANCE["f_low_khz"][1]),
            crosscheck.ratio_row("input_uv2", found["input_uv"] ** 2, figures["input_uv"] ** 2,
                                 crosscheck.TOTAL_TOLERANCE)]
    assert [row.figure for row in rows if not row.ok] == [], "\n" + crosscheck.table("sg13g2", corner, rows)


def test_sg13g2_tables_cover_the_default_ranges(sg13g2_start):
    sizes, bias = sg13g2_start
    _, values = optimise.start_point("sg13g2")
    ranges = {variable.key: (variable.low, variable.high) for variable in optimise.variables(values, optimise.SENSOR)}
    currents = [value * 1e-3 for value in ranges["bias_ma"]] + [bias]
    for corner in optimise.CORNERS:
        table = tables.build("sg13g2", corner)
        for name in ("M1", "M2"):
            length = sizes[f"{name}.L"]
            low, high = table.density_range("sg13_lv_nmos", length)
            for current in currents:
                for count in [*ranges[f"{name}.mult"], sizes[f"{name}.mult"]]:
                    density = current / (sizes[f"{name}.W"] * count)
                    assert low <= density <= high, f"{name} at {corner}: {density:.3g} A/um for {count} units"
