import json
import re
import shutil
from pathlib import Path

import pytest

from bomsen import characterise, kits, netlist, operating_point, tables
from bomsen.kits import KitError
from bomsen.tables import TableError

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SYMBOL_PARAMETERS = "nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0 mult=1 m=1"

# Lone devices held against the table: a length between grid lengths and a v(GS)
# between the 10 mV sweep points, PMOS voltages given as magnitudes
LONE = {
    "xn": {"device": NFET, "width": 10, "length": 0.62, "gate": 0.655, "sign": 1},
    "xp": {"device": PFET, "width": 8, "length": 0.52, "gate": 1.105, "sign": -1},
}
LONE_NAMES = ("gm", "id", "vdsat", "cgg", "cgso", "cgdo", "cgbo")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    folder = tmp_path_factory.mktemp("tables")
    return tables.build("sky130", "tt", folder), folder


@pytest.fixture(scope="module")
def table(built):
    return built[0]


# AGAINST A LONE OPERATING POINT
@pytest.fixture(scope="module")
def lone_op(tmp_path_factory):
    lines = ["* lone devices", kits.corner_header("sky130", "tt"), characterise.LIMITS]
    wanted = {}
    for path, point in LONE.items():
        sign = point["sign"]
        lines += [f"vg{path} g{path} 0 {sign * point['gate']}", f"vd{path} d{path} 0 {sign * 0.45}",
                  f"{path} d{path} g{path} 0 0 {point['device']} L={point['length']} W={point['width']} "
                  f"{SYMBOL_PARAMETERS}"]
        element = kits.KITS["sky130"]["devices"][point["device"]]["element"].format(path=path)
        wanted[path] = {name: f"@{element}[{name}]" for name in LONE_NAMES}
    requests = [name for names in wanted.values() for name in names.values()]
    lines += [".control", "set num_threads=1", "op", *[f"print {name}" for name in requests], ".endc", ".end"]
    log = characterise.run_deck("\n".join(lines) + "\n", tmp_path_factory.mktemp("lone"), "lone devices", "sky130")
    printed = operating_point.parse_prints(log, requests)
    return {path: {name: printed[request] for name, request in names.items()} for path, names in wanted.items()}


@pytest.mark.parametrize("path", sorted(LONE))
def test_table_against_lone_op(table, lone_op, path):
    point, values = LONE[path], lone_op[path]
    current = abs(values["id"])
    density = current / point["width"]
    # Both lookups fall between grid points in L and in density
    assert point["length"] not in table.lengths(point["device"])
    assert table.lookup(point["device"], "vgs", density, point["length"]) == pytest.approx(point["gate"], abs=0.005)

    def look(quantity):
        return table.lookup(point["device"], quantity, density, point["length"])

    assert look("gm_id") * current == pytest.approx(values["gm"], rel=0.05)
    assert look("vdsat") == pytest.approx(abs(values["vdsat"]), rel=0.05)
    gate_total = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    assert look("cgg_w") * point["width"] == pytest.approx(gate_total, rel=0.10)


def test_grid_point_is_the_sweeps_own(built):
    table, folder = built
    rundir = folder / "run_tt"
    deck = (rundir / "deck.spice").read_text()
    name = re.search(rf"^(\S+) \S+ gate 0 0 {NFET} L=1 W=10 ", deck, re.M).group(1)
    element = f"@m.{name}.m{NFET}"
    lines = (rundir / "sweep.txt").read_text().splitlines()
    header = lines[0].split()
    row = [float(value) for value in lines[71].split()]
    assert row[0] == pytest.approx(0.70)
    gm, current = row[header.index(f"{element}[gm]")], row[header.index(f"{element}[id]")]
    density = current / 10
    assert table.lookup(NFET, "gm_id", density, 1.0) == pytest.approx(gm / current, rel=1e-9)
    assert table.lookup(NFET, "vgs", density, 1.0) == pytest.approx(0.70, rel=1e-9)


