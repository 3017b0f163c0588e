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



# MODEL BINS
NFET = "sky130_fd_pr__nfet_01v8"


def test_bins_tile_the_ranges():
    bins = kits.model_bins("sky130", NFET)
    assert len(bins) == 48
    assert min(low for low, _, _, _ in bins) == pytest.approx(0.15)
    assert max(high for _, high, _, _ in bins) == pytest.approx(20.2)
    assert min(low for _, _, low, _ in bins) == pytest.approx(0.42)


@pytest.mark.parametrize("width, length, fingers, expected", [
    (10, 0.5, 1, (10, 0.5)),                  # inside
    (0.42, 0.15, 1, (0.42, 0.15)),            # on the lower edges
    (0.41, 0.14, 1, (0.42, 0.15)),            # just past them
    (0.3, 30, 1, (0.42, 20.2)),               # the failing case of design review R2
    (1010, 20.2, 1, (1010, 20.2)),
    (1011, 20.3, 1, (1010, 20.2)),            # just past the upper edges
    (0.8, 1, 2, (0.84, 1)),                   # W per finger below the range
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
