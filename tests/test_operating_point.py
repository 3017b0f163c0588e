import shutil
from pathlib import Path

import pytest

from bomsen import characterise, kits, netlist, operating_point
from bomsen.netlist import NetlistError
from bomsen.operating_point import OperatingPointError

CASES = Path(__file__).parent / "cases"
M2 = "@m.xdut.xm2.msky130_fd_pr__nfet_01v8"


# FLATTENING
def test_flatten_names_devices_and_nets():
    leaves = {leaf.path: leaf for leaf in netlist.flatten((CASES / "flatten_deck.spice").read_text(), "sky130")}
    assert sorted(leaves) == ["cload", "xdut.xinner.r5", "xdut.xinner.xc1", "xdut.xm1", "xdut.xr1"]
    assert leaves["xdut.xm1"].nodes == {"d": "out", "g": "in", "s": "xdut.mid", "b": "0"}
    assert leaves["xdut.xm1"].params["m"] == "4"
    assert leaves["xdut.xm1"].params["nrd"] == "'0.14 / W'"
    assert leaves["xdut.xinner.xc1"].nodes == {"c0": "xdut.mid", "c1": "0"}
    assert netlist.ngspice_name("xdut.xinner.r5") == "r.xdut.xinner.r5"
    assert netlist.ngspice_name("cload") == "cload"


def test_flatten_fails_on_unknown_subcircuit():
    with pytest.raises(NetlistError, match="subcircuit nokit_nfet is neither"):
        netlist.flatten("* deck\nx1 a b c d nokit_nfet\n.end\n", "sky130")


def test_flatten_fails_on_wrong_node_count():
    with pytest.raises(NetlistError, match="takes 4 nodes, got 3"):
        netlist.flatten("* deck\nx1 a b c sky130_fd_pr__nfet_01v8 W=1 L=1\n.end\n", "sky130")


def test_flatten_fails_on_open_subcircuit():
    with pytest.raises(NetlistError, match="has no .ends"):
        netlist.flatten("* deck\n.subckt stage a b\nr1 a b 1k\n", "sky130")


# PRINTED VALUES
def test_parse_prints_fails_on_missing_value():
    with pytest.raises(OperatingPointError, match=r"not printed: @m.x\[gm\]"):
        operating_point.parse_prints("@m.x[id] = 1e-3\n", ["@m.x[gm]", "@m.x[id]"])


@pytest.mark.parametrize("value", ["nan?", "1.2.3", "-", "inf0"])
def test_parse_prints_fails_on_garbled_value(value):
    with pytest.raises(OperatingPointError, match="not a number"):
        operating_point.parse_prints(f"@m.x[gm] = {value}\n", ["@m.x[gm]"])


def test_parse_prints_fails_on_ngspice_error():
    log = "Error: no such device m.x\n@m.x[gm] = 1e-3\n"
    with pytest.raises(OperatingPointError, match="ngspice reported"):
        operating_point.parse_prints(log, ["@m.x[gm]"])


# MAPPING
def test_bsim4_mapping_against_hand_values():
    # M2 at tt: the sums below are worked by hand from the printed parts
    printed = operating_point.parse_prints((CASES / "op_m2_tt.txt").read_text(),
                                           operating_point.requests("sky130", _m2_leaf()))
    device = operating_point.map_leaf("sky130", _m2_leaf(), printed)
    assert device["gm"] == 6.28029e-2
    assert device["gmb"] == 1.265453e-2
    assert device["vdsat"] == 1.001173e-1
    assert device["vth"] == 6.512879e-1
    # source: css + cgso + capbs = 2.212703 + 0.3694702 + 0.3251599 pF
    assert device.charge("s", "s") == pytest.approx(2.9073331e-12, rel=1e-6, abs=0)
    # drain: cdd + cgdo + capbd = 0.002769128 + 0.3694702 + 0.2304722 pF
    assert device.charge("d", "d") == pytest.approx(6.02711528e-13, rel=1e-6, abs=0)
    # gate charge against the source: cgs - cgso = -3.38231 - 0.3694702 pF
    assert device.charge("g", "s") == pytest.approx(-3.7517802e-12, rel=1e-6, abs=0)
    # junction only between source and bulk: csb - capbs
    assert device.charge("s", "b") == pytest.approx(-7.387339e-13, rel=1e-6, abs=0)


def _m2_leaf():
    return netlist.Leaf("xdut.xm2", "sky130_fd_pr__nfet_01v8", {"d": "xdut.d2", "g": "xdut.gate", "s": "sense", "b": "0"},
                        {"w": "10", "l": "0.5"})


