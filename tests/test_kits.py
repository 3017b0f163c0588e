import os
import re
from pathlib import Path

import pytest

from bomsen import kits
from bomsen.kits import KitError


def test_unknown_kit_names_known_kits():
    with pytest.raises(KitError, match="unknown kit nokit: the kits known are sg13g2, sky130"):
        kits.kit_facts("nokit")


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="unknown corner nocorner for sky130"):
        kits.corner_header("sky130", "nocorner")


def test_crossings_expand_in_order():
    corners = kits.expand_corners("sky130", ["tt", "crossings"])
    assert corners == ["tt", "ss_cold_low", "ff_hot_low", "ff_res_high", "ss_res_low"]


def test_composed_corner_takes_its_parts():
    header = kits.corner_header("sky130", "ss_res_low")
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_low.spice" in header
    assert "parameters_cap_low.spice" in header
    assert ".param vdd=1.8" in header


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setitem(kits.KITS["sky130"], "models", str(tmp_path / "nomodels"))
    with pytest.raises(KitError, match="nomodels not found"):
        kits.corner_header("sky130", "tt")


def test_missing_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(kits.KITS["sky130"], "models", str(tmp_path))
    with pytest.raises(KitError, match="parameters_fet_tt.spice not found"):
        kits.corner_header("sky130", "tt")


def test_tt_holds_exactly_the_librarys_tt_section():
    models = Path(os.path.expandvars(kits.KITS["sky130"]["models"]))
    library = (models / "sky130.lib.spice").read_text()
    section = re.search(r"^\.lib tt$(.*?)^\.endl tt$", library, re.S | re.M).group(1)
    expected = [line if not line.startswith(".include ") else f".include {models}/{line.split()[1]}"
                for line in section.splitlines() if line.startswith((".param", ".include"))]
    header = kits.corner_header("sky130", "tt").splitlines()
    assert header[:-2] == expected
    assert header[-2:] == [".param vdd=1.8", ".temp 27"]



# MODEL BINS
NFET = "sky130_fd_pr__nfet_01v8"


def test_bins_tile_the_ranges():
    bins = kits.model_bins("sky130", NFET)
    assert len(bins) == 48
    assert min(low for low, _, _, _ in bins) == pytest.approx(0.15)
    assert max(high for _, high, _, _ in bins) == pytest.approx(20.2)
    assert min(low for _, _, low, _ in bins) == pytest.approx(0.42)


@pytest.mark.parametrize("width, length, fingers, expected", [
    (10, 0.6, 1, (10, 0.6)),                  # inside
    (0.42, 0.15, 1, (0.42, 0.15)),            # on the lower edges
    (0.41, 0.14, 1, (0.42, 0.15)),            # just past them
    (0.3, 30, 1, (0.42, 20.198)),             # the failing case of design review R2
    (1010, 20.2, 1, (1009.998, 20.198)),      # on the upper edges, which numbers may not reach
    (1011, 20.3, 1, (1009.998, 20.198)),      # just past them
    (0.8, 1.5, 2, (0.84, 1.5)),               # W per finger below the range
    (10, 0.5, 1, (10, 0.502)),                # L on an inner edge goes to the bin above
    (10, 0.5009, 1, (10, 0.502)),             # within 1 nm above it
    (10, 0.4985, 1, (10, 0.4985)),            # 1.5 nm below it, plainly in the bin below
    (7, 1.5, 1, (7.002, 1.5)),                # W on an inner edge
    (14, 1.5, 2, (14.004, 1.5)),              # W per finger on an inner edge
])
def test_clamp_to_the_bins(width, length, fingers, expected):
    clamped = kits.clamp_size("sky130", NFET, width, length, fingers)
    assert clamped == pytest.approx(expected)


def test_clamp_of_an_unknown_subcircuit_fails():
    with pytest.raises(kits.KitError, match="no subcircuit sky130_fd_pr__nofet"):
        kits.model_bins("sky130", "sky130_fd_pr__nofet")


def test_bins_with_a_gap_refuse_to_clamp(monkeypatch):
    bins = kits.model_bins("sky130", NFET)
    monkeypatch.setattr(kits, "model_bins", lambda kit, subcircuit: bins[1:])
    with pytest.raises(kits.KitError, match="leave gaps"):
        kits.clamp_size("sky130", NFET, 1, 1)


