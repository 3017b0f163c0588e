import shutil

import pytest

from bomsen import characterise, kits
from bomsen.characterise import CharacteriseError, parse_figures

OP_LOG = """
Circuit: * op bench
bias_error_pct = -0.39
ratio_error_pct = -0.37
supply_ma = 0.18
idac_pin_mv = 695.8
idac_margin_mv = 431.7
dac_compliance_mv = 264.0
dac_headroom_mv = 87.9
"""


def test_parse_reads_every_figure():
    figures = parse_figures(OP_LOG, characterise.FIGURES["op"])
    assert figures["bias_error_pct"] == pytest.approx(-0.39)
    assert figures["idac_pin_mv"] == pytest.approx(695.8)


def test_parse_reads_meas_layout():
    log = "gain_db             =  1.052260e+01\nf_high_mhz = 748.9\nf_low_khz = 140.2\n"
    assert parse_figures(log, ["gain_db"])["gain_db"] == pytest.approx(10.5226)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_parse_keeps_last_value(first, second):
    log = f"gain_db = {first}\ngain_db = {second}\n"
    assert parse_figures(log, ["gain_db"])["gain_db"] == second


def test_parse_fails_on_missing_figure():
    with pytest.raises(CharacteriseError, match="not printed: dac_headroom_mv"):
        parse_figures(OP_LOG.replace("dac_headroom_mv = 87.9", ""), characterise.FIGURES["op"])


@pytest.mark.parametrize("value", ["", "nan?", "1.2.3", "$&gain_db"])
def test_parse_fails_on_garbled_value(value):
    with pytest.raises(CharacteriseError, match="not a number"):
        parse_figures(f"gain_db = {value}\n", ["gain_db"])


def test_parse_fails_on_ngspice_error():
    log = "Error: RHS \"i(vsig)\" invalid\ngain_db = 1\n"
    with pytest.raises(CharacteriseError, match="ngspice reported"):
        parse_figures(log, ["gain_db"])


def test_header_follows_title_line():
    deck = characterise.wrap_deck("* title\nr1 a 0 1\n.end\n", ".temp 27")
    assert deck.splitlines()[:2] == ["* title", ".temp 27"]


def test_missing_deck_names_file(tmp_path, monkeypatch):
    monkeypatch.setitem(kits.KITS["sky130"], "benches", tmp_path)
    with pytest.raises(CharacteriseError, match=f"{tmp_path}/op.spice not found"):
        characterise.run_bench("sky130", "op", "tt", tmp_path / "runs")


# NGSPICE RUNS


@pytest.fixture
def ngspice():
    assert shutil.which("ngspice"), "ngspice not found on PATH"


def _bench(tmp_path, monkeypatch, body):
    benches = tmp_path / "tb"
    benches.mkdir()
    (benches / "psrr.spice").write_text(body)
    monkeypatch.setitem(kits.KITS["sky130"], "benches", benches)


def test_divider_against_hand_value(tmp_path, monkeypatch, ngspice):
    # 10 k over 30 k from vdd: the tap is 0.75 vdd, 1.35 V at tt
    _bench(tmp_path, monkeypatch, """* divider
v1 top 0 {vdd}
r1 top tap 10k
r2 tap 0 30k
.control
op
let psrr_10meg_db = v(tap)
echo "psrr_10meg_db = $&psrr_10meg_db"
.endc
.end
""")
    figures = characterise.run_bench("sky130", "psrr", "tt", tmp_path / "runs")
    assert figures["psrr_10meg_db"] == pytest.approx(1.35, rel=1e-6)


def test_failed_measure_is_an_error(tmp_path, monkeypatch, ngspice):
    _bench(tmp_path, monkeypatch, """* failing measure
v1 top 0 {vdd}
r1 top 0 1k
.control
op
let psrr_10meg_db = v(nowhere)
echo "psrr_10meg_db = $&psrr_10meg_db"
.endc
.end
""")
    with pytest.raises(CharacteriseError):
        characterise.run_bench("sky130", "psrr", "tt", tmp_path / "runs")


# NETLISTS
DECK = """* bench
xdut a b read_stage
.subckt read_stage a b
xgm a b gm
r1 a b 1k
.ends
.subckt gm a b
r2 a b 2k
.ends
.subckt other a b
r3 a b 3k
.ends
.end
"""


def test_replace_cells_drops_own_copies(tmp_path):
    netlist = tmp_path / "read_stage.spice"
    netlist.write_text(".subckt read_stage a b\nr9 a b 9k\n.ends\n")
    text = characterise.replace_cells(DECK, ["read_stage", "gm", "cas_stack"], netlist)
    assert "r1 a b" not in text and "r2 a b" not in text
    assert "r3 a b 3k" in text
    assert text.splitlines()[1] == f".include {netlist.resolve()}"


def test_replace_cells_needs_the_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nr9 a b 9k\n.ends\n")
    with pytest.raises(CharacteriseError, match="no subcircuit read_stage"):
        characterise.replace_cells(DECK, ["read_stage", "gm"], netlist)


def test_replace_cells_fails_on_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="not found"):
        characterise.replace_cells(DECK, ["read_stage"], tmp_path / "nothing.spice")


def test_replace_cells_fails_on_open_subcircuit(tmp_path):
    netlist = tmp_path / "read_stage.spice"
    netlist.write_text(".subckt read_stage a b\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .ends"):
        characterise.replace_cells("* bench\n.subckt gm a b\nr1 a b 1\n", ["read_stage", "gm"], netlist)


def test_report_lists_each_corner():
    class Args:
        kit = "sky130"
        netlist = None
    text = characterise.report(Args, "python -m bomsen.characterise", ["tt", "ff_hot_low"],
                               {"op.supply_ma": {"tt": 0.18, "ff_hot_low": 0.22}})
    assert text.startswith("<!-- Generated by `python -m bomsen.characterise`")
    assert "| op.supply_ma | 0.18 | 0.22 |" in text


@pytest.mark.parametrize("text", ["* no control\nr1 a 0 1\n.end\n",
                                  "* two\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"])
def test_replace_control_needs_one_block(text):
    with pytest.raises(CharacteriseError, match="control blocks, not one"):
        characterise.replace_control(text, ["op"])


def test_replace_control_keeps_the_circuit():
    text = characterise.replace_control("* deck\nr1 a 0 1\n.control\nac lin 1 1 1\n.endc\n.end\n", ["op", "print v(a)"])
    assert text == "* deck\nr1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
