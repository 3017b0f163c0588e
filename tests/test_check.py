import copy
import math
import re
import shutil

import pytest

from bomsen import characterise, check, cli, operating_point
from bomsen.check import CheckError, Headroom
from bomsen.kits import KitError
from bomsen.operating_point import OperatingPointError

XPA = "@m.xdut.xgm.xpa.msky130_fd_pr__pfet_01v8"


def _headrooms(**overrides):
    """Every named device at 200 mV, with the margins given by role (dots as underscores)."""
    found = {}
    for role, path in check.NAMED.items():
        margin = overrides.get(role.replace(".", "_"), 200.0)
        found[path] = Headroom(path, role, "nmos", "saturation", 0.3, 0.3 - margin / 1e3, margin)
    return found


# LIMIT
def test_named_device_just_under_limit_fails():
    _, failures = check.verdict({"tt": _headrooms(M2=49.9)})
    assert failures == [("tt", "xdut.xm2", 49.9)]


def test_named_device_just_over_limit_passes():
    worst, failures = check.verdict({"tt": _headrooms(M2=50.1)})
    assert worst == ("tt", "xdut.xm2", 50.1)
    assert failures == []


def test_device_outside_named_never_fails():
    found = _headrooms()
    found["xdut.xgm.xms2"] = Headroom("xdut.xgm.xms2", "", "nmos", "triode", 0.01, 0.1, -90.0)
    worst, failures = check.verdict({"tt": found})
    assert worst[2] == 200.0
    assert failures == []


# WORST
@pytest.mark.parametrize("first, second, expected", [(60.0, 70.0, "xdut.xm1"), (70.0, 60.0, "xdut.xm2")])
def test_worst_device_either_order(first, second, expected):
    worst, _ = check.verdict({"tt": _headrooms(M1=first, M2=second)})
    assert worst == ("tt", expected, 60.0)


@pytest.mark.parametrize("first, second, expected", [(55.0, 65.0, "tt"), (65.0, 55.0, "slow_hot")])
def test_worst_corner_either_order(first, second, expected):
    worst, _ = check.verdict({"tt": _headrooms(GM_MT=first), "slow_hot": _headrooms(GM_MT=second)})
    assert worst == (expected, "xdut.xgm.xmt", 55.0)


# MISSING AND GARBLED INPUT
def test_named_device_missing_at_a_corner_fails():
    found = _headrooms()
    del found["xmoc"]
    with pytest.raises(CheckError, match=r"no headroom of DAC.MOC \(xmoc\) at slow_hot"):
        check.verdict({"tt": _headrooms(), "slow_hot": found})


def test_no_named_device_fails():
    lone = Headroom("xdut.xgm.xnd", "", "nmos", "saturation", 0.6, 0.08, 520.0)
    with pytest.raises(CheckError, match="no headroom of M1"):
        check.verdict({"tt": {"xdut.xgm.xnd": lone}})
    with pytest.raises(CheckError, match="no corner"):
        check.verdict({})


def test_garbled_margin_fails():
    with pytest.raises(CheckError, match="not a finite number"):
        check.verdict({"tt": _headrooms(CAS_MC1=math.nan)})


def test_region_names():
    assert check.region(0.4, 0.1, 0.8, 0.6) == "saturation"
    assert check.region(0.05, 0.1, 0.8, 0.6) == "triode"
    assert check.region(0.4, 0.1, 0.5, 0.6) == "saturation, weak inversion"


# OPERATING POINT AT TT
@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    workdir = tmp_path_factory.mktemp("check")
    op = operating_point.run("sky130", "tt", workdir, supply_drop=check.SUPPLY_DROP_V)
    return op, (workdir / "op_tt" / "ngspice.log").read_text()


def test_margins_cover_block_and_stand_in(tt_run):
    op, _ = tt_run
    assert op.voltages["vdd"] == pytest.approx(1.8 - check.SUPPLY_DROP_V)
    found = check.margins(op)
    assert set(check.NAMED.values()) <= set(found)
    assert "xmbr" not in found and "xmbo" not in found
    assert all(path.startswith("xdut.") or path in check.STAND_IN for path in found)
    assert found["xdut.xgm.xpa"].role == "" and found["xdut.xm1"].role == "M1"
    worst, failures = check.verdict({"tt": found})
    assert failures == []


