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
SG_NFET = "sg13_lv_nmos"
SG_PFET = "sg13_lv_pmos"
RPPD = "rppd"
CMIM = "cap_cmim"

# Lone devices held against the table: lengths on and between grid lengths and a v(GS)
# between the 10 mV sweep points, PMOS voltages given as magnitudes
LONE = {
    "sky130": {
        "xn": {"device": NFET, "width": 10, "length": 0.62, "gate": 0.655, "sign": 1, "on_grid": False},
        "xp": {"device": PFET, "width": 8, "length": 0.52, "gate": 1.105, "sign": -1, "on_grid": False},
    },
    "sg13g2": {
        "xn": {"device": SG_NFET, "width": 5, "length": 0.3, "gate": 0.555, "sign": 1, "on_grid": False},
        "xn_grid": {"device": SG_NFET, "width": 5, "length": 0.13, "gate": 0.505, "sign": 1, "on_grid": True},
        "xp": {"device": SG_PFET, "width": 5, "length": 0.62, "gate": 0.655, "sign": -1, "on_grid": False},
        "xp_grid": {"device": SG_PFET, "width": 5, "length": 2.1568, "gate": 0.605, "sign": -1, "on_grid": True},
    },
}

# How each kit writes a lone device and what its model prints. The gate total is the
# intrinsic cgg with every gate overlap added.
LONE_KITS = {
    "sky130": {"drain_volts": 0.45, "size": "L={length} W={width} " + SYMBOL_PARAMETERS,
               "names": {"gm": "gm", "id": "id", "vdsat": "vdsat", "cgg": "cgg"},
               "overlaps": ("cgso", "cgdo", "cgbo"), "table": "table"},
    "sg13g2": {"drain_volts": 0.30, "size": "w={width}u l={length}u ng=1 m=1",
               "names": {"gm": "gm", "id": "ids", "vdsat": "vdss", "cgg": "cgg"},
               "overlaps": ("cgsol", "cgdol"), "table": "sg13g2_table"},
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    folder = tmp_path_factory.mktemp("tables")
    return tables.build("sky130", "tt", folder), folder


@pytest.fixture(scope="module")
def table(built):
    return built[0]


@pytest.fixture(scope="module")
def sg13g2_built(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    folder = tmp_path_factory.mktemp("tables_sg13g2")
    return tables.build("sg13g2", "tt", folder), folder


@pytest.fixture(scope="module")
def sg13g2_table(sg13g2_built):
    return sg13g2_built[0]


# AGAINST A LONE OPERATING POINT
def lone_prints(kit, folder):
    """What ngspice prints at tt for each lone device of a kit, by quantity."""
    writing = LONE_KITS[kit]
    lines = ["* lone devices", kits.corner_header(kit, "tt"), characterise.LIMITS]
    wanted = {}
    for path, point in LONE[kit].items():
        sign = point["sign"]
        size = writing["size"].format(length=point["length"], width=point["width"])
        lines += [f"vg{path} g{path} 0 {sign * point['gate']}", f"vd{path} d{path} 0 {sign * writing['drain_volts']}",
                  f"{path} d{path} g{path} 0 0 {point['device']} {size}"]
        element = kits.KITS[kit]["devices"][point["device"]]["element"].format(path=path)
        names = {**writing["names"], **{name: name for name in writing["overlaps"]}}
        wanted[path] = {key: f"@{element}[{name}]" for key, name in names.items()}
    requests = [name for names in wanted.values() for name in names.values()]
    lines += [".control", "set num_threads=1", "op", *[f"print {name}" for name in requests], ".endc", ".end"]
    log = characterise.run_deck("\n".join(lines) + "\n", folder, "lone devices", kit)
    printed = operating_point.parse_prints(log, requests)
    return {path: {key: printed[request] for key, request in names.items()} for path, names in wanted.items()}


@pytest.fixture(scope="module")
def lone_op(request, tmp_path_factory):
    return request.param, lone_prints(request.param, tmp_path_factory.mktemp(f"lone_{request.param}"))


@pytest.mark.parametrize("lone_op, path", [(kit, path) for kit in LONE for path in sorted(LONE[kit])],
                         indirect=["lone_op"])
def test_table_against_lone_op(request, lone_op, path):
    kit, printed = lone_op
    table = request.getfixturevalue(LONE_KITS[kit]["table"])
    point, values = LONE[kit][path], printed[path]
    current = abs(values["id"])
    density = current / point["width"]
    # The lookups fall between grid points in density, and in L where the point is off the grid
    assert (point["length"] in table.lengths(point["device"])) == point["on_grid"]
    assert table.lookup(point["device"], "vgs", density, point["length"]) == pytest.approx(point["gate"], abs=0.005)

    def look(quantity):
        return table.lookup(point["device"], quantity, density, point["length"])

    assert look("gm_id") * current == pytest.approx(values["gm"], rel=0.05)
    assert look("vdsat") == pytest.approx(abs(values["vdsat"]), rel=0.05)
    gate_total = values["cgg"] + sum(values[name] for name in LONE_KITS[kit]["overlaps"])
    # pytest.approx also takes anything within 1e-12 unless abs is given, which would
    # pass every capacitance of these devices, so each capacitance check sets abs=0.
    assert look("cgg_w") * point["width"] == pytest.approx(gate_total, rel=0.10, abs=0)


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


def test_sg13g2_deck_writes_si_sizes_and_saves_psp_names():
    deck, layout = tables.table_deck("sg13g2", "tt")
    assert "\nvd0_0 d0_0 0 0.3\nxm0_0 d0_0 gate 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1\n" in deck
    assert "\nvd1_44 d1_44 0 -0.3\nxm1_44 d1_44 gate_neg 0 0 sg13_lv_pmos w=5u l=8u ng=1 m=1\n" in deck
    saved = [name[len("@n.xm1_0.nsg13_lv_pmos["):-1] for name in layout["wanted"]
             if name.startswith("@n.xm1_0.nsg13_lv_pmos[")]
    intrinsic = ["cgg", "cgs", "cgd", "cgb", "cdb", "csb"]
    assert saved == ["ids", "gm", "gmb", "gds", "vdss", *intrinsic, "cgsol", "cgdol", "cjd", "cjs"]


def test_sg13g2_curves_are_positive(sg13g2_built):
    # The PMOS runs on negative voltages, and its curves hold magnitudes all the same
    data = json.loads((sg13g2_built[1] / "tt.json").read_text())
    for device, entry in data["devices"].items():
        for length, curve in zip(entry["lengths"], entry["curves"]):
            for quantity in set(tables.QUANTITIES) - {"vgs"}:
                assert min(curve[quantity]) > 0, f"{quantity} of {device} at L = {length:g} um"
            assert curve["vgs"][-1] == pytest.approx(1.2), f"v(GS) of {device} at L = {length:g} um"


# A lone NMOS of each kit, its prints and the name that ngspice gives its element
CHARGE_CASES = {
    "sky130": (netlist.Leaf("xdut.xm2", NFET, {"d": "xdut.d2", "g": "xdut.gate", "s": "sense", "b": "0"},
                            {"w": "10", "l": "0.5"}), "op_m2_tt.txt", f"@m.xdut.xm2.m{NFET}"),
    "sg13g2": (netlist.Leaf("xm2", SG_NFET, {"d": "d", "g": "g", "s": "s", "b": "0"},
                            {"w": "10u", "l": "0.3u", "m": "4"}), "op_lone_sg13g2_tt.txt", f"@n.xm2.n{SG_NFET}"),
}


def _charge_values(kit):
    leaf, prints, element = CHARGE_CASES[kit]
    printed = operating_point.parse_prints((CASES / prints).read_text(), operating_point.requests(kit, leaf))
    mapping = kits.KITS[kit]["operating_point"]
    names = [*mapping["intrinsic"].values(), *mapping["overlap"].values(), *mapping["junction"].values()]
    values = {name: printed[f"{element}[{name}]"] for name in names}
    return operating_point.map_leaf(kit, leaf, printed), mapping, values


@pytest.mark.parametrize("kit", sorted(CHARGE_CASES))
def test_capacitances_sum_as_operating_point(kit):
    device, mapping, values = _charge_values(kit)
    for quantity, pair in tables.CAPACITANCES.items():
        expected = device.charge(*pair) if pair[0] == pair[1] else -device.charge(*pair)
        assert tables.capacitance(values, mapping, pair) == pytest.approx(expected, rel=1e-12, abs=0), quantity


@pytest.mark.parametrize("pair, value", [
    (("g", "s"), 85.03475e-15),       # cgs + cgsol = 59.90733 + 25.12742 fF
    (("d", "b"), 15.659278e-15),      # cdb + cjd = 2.618138 + 13.04114 fF
])
def test_psp_capacitance_against_hand_value(pair, value):
    # PSP prints the intrinsic part off the diagonal as -dQx/dVy, so it adds to the overlap
    _, mapping, values = _charge_values("sg13g2")
    assert tables.capacitance(values, mapping, pair) == pytest.approx(value, rel=1e-6, abs=0)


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


def test_rppd_unit_against_hand_values(sg13g2_table):
    # One 2 x 10 um unit at tt. Each end holds 90 aF/um² * 10.86 um² + 25 aF/um * 12.86 um
    # = 1.2989 fF, and c_substrate takes both ends, as on SKY130.
    unit = sg13g2_table.unit(RPPD)
    assert unit["r"] == pytest.approx(1327.25, rel=1e-4)
    assert unit["c_substrate"] == pytest.approx(2 * 1.2989e-15, rel=1e-4, abs=0)


def test_cmim_unit_against_its_op(sg13g2_table, tmp_path):
    # The unit takes C1 alone, without the element's 55 mOhm feed R1
    leaf = netlist.Leaf("xc", CMIM, {"c0": "c", "c1": "0"}, {"w": "25u", "l": "25u", "m": "1"})
    wanted = operating_point.requests("sg13g2", leaf)
    deck = "\n".join(["* lone MIM unit", kits.corner_header("sg13g2", "tt"), "vc c 0 0",
                      "xc c 0 cap_cmim w=25u l=25u m=1", ".control", "set num_threads=1", "op",
                      *[f"print {name}" for name in wanted], ".endc", ".end"]) + "\n"
    log = characterise.run_deck(deck, tmp_path, "lone MIM unit", "sg13g2")
    device = operating_point.map_leaf("sg13g2", leaf, operating_point.parse_prints(log, wanted))
    capacitance = -device.charge("c0", "c1")
    assert sg13g2_table.unit(CMIM) == {"c": pytest.approx(capacitance, rel=1e-6, abs=0)}
    assert capacitance == pytest.approx(0.94e-12, rel=0.01, abs=0)


def _sweep_with(stored, column, value):
    """A stand-in for ngspice that writes the stored sweep with one column replaced."""
    lines = (stored[1] / "run_tt" / "sweep.txt").read_text().splitlines()
    position = lines[0].split().index(column)

    def run(text, rundir, label, kit):
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[position] = value
        Path(rundir).mkdir(parents=True, exist_ok=True)
        (Path(rundir) / "sweep.txt").write_text("\n".join([lines[0], *[" ".join(row) for row in rows]]) + "\n")
        return ""
    return run


@pytest.mark.parametrize("column, value, message", [
    ("@n.xu0.nr1[m]", "0", r"n.xu0.nr1 prints m = 0, not a positive count"),
    ("@n.xu0.nr1[r_dc]", "0", "the unit of rppd holds a value that is not positive"),
    ("@n.xu0.nr1[p2]", "1e-5x", "not a number"),
])
def test_garbled_rppd_unit_fails(sg13g2_built, tmp_path, monkeypatch, column, value, message):
    monkeypatch.setattr(characterise, "run_deck", _sweep_with(sg13g2_built, column, value))
    with pytest.raises(TableError, match=message):
        tables.build("sg13g2", "tt", tmp_path)
    assert not (tmp_path / "tt.json").exists()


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


def test_kit_without_a_sweep_fails(monkeypatch):
    monkeypatch.setitem(kits.KITS, "nokit", kits.KITS["sg13g2"])
    with pytest.raises(TableError, match="no table sweep is set up for nokit"):
        tables.build("nokit", "tt")


def test_other_kits_device_fails(sg13g2_table):
    with pytest.raises(TableError, match=f"no curves of {NFET} in the sg13g2 tt table"):
        sg13g2_table.lookup(NFET, "gm_id", 1e-6, 1.0)
    with pytest.raises(TableError, match=f"no unit of {RESISTOR} in the sg13g2 tt table"):
        sg13g2_table.unit(RESISTOR)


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