def test_capacitances_sum_as_operating_point():
    leaf = netlist.Leaf("xdut.xm2", NFET, {"d": "xdut.d2", "g": "xdut.gate", "s": "sense", "b": "0"},
                        {"w": "10", "l": "0.5"})
    log = (CASES / "op_m2_tt.txt").read_text()
    printed = operating_point.parse_prints(log, operating_point.requests("sky130", leaf))
    device = operating_point.map_leaf("sky130", leaf, printed)
    mapping = kits.KITS["sky130"]["operating_point"]
    element = f"@m.xdut.xm2.m{NFET}"
    names = [*mapping["intrinsic"].values(), *mapping["overlap"].values(), *mapping["junction"].values()]
    values = {name: printed[f"{element}[{name}]"] for name in names}
    for quantity, pair in tables.CAPACITANCES.items():
        expected = device.charge(*pair) if pair[0] == pair[1] else -device.charge(*pair)
        assert tables.capacitance(values, mapping, pair) == pytest.approx(expected, rel=1e-12), quantity


# PASSIVE UNITS
def test_resistor_unit_matches_r2_of_the_op_bench(table):
    # R2 is eight units in parallel, 150.70 ohm at tt in the op bench
    assert table.unit(RESISTOR)["r"] == pytest.approx(8 * 150.6998, rel=0.005)
    assert 5e-15 < table.unit(RESISTOR)["c_substrate"] < 50e-15


def test_mim_unit_is_the_sweeps_own(built):
    table, folder = built
    lines = (folder / "run_tt" / "sweep.txt").read_text().splitlines()
    header = lines[0].split()
    printed = float(lines[1].split()[header.index("@c.xu1.c1[capacitance]")])
    assert table.unit(MIM) == {"c": printed}


def test_unknown_unit_fails(table):
    with pytest.raises(TableError, match="no unit of sky130_fd_pr__res_generic_po"):
        table.unit("sky130_fd_pr__res_generic_po")


# LOOKUP LIMITS
def test_density_outside_table_fails(table):
    low, high = table.density_range(NFET, 0.62)
    with pytest.raises(TableError, match="outside .* A/um, which the table covers"):
        table.lookup(NFET, "gm_id", high * 1.01, 0.62)
    with pytest.raises(TableError, match="outside .* A/um, which the table covers"):
        table.lookup(NFET, "gm_id", low / 1.01, 0.62)


@pytest.mark.parametrize("length", [0.14, 8.01])
def test_length_outside_grid_fails(table, length):
    with pytest.raises(TableError, match="outside the grid, 0.15 to 8 um"):
        table.lookup(PFET, "gm_id", 1e-6, length)


def test_unknown_quantity_fails(table):
    with pytest.raises(TableError, match="unknown quantity gm_over_id"):
        table.lookup(NFET, "gm_over_id", 1e-6, 1.0)


def test_unknown_device_fails(table):
    with pytest.raises(TableError, match="no curves of sky130_fd_pr__nfet_g5v0d10v5"):
        table.lookup("sky130_fd_pr__nfet_g5v0d10v5", "gm_id", 1e-6, 1.0)


@pytest.mark.parametrize("density", [0.0, -1e-6, float("nan"), "1e-6"])
def test_density_not_a_positive_number_fails(table, density):
    with pytest.raises(TableError, match="density of"):
        table.lookup(NFET, "gm_id", density, 1.0)


# STORAGE
def _stored(built):
    return json.loads((built[1] / "tt.json").read_text())


def _garbled(tmp_path, data):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("value, message", [("0.3", "not a list of numbers"), (None, "not a list of numbers"),
                                            (float("nan"), "not finite")])
def test_garbled_value_fails_on_load(built, tmp_path, value, message):
    data = _stored(built)
    data["devices"][NFET]["curves"][3]["vdsat"][5] = value
    with pytest.raises(TableError, match=message):
        tables.load(_garbled(tmp_path, data))