def test_resistor_from_power_and_current():
    leaf = netlist.Leaf("xdut.xr2", "sky130_fd_pr__res_high_po", {"r0": "vdd", "r1": "outn", "b": "0"})
    printed = {name: 1.0 for name in operating_point.requests("sky130", leaf)}
    printed.update({"@r.xdut.xr2.rhead[i]": 3.98442e-3, "@r.xdut.xr2.rhead[p]": 1.1662e-4,
                    "@r.xdut.xr2.rbody[i]": 3.98442e-3, "@r.xdut.xr2.rbody[p]": 2.27583e-3})
    # (0.11662 + 2.27583) mW / (3.98442 mA)^2
    assert operating_point.map_leaf("sky130", leaf, printed)["r"] == pytest.approx(150.6998, rel=1e-5, abs=0)


def test_resistor_without_current_divides_by_m():
    leaf = netlist.Leaf("rf", "r", {"a": "ibias", "b": "cas"})
    printed = {"@rf[r]": 2000.0, "@rf[m]": 4.0, "@rf[i]": 0.0, "@rf[p]": 0.0}
    assert operating_point.map_leaf("sky130", leaf, printed)["r"] == 500.0


# NGSPICE RUNS
@pytest.fixture(scope="module")
def tt_point(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    return operating_point.run("sky130", "tt", tmp_path_factory.mktemp("op"))


def test_op_bench_at_tt(tt_point):
    m1, m2 = tt_point.device("xdut.xm1"), tt_point.device("xdut.xm2")
    # The sensor carries N = 48 times the programmed 64.79 uA, as the op bench reports
    assert m2["id"] == pytest.approx(48 * 64.7917e-6, rel=0.01, abs=0)
    # R2 from the resistor elements against its drop over the current of M1
    drop = tt_point.voltages["vdd"] - tt_point.voltages["outn"]
    assert tt_point.device("xdut.xr2")["r"] == pytest.approx(drop / m1["id"], rel=1e-3, abs=0)
    assert tt_point.device("cloadn").charge("a", "a") == pytest.approx(0.5e-12, abs=0)
    assert tt_point.kelvin == pytest.approx(300.15, abs=0)


def test_missing_device_fails(tt_point):
    with pytest.raises(OperatingPointError, match="no device xdut.xm9"):
        tt_point.device("xdut.xm9")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="not found"):
        operating_point.run("sky130", "tt", tmp_path, netlist_path=tmp_path / "read_stage.spice")


def test_ngspice_failure_fails(tmp_path, monkeypatch):
    # A length of 30 um has no model bin, so ngspice stops before the op
    benches = tmp_path / "tb"
    benches.mkdir()
    (benches / "op.spice").write_text("* no bin\nv1 d 0 1.8\nxm1 d d 0 0 sky130_fd_pr__nfet_01v8 W=0.1 L=30\n"
                                      ".control\nop\n.endc\n.end\n")
    monkeypatch.setitem(kits.KITS["sky130"], "benches", benches)
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed on op at tt"):
        operating_point.run("sky130", "tt", tmp_path / "runs")


def test_unflattened_deck_fails(tmp_path, monkeypatch):
    benches = tmp_path / "tb"
    benches.mkdir()
    (benches / "op.spice").write_text("* broken\nxdut a b read_stage\n.control\nop\n.endc\n.end\n")
    monkeypatch.setitem(kits.KITS["sky130"], "benches", benches)
    with pytest.raises(NetlistError, match="subcircuit read_stage is neither"):
        operating_point.run("sky130", "tt", tmp_path / "runs")


# PSP AND R3 MAPPING (SG13G2)
LONE = CASES / "lone_sg13g2.spice"
LONE_PRINTS = CASES / "op_lone_sg13g2_tt.txt"


def lone_prints(folder):
    """What ngspice prints for every mapped quantity of the lone devices at tt."""
    text = LONE.read_text()
    leaves = netlist.flatten(text, "sg13g2")
    wanted = [name for leaf in leaves for name in operating_point.requests("sg13g2", leaf)]
    control = ["set num_threads=1", f"option {operating_point.TIGHT}", "op", *[f"print {name}" for name in wanted]]
    deck = characterise.wrap_deck(text.replace(".end\n", ".control\n" + "\n".join(control) + "\n.endc\n.end\n"),
                                  kits.corner_header("sg13g2", "tt"))
    log = characterise.run_deck(deck, folder, "lone devices", "sg13g2")
    return leaves, wanted, log


@pytest.fixture(scope="module")
def lone():
    leaves = netlist.flatten(LONE.read_text(), "sg13g2")
    wanted = [name for leaf in leaves for name in operating_point.requests("sg13g2", leaf)]
    printed = operating_point.parse_prints(LONE_PRINTS.read_text(), wanted)
    return {leaf.path: operating_point.map_leaf("sg13g2", leaf, printed) for leaf in leaves}


