import shutil

import pytest

from bomsen import operating_point, shares

BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    workdir = tmp_path_factory.mktemp("shares")
    return shares.run("sky130", "tt", workdir), operating_point.run("sky130", "tt", workdir)


def test_shares_add_up_to_the_total(tt):
    result, _ = tt
    assert sum(result.powers.values()) / result.output_power == pytest.approx(1, abs=0.01)
    assert result.input_uv == pytest.approx(result.ngspice_uv, rel=0.02)


def test_r2_density_by_hand(tt):
    # At 10 MHz the loop is open and C at OUTN is small against 1/R2, so the
    # cascode's output leaves R2 alone there and its density is 4kT R2.
    result, op = tt
    index = abs(result.frequencies - 10e6).argmin()
    assert result.frequencies[index] == pytest.approx(10e6)
    hand = 4 * BOLTZMANN * op.kelvin * op.device("xdut.xr2")["r"]
    assert result.densities["xdut.xr2"][index] == pytest.approx(hand, rel=0.02)


def test_largest_shares_first(tt):
    result, _ = tt
    powers = list(result.powers.values())
    assert powers == sorted(powers, reverse=True)
    assert list(result.powers)[0] == "xdut.xm2"


def test_input_powers_add_up_to_input_uv(tt):
    result, _ = tt
    summed = sum(result.input_power(device) for device in result.powers)
    assert summed * 1e12 == pytest.approx(result.input_uv**2, rel=0.01)


def test_main_prints_table_and_writes_plot(tmp_path, capsys):
    assert shares.main(["--kit", "sky130", "--corner", "tt", "--workdir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sky130 tt noise.input_uv = " in out
    assert "sky130 tt xdut.xm2 " in out
    assert (tmp_path / "sky130" / "spectrum_tt.png").stat().st_size > 10000


def test_unknown_kit_fails(capsys):
    assert shares.main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_run_without_device_noise_fails(tmp_path, monkeypatch):
    # A deck that drops pts_per_summary leaves ngspice's per-device list out
    deck = shares.noise_deck("sky130", "tt")
    assert " 1e+08 1\n" in deck
    monkeypatch.setattr(shares, "noise_deck", lambda kit, corner, netlist=None: deck.replace(" 1e+08 1\n", " 1e+08\n"))
    with pytest.raises(shares.noise.NoiseError, match="no output noise of any device"):
        shares.run("sky130", "tt", tmp_path)


@pytest.mark.parametrize("log", ["", "inoise_total = \n", "inoise_total = 1.2.3\n"])
def test_missing_or_garbled_ngspice_total_fails(log):
    with pytest.raises(shares.noise.NoiseError, match="no inoise_total"):
        shares.printed_total(log)