def test_missing_value_fails_on_load(built, tmp_path):
    data = _stored(built)
    del data["devices"][PFET]["curves"][0]["cgd_w"]
    with pytest.raises(TableError, match="at L = 0.15 um lacks cgd_w"):
        tables.load(_garbled(tmp_path, data))
    data = _stored(built)
    del data["units"][RESISTOR]["r"]
    with pytest.raises(TableError, match="lacks r and c_substrate"):
        tables.load(_garbled(tmp_path, data))
    data = _stored(built)
    data["units"][MIM]["c"] = -1e-12
    with pytest.raises(TableError, match="not positive"):
        tables.load(_garbled(tmp_path, data))


def test_truncated_file_fails_on_build(built, tmp_path, monkeypatch):
    (tmp_path / "tt.json").write_text((built[1] / "tt.json").read_text()[:1000])
    monkeypatch.setattr(characterise, "run_deck", _no_run)
    with pytest.raises(TableError, match="cannot be read"):
        tables.build("sky130", "tt", tmp_path)


def _no_run(*args, **kwargs):
    raise AssertionError("ngspice was run")


def test_second_build_reuses_the_table(built, monkeypatch):
    path = built[1] / "tt.json"
    before = path.stat().st_mtime_ns
    monkeypatch.setattr(characterise, "run_deck", _no_run)
    again = tables.build("sky130", "tt", built[1])
    assert path.stat().st_mtime_ns == before
    assert again.lookup(NFET, "gm_id", 2e-6, 0.5) == built[0].lookup(NFET, "gm_id", 2e-6, 0.5)


def test_other_units_rebuild(built, monkeypatch):
    monkeypatch.setattr(characterise, "run_deck", _no_run)
    with pytest.raises(AssertionError, match="ngspice was run"):
        tables.build("sky130", "tt", built[1], passives={RESISTOR: "W=5.73 L=10 mult=1 m=1"})


# FAILURES
def test_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="unknown kit nokit"):
        tables.build("nokit", "tt", tmp_path)


def test_unit_width_on_bin_edge_fails(monkeypatch):
    monkeypatch.setitem(tables.SWEEPS["sky130"], "widths", {NFET: 7.0})
    with pytest.raises(TableError, match="7 um of sky130_fd_pr__nfet_01v8 is not inside one W bin"):
        tables.table_deck("sky130", "tt")


def test_ngspice_failure_fails(tmp_path, monkeypatch):
    # An undefined parameter stops ngspice while it reads the deck
    parameters = tables.SWEEPS["sky130"]["mos_parameters"] + " sa={undefined}"
    monkeypatch.setitem(tables.SWEEPS["sky130"], "mos_parameters", parameters)
    with pytest.raises(TableError, match=r"ngspice failed on the sweep \(exit 1\)"):
        tables.build("sky130", "tt", tmp_path)
    assert not (tmp_path / "tt.json").exists()


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "run_deck", lambda *args, **kwargs: "Error: no such vector\n")
    with pytest.raises(TableError, match="ngspice reported Error: no such vector"):
        tables.build("sky130", "tt", tmp_path)


SWEEP = "v-sweep @m.x[gm] @m.x[id]\n0 1e-6 1e-7\n0.01 2e-6 {value}\n"


def test_missing_vector_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text(SWEEP.format(value="2e-7"))
    with pytest.raises(TableError, match=r"lacks @m.x\[gds\]"):
        tables.read_sweep(tmp_path / "sweep.txt", ["@m.x[gm]", "@m.x[gds]"])


@pytest.mark.parametrize("value, message", [("1.2.3", "not a number"), ("nan", "not a finite number"),
                                            ("", "another length")])
def test_garbled_vector_fails(tmp_path, value, message):
    (tmp_path / "sweep.txt").write_text(SWEEP.format(value=value))
    with pytest.raises(TableError, match=message):
        tables.read_sweep(tmp_path / "sweep.txt", ["@m.x[gm]", "@m.x[id]"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(TableError, match="ngspice wrote no"):
        tables.read_sweep(tmp_path / "sweep.txt", ["@m.x[gm]"])