# NGSPICE START-UP FILE
def test_sky130_runs_with_the_kits_start_up_file(tmp_path):
    kits.write_spiceinit("sky130", tmp_path)
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_a_deck_of_no_kit_keeps_the_users_start_up_file_out(tmp_path):
    kits.write_spiceinit(None, tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == kits.NO_KIT_INIT


def test_missing_start_up_file_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(kits.KITS["sky130"], "spiceinit", str(tmp_path / "nospinit"))
    with pytest.raises(KitError, match="nospinit of sky130 not found"):
        kits.write_spiceinit("sky130", tmp_path)


def test_start_up_file_of_an_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError, match="unknown kit nokit"):
        kits.write_spiceinit("nokit", tmp_path)


# SG13G2
@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold", "ss_cold_low", "ff_hot_low", "ff_res_high",
                                    "ss_res_low"])
def test_sg13g2_corner_takes_the_libraries_sections(corner):
    point = kits.corner_point("sg13g2", corner)
    header = kits.corner_header("sg13g2", corner).splitlines()
    models = Path(os.path.expandvars(kits.KITS["sg13g2"]["models"]))
    sections = [f"mos_{point['fet']}", f"res_{point['res']}", f"cap_{point['cap']}"]
    for line, (library, section) in zip(header, zip(["cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"], sections)):
        assert line == f".lib {models / library} {section}"
        assert re.search(rf"^\.lib {section}$", (models / library).read_text(), re.M | re.I)
    assert header[3:] == [f".param vdd={point['vdd']:g}", f".temp {point['temp']}"]


def test_sg13g2_extremes_as_the_limits_give_them():
    assert kits.corner_point("sg13g2", "slow_hot") == {"fet": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08,
                                                       "temp": 125}
    assert kits.corner_point("sg13g2", "fast_cold") == {"fet": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32,
                                                        "temp": -40}
    assert kits.expand_corners("sg13g2", ["crossings"]) == ["ss_cold_low", "ff_hot_low", "ff_res_high", "ss_res_low"]


def test_sg13g2_mismatch_takes_the_mismatch_sections():
    header = kits.corner_header("sg13g2", "tt", mismatch=True)
    assert " mos_tt_mismatch" in header and " res_typ_mismatch" in header and " cap_typ_mismatch" in header


def test_sg13g2_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(kits.KITS["sg13g2"], "models", str(tmp_path))
    with pytest.raises(KitError, match="cornerMOSlv.lib not found"):
        kits.corner_header("sg13g2", "tt")


def test_sg13g2_start_up_file_names_the_kit_folder(tmp_path):
    kits.write_spiceinit("sg13g2", tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "$PDK" not in text
    osdi = re.findall(r"^osdi\s+'([^']+)'", text, re.M)
    assert osdi and all(Path(path).is_file() for path in osdi)
    assert any(path.endswith("psp103.osdi") for path in osdi)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_sg13g2_size_range_is_one_bin(device):
    assert kits.model_bins("sg13g2", device) == ((0.13, 10.0, 0.15, 10.0),)
    assert kits.clamp_size("sg13g2", device, 20.0, 0.1, fingers=1) == (pytest.approx(9.998), pytest.approx(0.13))
    assert kits.clamp_size("sg13g2", device, 20.0, 0.3, fingers=4) == (pytest.approx(20.0), pytest.approx(0.3))


def test_sg13g2_unknown_device_has_no_range():
    with pytest.raises(KitError, match="nofet is not a MOS device of sg13g2"):
        kits.model_bins("sg13g2", "nofet")


# DRAWING
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_drawn_kit_symbols_are_known_and_exist(kit):
    drawing = kits.kit_facts(kit)["drawing"]
    library = Path(os.path.expandvars(kits.kit_facts(kit)["spiceinit"])).parents[1] / "xschem"
    used = set()
    for sheet in (kits.ROOT / "xschem" / kit).glob("*.sch"):
        used |= set(re.findall(r"^C \{(" + re.escape(drawing["library"]) + r"[^}]+)\}", sheet.read_text(), re.M))
    assert used
    for symbol in used:
        assert any(re.fullmatch(pattern, symbol) for pattern in drawing["symbols"].values()), symbol
        assert (library / symbol).is_file(), symbol
    assert set(drawing["attributes"]) == set(drawing["netlist_keys"]) == {"W", "L", "nf", "mult", "MF"}
