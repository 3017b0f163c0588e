import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from bomsen import characterise, crosscheck, equations, kits, operating_point, schematic
from bomsen.crosscheck import CrosscheckError
from bomsen.noise import NoiseError
from bomsen.operating_point import Device, OperatingPoint

PENDING = Path(__file__).parents[1] / "signoff" / "pending"


# TOLERANCES
@pytest.mark.parametrize("difference, ok", [(0.999, True), (-0.999, True), (1.001, False), (-1.001, False)])
def test_gain_tolerance(difference, ok):
    assert crosscheck.gain_row(10.0 + difference, 10.0).ok is ok
    assert crosscheck.gain_row(10.0, 10.0 + difference).ok is ok


@pytest.mark.parametrize("tolerance", [crosscheck.POLE_TOLERANCE, crosscheck.DEVICE_TOLERANCE, crosscheck.TOTAL_TOLERANCE])
@pytest.mark.parametrize("offset, ok", [(-0.001, True), (0.001, False)])
def test_ratio_tolerance_both_ways(tolerance, offset, ok):
    assert crosscheck.ratio_row("figure", 1 + tolerance + offset, 1.0, tolerance).ok is ok
    assert crosscheck.ratio_row("figure", 1 - tolerance - offset, 1.0, tolerance).ok is ok


def test_factor_of_two_fails_every_tolerance():
    for tolerance in (crosscheck.POLE_TOLERANCE, crosscheck.DEVICE_TOLERANCE, crosscheck.TOTAL_TOLERANCE):
        assert not crosscheck.ratio_row("figure", 2.0, 1.0, tolerance).ok
        assert not crosscheck.ratio_row("figure", 0.5, 1.0, tolerance).ok