@pytest.mark.parametrize("quantity, value", [
    ("vdsat", 1.952688e-01),          # vdss
    ("vbs", -2.0e-01),                # minus vsb
    ("id", 6.886269e-04),             # ids
    ("gm", 6.534334e-03),
    ("gmb", 7.329354e-04),
    ("gds", 3.714079e-04),
])
def test_psp_small_signal_against_hand_values(lone, quantity, value):
    assert lone["xm2"][quantity] == value


@pytest.mark.parametrize("pair, value", [
    (("g", "g"), 114.92938e-15),      # cgg + cgsol + cgdol = 65.38588 + 25.12742 + 24.41608 fF
    (("g", "s"), -85.03475e-15),      # -(cgs + cgsol) = -(59.90733 + 25.12742) fF
    (("g", "d"), -25.1060497e-15),    # -(cgd + cgdol) = -(0.6899697 + 24.41608) fF
    (("s", "s"), 78.99343e-15),       # css + cgsol + cjs = 39.20424 + 25.12742 + 14.66177 fF
    (("s", "b"), -18.553811e-15),     # -(csb + cjs) = -(3.892041 + 14.66177) fF
    (("d", "b"), -15.659278e-15),     # -(cdb + cjd) = -(2.618138 + 13.04114) fF
])
def test_psp_capacitances_against_hand_values(lone, pair, value):
    assert lone["xm2"].charge(*pair) == pytest.approx(value, rel=1e-6, abs=0)


def test_psp_charges_are_conserved(lone):
    # Moving every terminal together moves no charge, so each row of dQ/dV adds up to zero
    for row in "dgsb":
        assert abs(sum(lone["xm2"].charge(row, column) for column in "dgsb")) < 1e-19


def test_rppd_against_hand_values(lone):
    # r_dc over m: 1327.249 / 3 ohm. Each end: 3 * (90 aF/um² * 10.86 um² + 25 aF/um * 12.86 um)
    assert lone["xr2"]["r"] == pytest.approx(442.4163, rel=1e-6, abs=0)
    assert lone["xr2"].charge("r0", "b") == pytest.approx(-3.8967e-15, rel=1e-4, abs=0)
    assert lone["xr2"].charge("r1", "r1") == pytest.approx(3.8967e-15, rel=1e-4, abs=0)


def test_cmim_against_hand_value(lone):
    # 2 units of 20 x 20 um at 1.508 fF/um²
    assert lone["xc1"].charge("c0", "c1") == pytest.approx(-1.2064e-12, rel=1e-6, abs=0)


def test_lone_prints_are_the_decks(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    _, wanted, log = lone_prints(tmp_path)
    printed = operating_point.parse_prints(log, wanted)
    committed = operating_point.parse_prints(LONE_PRINTS.read_text(), wanted)
    for name in wanted:
        assert printed[name] == pytest.approx(committed[name], rel=1e-5, abs=1e-21), name


def test_rppd_against_an_ac_run(tmp_path):
    # A second simulation: the unit's resistance and the capacitance at one end from the
    # current of an ac source, the far end and the body held at ground by sources
    deck = "\n".join(["* rppd unit by ac", kits.corner_header("sg13g2", "tt"), "va a 0 dc 0 ac 1", "vb b 0 0",
                      "vbody bn 0 0", "xr a b bn rppd w=2u l=10u m=1", ".control", "set num_threads=1",
                      "ac lin 1 1e6 1e6", "let ohm = 1/real(i(vb))", "let farad = imag(i(vbody))/(2*pi*1e6)",
                      'echo "ohm = $&ohm"', 'echo "farad = $&farad"', ".endc", ".end"]) + "\n"
    found = characterise.parse_figures(characterise.run_deck(deck, tmp_path, "rppd ac", "sg13g2"), ["ohm", "farad"])
    assert found["ohm"] == pytest.approx(1327.25, rel=1e-4, abs=0)
    assert found["farad"] == pytest.approx(1.2989e-15, rel=1e-3, abs=0)


def test_rppd_without_units_fails():
    leaf = netlist.Leaf("xr2", "rppd", {"r0": "a", "r1": "0", "b": "0"})
    printed = {name: 1e-11 for name in operating_point.requests("sg13g2", leaf)}
    printed.update({"@n.xr2.nr1[r_dc]": 1327.0, "@n.xr2.nr1[m]": 0.0})
    with pytest.raises(OperatingPointError, match=r"n.xr2.nr1 prints m = 0, not a positive count"):
        operating_point.map_leaf("sg13g2", leaf, printed)