def test_named_device_missing_from_operating_point_fails(tt_run):
    op = copy.deepcopy(tt_run[0])
    del op.devices["xdut.xgm.xmt"]
    with pytest.raises(CheckError, match=r"no GM.MT \(xdut.xgm.xmt\) at tt"):
        check.margins(op)


def test_nan_in_operating_point_fails(tt_run):
    op = copy.deepcopy(tt_run[0])
    op.devices["xdut.xm2"].values["vdsat"] = math.nan
    with pytest.raises(CheckError, match="xdut.xm2 has vdsat nan"):
        check.margins(op)


def test_garbled_log_fails(tt_run, monkeypatch, tmp_path, capsys):
    log = tt_run[1].replace(f"{XPA}[vdsat] = ", f"{XPA}[vdsat] = 5.9.2", 1)
    assert log != tt_run[1]
    monkeypatch.setattr(characterise, "run_deck", lambda *args, **kwargs: log)
    with pytest.raises(OperatingPointError, match="not a number"):
        check.run("sky130", "tt", tmp_path)
    assert check.main(["--kit", "sky130", "--corner", "tt", "--workdir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_pmos_reads_as_magnitude(tt_run):
    op, log = tt_run
    names = [f"{XPA}[{key}]" for key in ("vds", "vdsat", "vgs", "vth")]
    printed = operating_point.parse_prints(log, names + ["v(vdd)", "v(xdut.xgm.la)"])
    vds, vdsat = printed[names[0]], printed[names[1]]
    # ngspice gives v(SD) of this PMOS, from its source at VDD down to its drain
    assert vds > 0 and vdsat > 0
    assert vds == pytest.approx(printed["v(vdd)"] - printed["v(xdut.xgm.la)"], abs=1e-4)
    item = check.margins(op)["xdut.xgm.xpa"]
    assert item.kind == "pmos"
    assert item.margin_mv == pytest.approx((vds - vdsat) * 1e3, abs=1e-9)

    # a model that signed them would read the same
    signed = copy.deepcopy(op.devices["xdut.xgm.xpa"])
    signed.values.update({key: -signed.values[key] for key in ("vds", "vdsat", "vgs", "vth")})
    assert check.headroom(signed) == check.headroom(op.devices["xdut.xgm.xpa"])


# BATCH FIGURES
def test_control_lines_against_operating_point(tt_run, tmp_path):
    text = characterise.bench_deck("sky130", "op", "tt", supply_drop=check.SUPPLY_DROP_V)
    lines = check.control_lines("sky130", text)
    assert lines[0] == ("let headroom_m1_mv = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]"
                        " - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3")
    assert [line.split()[1] for line in lines] == check.FIGURES
    # The tolerances of operating_point.run, because at the deck's own M2 lands 0.09 mV away
    control = ["set num_threads=1", f"option {operating_point.TIGHT}", "op", *lines,
               *[f"print {name}" for name in check.FIGURES]]
    log = characterise.run_deck(characterise.replace_control(text, control), tmp_path, "op with headroom", "sky130")
    figures = characterise.parse_figures(log, check.FIGURES)
    found = check.margins(tt_run[0])
    for role, path in check.NAMED.items():
        assert figures[check.figure(role)] == pytest.approx(found[path].margin_mv, abs=0.1), role


def test_control_lines_fail_on_missing_device():
    text = characterise.bench_deck("sky130", "op", "tt")
    trimmed = "\n".join(line for line in text.splitlines() if not line.lower().startswith("xmo "))
    with pytest.raises(CheckError, match=r"the deck has no DAC.MO \(xmo\)"):
        check.control_lines("sky130", trimmed)


def test_control_lines_fail_on_unknown_kit():
    with pytest.raises(KitError, match="unknown kit nokit"):
        check.control_lines("nokit", "* deck\n.end\n")


# COMMAND
def test_command_passes_at_tt(tmp_path, capsys):
    assert cli.main(["check", "--kit", "sky130", "--corner", "tt", "--workdir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^check: worst named device \S+ \(\S+\) at tt, \d+\.\d mV", out, re.M)
    assert "sky130 tt xdut.xgm.xms2" in out


def test_command_fails_under_limit(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(check, "LIMIT_MV", 1000.0)
    assert check.main(["--kit", "sky130", "--corner", "tt", "--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert re.search(r"^check: worst named device \S+ \(\S+\) at tt", out, re.M)
    assert re.search(r"^check: \S+ \(\S+\) at tt has -?\d+\.\d mV, under 1000 mV$", out, re.M)


def test_command_fails_on_unknown_kit(capsys):
    assert check.main(["--kit", "nokit"]) == 1
    assert "check: unknown kit nokit" in capsys.readouterr().err


# SG13G2 BLOCK
PSP_XPA = "@n.xdut.xgm.xpa.nsg13_lv_pmos"
TABLE_LINE = re.compile(r"^sg13g2 tt (\S+)\s+(\S+)?\s+\D.*?\s(-?\d+\.\d{4})\s+(-?\d+\.\d{4})\s+(-?\d+\.\d)$")


@pytest.fixture(scope="module")
def sg13g2_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    workdir = tmp_path_factory.mktemp("check_sg13g2")
    op = operating_point.run("sg13g2", "tt", workdir, supply_drop=check.SUPPLY_DROP_V)
    return op, (workdir / "op_tt" / "ngspice.log").read_text()


def drain_to_source(op, device):
    """v(DS) from the node voltages, as a magnitude on either kind."""
    voltage = op.terminal_voltage(device, "d", "s")
    return -voltage if device.kind == "pmos" else voltage


def test_sg13g2_margins_are_the_ops(sg13g2_run):
    op, _ = sg13g2_run
    assert op.voltages["vdd"] == pytest.approx(1.2 - check.SUPPLY_DROP_V)
    found = check.margins(op)
    assert set(check.NAMED.values()) <= set(found)
    for role, path in check.NAMED.items():
        device, item = op.device(path), found[path]
        assert item.role == role
        assert item.vds == pytest.approx(drain_to_source(op, device), abs=1e-4), role
        assert item.margin_mv == pytest.approx((device["vds"] - device["vdsat"]) * 1e3, abs=1e-9), role


def test_sg13g2_pmos_reads_as_magnitude(sg13g2_run):
    op, log = sg13g2_run
    names = [f"{PSP_XPA}[{key}]" for key in ("vds", "vdss")]
    printed = operating_point.parse_prints(log, names + ["v(vdd)", "v(xdut.xgm.la)"])
    # PSP gives v(SD) of this PMOS, from its source at VDD down to its drain
    assert printed[names[0]] == pytest.approx(printed["v(vdd)"] - printed["v(xdut.xgm.la)"], abs=1e-4)
    item = check.margins(op)["xdut.xgm.xpa"]
    assert item.kind == "pmos" and item.vds > 0 and item.vdsat > 0
    assert item.margin_mv == pytest.approx((printed[names[0]] - printed[names[1]]) * 1e3, abs=1e-9)


def test_sg13g2_control_lines_against_operating_point(sg13g2_run, tmp_path):
    text = characterise.bench_deck("sg13g2", "op", "tt", supply_drop=check.SUPPLY_DROP_V)
    lines = check.control_lines("sg13g2", text)
    assert lines[0] == "let headroom_m1_mv = (@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])*1e3"
    control = ["set num_threads=1", f"option {operating_point.TIGHT}", "op", *lines,
               *[f"print {name}" for name in check.FIGURES]]
    log = characterise.run_deck(characterise.replace_control(text, control), tmp_path, "op with headroom", "sg13g2")
    figures = characterise.parse_figures(log, check.FIGURES)
    found = check.margins(sg13g2_run[0])
    for role, path in check.NAMED.items():
        assert figures[check.figure(role)] == pytest.approx(found[path].margin_mv, abs=0.1), role


def test_sg13g2_command_names_every_role(sg13g2_run, tmp_path, capsys):
    # The block is still being sized, so the verdict is printed and not held
    check.main(["--kit", "sg13g2", "--corner", "tt", "--workdir", str(tmp_path)])
    out = capsys.readouterr().out
    assert re.search(r"^check: worst named device \S+ \(\S+\) at tt, -?\d+\.\d mV", out, re.M)
    printed = {}
    for line in out.splitlines():
        if (match := TABLE_LINE.match(line)):
            path, role, vds, vdsat, margin = match.groups()
            printed[path] = (role, float(vds), float(vdsat), float(margin))
    op = sg13g2_run[0]
    for role, path in check.NAMED.items():
        assert printed[path][0] == role
        device = op.device(path)
        assert printed[path][3] == pytest.approx((device["vds"] - device["vdsat"]) * 1e3, abs=0.06), role
        assert printed[path][3] == pytest.approx((printed[path][1] - printed[path][2]) * 1e3, abs=0.2), role