@pytest.mark.parametrize("predicted, simulated", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_garbled_figures_fail(predicted, simulated):
    with pytest.raises(CrosscheckError):
        crosscheck.ratio_row("figure", predicted, simulated, 0.25)


def test_garbled_gain_fails():
    with pytest.raises(CrosscheckError):
        crosscheck.gain_row(float("nan"), 10.0)


# POLE CAPACITANCES
def _series_pair():
    # 1 pF from a to m and 3 pF from m to ground
    first = Device("c1", "c", "capacitor", {"a": "a", "b": "m"}, {})
    second = Device("c2", "c", "capacitor", {"a": "m", "b": "0"}, {})
    for device, value in ((first, 1e-12), (second, 3e-12)):
        device.capacitance = {("a", "a"): value, ("b", "b"): value, ("a", "b"): -value, ("b", "a"): -value}
    return OperatingPoint("sky130", "tt", 27.0, {"c1": first, "c2": second}, {})


def test_floating_node_puts_capacitors_in_series():
    assert crosscheck.node_capacitance(_series_pair(), "a", ["m"]) == pytest.approx(0.75e-12, abs=0)


def test_grounded_node_keeps_its_own_capacitance():
    assert crosscheck.node_capacitance(_series_pair(), "a") == pytest.approx(1e-12, abs=0)
    assert crosscheck.node_capacitance(_series_pair(), "m") == pytest.approx(4e-12, abs=0)


def test_unknown_net_fails():
    with pytest.raises(CrosscheckError, match="no net outx"):
        crosscheck.node_capacitance(_series_pair(), "outx")


# LONE-DEVICE FIT
def test_fit_recovers_thermal_and_flicker():
    frequencies = np.logspace(3, 9, 61)
    thermal, flicker, slope = crosscheck.fit_drain_noise(frequencies, 2e-22 + 3e-16 / frequencies**0.89)
    assert thermal == pytest.approx(2e-22, rel=1e-4, abs=0)
    assert flicker == pytest.approx(3e-16, rel=1e-3, abs=0)
    assert slope == pytest.approx(0.89, rel=1e-4)


def test_fit_refuses_another_shape():
    frequencies = np.logspace(3, 9, 61)
    with pytest.raises(CrosscheckError, match="fits the lone device only within"):
        crosscheck.fit_drain_noise(frequencies, 2e-22 * (1 + (frequencies / 1e8) ** 2))


@pytest.mark.parametrize("densities", [[1e-22, 0.0, 1e-22, 1e-22], [1e-22, float("nan"), 1e-22, 1e-22], [1e-22] * 2])
def test_fit_fails_on_garbled_spectrum(densities):
    with pytest.raises(CrosscheckError):
        crosscheck.fit_drain_noise(np.logspace(3, 3 + len(densities) - 1, len(densities)), densities)


# NGSPICE OUTPUT
@pytest.fixture
def ngspice():
    assert shutil.which("ngspice"), "ngspice not found on PATH"


def test_missing_raw_fails(tmp_path):
    with pytest.raises(NoiseError, match="ngspice wrote no"):
        crosscheck.noise_traces(tmp_path / "noise.raw", ["m.xdut.xm2"])


def test_raw_without_the_device_fails(tmp_path, ngspice):
    deck = "* divider\nv1 a 0 dc 0 ac 1\nr1 a b 1k\nr2 b 0 1k\n.control\nnoise v(b) v1 dec 5 1e3 1e6 1\n" \
           "setplot noise1\nwrite noise.raw\n.endc\n.end\n"
    characterise.run_deck(deck, tmp_path, "divider noise")
    traces = crosscheck.noise_traces(tmp_path / "noise.raw", ["r1"])
    # Each resistor gives half of the 2 kT R of the divider's output: 4kT * 500 ohm / 2
    assert traces["r1"][0] ** 2 == pytest.approx(4 * 1.380649e-23 * 300.15 * 500 / 2, rel=1e-3, abs=0)
    with pytest.raises(CrosscheckError, match="lists no output noise of r9"):
        crosscheck.noise_traces(tmp_path / "noise.raw", ["r9"])


def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(kits.KITS["sky130"], "benches", tmp_path / "tb")
    with pytest.raises(characterise.CharacteriseError, match="op.spice not found"):
        crosscheck.run("sky130", "tt", tmp_path / "runs")


def test_unknown_kit_fails():
    assert crosscheck.main(["--kit", "nokit"]) == 1


# CROSSCHECK ON THE SCHEMATIC
SIZINGS = Path(__file__).parent / "cases" / "crosscheck_sizings.toml"


def listed_misses(kit, sizing, corner):
    name = "" if sizing == crosscheck.BLOCK else f"{sizing}_"
    pattern = re.compile(rf"^miss:crosscheck_{kit}_{name}{corner}_(\S+)")
    return {match.group(1) for line in PENDING.read_text().splitlines() if (match := pattern.match(line))}


def assert_only_listed_misses(kit, sizing, corner, rows):
    outside = {row.figure for row in rows if not row.ok}
    listed = listed_misses(kit, sizing, corner)
    where = f"{kit} {sizing} at {corner}"
    assert not outside - listed, f"outside tolerance on {where} and not listed in signoff/pending: " \
                                 f"{sorted(outside - listed)}"
    assert not listed - outside, f"listed in signoff/pending but within tolerance on {where}: {sorted(listed - outside)}"


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The block's built benches and each sizing's, netlisted once."""
    folder = tmp_path_factory.mktemp("sizings")
    found = {crosscheck.BLOCK: None}
    for name, sizes in crosscheck.read_sizings(SIZINGS).items():
        found[name] = crosscheck.sized_benches("sky130", sizes, folder / name)
    return found


@pytest.mark.parametrize("sizing", [crosscheck.BLOCK, "candidate51", "candidate138"])
@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_crosscheck_holds(sizing, corner, benches, tmp_path, ngspice):
    rows, _ = crosscheck.run("sky130", corner, tmp_path, benches[sizing])
    print(crosscheck.table("sky130", corner, rows, sizing))
    assert_only_listed_misses("sky130", sizing, corner, rows)


def test_sizings_differ_from_the_block_by_two(benches):
    drawn = schematic.read_sizes()
    for name, sizes in crosscheck.read_sizings(SIZINGS).items():
        for key in ("M2.mult", "R2.mult"):
            ratio = sizes[key] / drawn[key]
            assert ratio >= 2 or ratio <= 0.5, f"{name}: {key} is {ratio:.2f} of the block's"


def test_sized_benches_hold_the_sizes(benches):
    text = (benches["candidate51"] / "op.spice").read_text()
    assert re.search(r"^XM2 d2 gate SENSE VSS .* mult=66", text, re.M)
    assert re.search(r"^XR2 VDD OUTN VSS .* mult=12", text, re.M)
    assert ".param idac_set=5.03125e-05" in text


# SIZINGS FILE
def write_sizings(path, **changes):
    sizes = {key: 1 for key in crosscheck.SIZING_KEYS}
    sizes.update(changes)
    body = "\n".join(f'"{key}" = {value}' for key, value in sizes.items() if value is not None)
    path.write_text(f"[sizing.one]\n{body}\n")
    return path


def test_sizings_file_reads(tmp_path):
    assert crosscheck.read_sizings(write_sizings(tmp_path / "s.toml"))["one"]["M2.mult"] == 1


@pytest.mark.parametrize("changes, message", [
    ({"M2.mult": None}, "lacks M2.mult"),
    ({"M3.mult": 2}, "unknown M3.mult"),
])
def test_sizing_with_wrong_keys_fails(tmp_path, changes, message):
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_sizings(write_sizings(tmp_path / "s.toml", **changes))


@pytest.mark.parametrize("text, message", [
    ("[sizing.one\n", "is not TOML"),
    ("[other]\nx = 1\n", "holds no"),
    ("[sizing.block]\nx = 1\n", "the committed block's"),
])
def test_garbled_sizings_fail(tmp_path, text, message):
    (tmp_path / "s.toml").write_text(text)
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_sizings(tmp_path / "s.toml")


def test_missing_sizings_file_fails(tmp_path):
    assert crosscheck.main(["--sizings", str(tmp_path / "none.toml")]) == 1


def rows_with_thesis(high_mhz):
    rows = [crosscheck.gain_row(10.0, 10.5), crosscheck.ratio_row("f_high_mhz", high_mhz, 1000.0, 0.25)]
    rows[0].thesis, rows[1].thesis = 9.5, 990.0
    return rows


def test_main_fails_and_names_each_miss(monkeypatch, capsys):
    rows = rows_with_thesis(1300.0)
    monkeypatch.setattr(crosscheck, "run", lambda kit, corner, workdir, benches, design: (rows, {}))
    assert crosscheck.main(["--corner", "tt"]) == 1
    out = capsys.readouterr().out
    assert "sky130 block tt gain_db" in out and "-0.50 dB" in out
    assert "crosscheck: outside tolerance: block tt f_high_mhz" in out


def test_main_passes_within_tolerance(monkeypatch, capsys):
    rows = rows_with_thesis(1200.0)
    monkeypatch.setattr(crosscheck, "run", lambda kit, corner, workdir, benches, design: (rows, {}))
    assert crosscheck.main(["--corner", "tt", "--corner", "slow_hot"]) == 0
    assert "every prediction within tolerance" in capsys.readouterr().out


def test_report_holds_every_sizing_and_corner(monkeypatch, tmp_path):
    seen = []

    def run(kit, corner, workdir, benches, design):
        seen.append((benches, corner))
        return rows_with_thesis(1200.0), {"vds_M1": 0.5, "vdsat_M1": 0.1, "vds_M2": 0.02, "vdsat_M2": 0.2}

    monkeypatch.setattr(crosscheck, "run", run)
    monkeypatch.setattr(crosscheck, "sized_benches", lambda kit, sizes, folder: Path(folder) / "benches")
    sizings = write_sizings(tmp_path / "s.toml")
    report = tmp_path / "report.md"
    assert crosscheck.main(["--corner", "tt", "--corner", "slow_hot", "--sizings", str(sizings),
                            "--report", str(report), "--workdir", str(tmp_path / "runs")]) == 0
    assert [corner for _, corner in seen] == ["tt", "slow_hot"] * 2
    assert seen[0][0] is None and seen[2][0] == tmp_path / "runs" / "sky130" / "one" / "benches"
    text = report.read_text()
    assert "## block" in text and "## one" in text and text.count("| f_high_mhz | 1200 | 990 | 1000 | 1.200 |") == 4
    assert "Written by `bomsen crosscheck --corner tt" in text and "The committed block (xschem/sky130)." in text
    assert "slow_hot: M1 v(DS) 0.500 V against v(DSAT) 0.100 V, M2 v(DS) 0.020 V against v(DSAT) 0.200 V." in text


# SG13G2 FIRST CUT
FIRST_CUT = Path(__file__).parent / "fixtures" / "sg13g2_first_cut.sp"


@pytest.fixture(scope="module")
def first_cut(tmp_path_factory):
    return crosscheck.flat_benches(FIRST_CUT, tmp_path_factory.mktemp("first_cut"))


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_crosscheck_holds_on_the_sg13g2_first_cut(corner, first_cut, tmp_path, ngspice):
    rows, values = crosscheck.run("sg13g2", corner, tmp_path, first_cut, crosscheck.FLAT_DESIGN)
    print(crosscheck.table("sg13g2", corner, rows, "first_cut"))
    # the ideal G element stands for GM
    assert values["G_m"] == pytest.approx(20e-6, abs=0)
    assert_only_listed_misses("sg13g2", "first_cut", corner, rows)


def test_flat_benches_replace_models_and_control(first_cut):
    text = (first_cut / "ac.spice").read_text()
    assert "cornerMOSlv" not in text and ".temp" not in text
    assert re.search(r"^\.param r2=150 ratio=64", text, re.M) and "vdd=" not in text
    assert text.count(".control") == 1 and "meas ac gain_db find vdiff at=10e6" in text
    assert "noise v(outn,outp)" not in (first_cut / "noise.spice").read_text()


@pytest.mark.parametrize("text, message", [
    ("* deck\n.control\nop\n", "has no .endc"),
    ("* deck\n.lib models.lib tt\n.end\n", "holds no circuit"),
])
def test_garbled_flat_deck_fails(tmp_path, text, message):
    (tmp_path / "deck.sp").write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=message):
        crosscheck.flat_benches(tmp_path / "deck.sp", tmp_path / "out")


def test_missing_flat_deck_fails(tmp_path):
    assert crosscheck.main(["--kit", "sg13g2", "--deck", str(tmp_path / "none.sp")]) == 1


def test_deck_does_not_go_with_sizings(tmp_path):
    assert crosscheck.main(["--kit", "sg13g2", "--deck", str(FIRST_CUT), "--sizings", str(SIZINGS)]) == 1


# SG13G2 BLOCK
@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_crosscheck_holds_on_the_sg13g2_block(corner, tmp_path, ngspice):
    rows, values = crosscheck.run("sg13g2", corner, tmp_path)
    print(crosscheck.table("sg13g2", corner, rows))
    # GM's own devices stand for G_m, as on SKY130
    assert values["G_m"] == pytest.approx(equations.evaluate(equations.transconductance, values), rel=1e-12, abs=0)
    assert values["g_ma"] > 0 and values["g_mkpa"] > 0
    assert_only_listed_misses("sg13g2", crosscheck.BLOCK, corner, rows)


# GM BY A SECOND SIMULATION
def gm_alone(kit, corner, op, workdir):
    """Real and imaginary output current at 1 kHz of a copy of GM beside the op bench, its inputs and
    output held at the block's op voltages and 1 V ac on the input that OUTN drives."""
    voltages = op.voltages
    lines = characterise.bench_deck(kit, "op", corner).splitlines()
    lines[1:1] = [f"vgmcopyp gmcopyp 0 dc {voltages['outn']:.9g} ac 1",
                  f"vgmcopyn gmcopyn 0 dc {voltages['outp']:.9g}",
                  f"vgmcopyo gmcopyo 0 dc {voltages['xdut.gate']:.9g}",
                  "xgmcopy vdd 0 gmcopyp gmcopyn gmcopyo gm"]
    control = ["set num_threads=1", f"option {operating_point.TIGHT}", "op", "ac lin 1 1e3 1e3",
               "let gm_real = real(i(vgmcopyo))", "let gm_imag = imag(i(vgmcopyo))",
               'echo "gm_real = $&gm_real"', 'echo "gm_imag = $&gm_imag"']
    deck = characterise.replace_control("\n".join(lines) + "\n", control)
    log = characterise.run_deck(deck, workdir, f"GM alone at {corner}", kit)
    found = characterise.parse_figures(log, ["gm_real", "gm_imag"])
    return found["gm_real"], found["gm_imag"]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_gm_against_an_ac_run_of_gm(kit, tmp_path, ngspice):
    # A rising OUTN must raise M2's gate, so GM sources current into a held output
    op = operating_point.run(kit, "tt", tmp_path)
    values = crosscheck.circuit_values(op)
    real, imaginary = gm_alone(kit, "tt", op, tmp_path / "gm")
    print(f"{kit} G_m {values['G_m']:.5g} S by the equation, {real:.5g} S by ac")
    assert real > 0 and abs(imaginary) < 0.01 * real
    assert values["G_m"] == pytest.approx(real, rel=0.10, abs=0)


# SIZED BENCHES PER KIT
def test_sized_benches_take_the_kits_folders(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(schematic, "write_sizes", lambda sizes, folder, kit: seen.append((folder, kit)))
    monkeypatch.setattr(schematic, "write_bench_parameters", lambda values, folder, kit: seen.append((folder, kit)))
    monkeypatch.setattr(schematic, "netlist", lambda source, output: seen.append(source))
    sizes = {key: 1 for key in crosscheck.SIZING_KEYS}
    benches = crosscheck.sized_benches("sg13g2", sizes, tmp_path / "one")
    assert benches == tmp_path / "one" / "benches"
    copy = tmp_path / "one"
    assert seen[:2] == [(copy / "xschem" / "sg13g2", "sg13g2"), (copy / "tb" / "sg13g2", "sg13g2")]
    assert seen[2:] == [copy / "tb" / "sg13g2" / f"{bench}.sch" for bench in crosscheck.BENCHES]


def test_sized_benches_of_an_unknown_kit_fail(tmp_path):
    with pytest.raises(kits.KitError, match="unknown kit nokit"):
        crosscheck.sized_benches("nokit", {key: 1 for key in crosscheck.SIZING_KEYS}, tmp_path / "one")


def test_sized_benches_without_the_kits_schematics_fail(tmp_path, monkeypatch):
    (tmp_path / "tb" / "sg13g2").mkdir(parents=True)
    monkeypatch.setattr(crosscheck, "ROOT", tmp_path)
    with pytest.raises(CrosscheckError, match="no xschem/sg13g2 to size"):
        crosscheck.sized_benches("sg13g2", {key: 1 for key in crosscheck.SIZING_KEYS}, tmp_path / "one")
