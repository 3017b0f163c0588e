import pytest

from bomsen import kits
from bomsen.kits import KitError


def test_unknown_kit_names_known_kits():
    with pytest.raises(KitError, match="unknown kit nokit: the kits known are sky130"):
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
    monkeypatch.setitem(kits.KITS["sky130"], "library", str(tmp_path / "none.lib.spice"))
    with pytest.raises(KitError, match="none.lib.spice not found"):
        kits.corner_header("sky130", "tt")

