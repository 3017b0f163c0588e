import re
import shutil
from pathlib import Path

import pytest

from bomsen import characterise, crosscheck, operating_point, shares

BOLTZMANN = 1.380649e-23
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
MISS_R2_BY_HAND = "miss:shares_r2_by_hand_sg13g2_tt"


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    workdir = tmp_path_factory.mktemp("shares")
    return shares.run("sky130", "tt", workdir), operating_point.run("sky130", "tt", workdir)


def test_shares_add_up_to_the_total(tt):
    result, _ = tt
    assert sum(result.powers.values()) / result.output_power == pytest.approx(1, abs=0.01)
    assert result.input_uv == pytest.approx(result.ngspice_uv, rel=0.02, abs=0)


def r2_density(op, design):
    """4kT R2 at OUTN, with R2 in parallel with the cascode's output resistance r_out =
    Z + (1 + (gm1 + gmb1) Z) / gds1, where Z is the degenerated M2 at its drain with its
    gate following through Cgd2. At 10 MHz the loop is open and C at OUTN small against 1/R2."""
    values = crosscheck.circuit_values(op, design)
    source = values["g_m2"] + values["g_mb2"]
    drain = (values["g_ds2"] + values["g_m2"] * values["C_gd2"] / values["C_g"]) \
        / (1 + (source + values["g_ds2"]) * values["R_mr"])
    output = 1 / drain + (1 + (values["g_m1"] + values["g_mb1"]) / drain) / values["g_ds1"]
    load = values["R_2"]
    return 4 * BOLTZMANN * op.kelvin * load * (output / (load + output)) ** 2


def test_r2_density_by_hand(tt):
    # 48.8 kOhm of cascode against 200.9 Ohm: 0.8 % below 4kT R2
    result, op = tt
    index = abs(result.frequencies - 10e6).argmin()
    assert result.frequencies[index] == pytest.approx(10e6, rel=1e-9)
    hand = r2_density(op, crosscheck.BLOCK_DESIGN)
    assert result.densities["xdut.xr2"][index] == pytest.approx(hand, rel=0.02, abs=0)


def test_largest_shares_first(tt):
    result, _ = tt
    powers = list(result.powers.values())
    assert powers == sorted(powers, reverse=True)
    assert list(result.powers)[0] == "xdut.xm2"


def test_input_powers_add_up_to_input_uv(tt):
    result, _ = tt
    summed = sum(result.input_power(device) for device in result.powers)
    assert summed * 1e12 == pytest.approx(result.input_uv**2, rel=0.01, abs=0)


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
    monkeypatch.setattr(shares, "noise_deck", lambda kit, corner, netlist=None, benches=None: deck.replace(" 1e+08 1\n", " 1e+08\n"))
    with pytest.raises(shares.noise.NoiseError, match="no output noise of any device"):
        shares.run("sky130", "tt", tmp_path)


@pytest.mark.parametrize("log", ["", "inoise_total = \n", "inoise_total = 1.2.3\n"])
def test_missing_or_garbled_ngspice_total_fails(log):
    with pytest.raises(shares.noise.NoiseError, match="no inoise_total"):
        shares.printed_total(log)


# SG13G2 FIRST CUT
@pytest.fixture(scope="module")
def first_cut(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    workdir = tmp_path_factory.mktemp("first_cut")
    benches = crosscheck.flat_benches(Path(__file__).parent / "fixtures" / "sg13g2_first_cut.sp", workdir)
    op = operating_point.run("sg13g2", "tt", workdir, benches=benches, extra=crosscheck.gm_prints(crosscheck.FLAT_DESIGN))
    return shares.run("sg13g2", "tt", workdir, benches=benches), op


def test_sg13g2_shares_add_up_to_the_total(first_cut):
    # PSP devices list many sources and their _flicker twice, and ngspice's integrated
    # per-device totals read high there, so the shares come from the spectral list
    result, _ = first_cut
    assert sum(result.powers.values()) / result.output_power == pytest.approx(1, abs=0.01)
    assert result.input_uv == pytest.approx(result.ngspice_uv, rel=0.02, abs=0)
    assert {"xm1", "xm2", "r2"} <= set(result.powers)


def test_sg13g2_r2_density_by_hand(first_cut):
    # The first cut's short M2 (gds2 3.9 mS) leaves 10.6 kOhm of cascode against 150 Ohm,
    # which takes the density 3.3 % below 4kT R2
    result, op = first_cut
    index = abs(result.frequencies - 10e6).argmin()
    hand = r2_density(op, crosscheck.FLAT_DESIGN)
    assert result.densities["r2"][index] == pytest.approx(hand, rel=0.02, abs=0)


# SG13G2 BLOCK
def r2_density_by_injection(kit, corner, op, workdir, frequency=10e6):
    """4kT/R2 times the squared transimpedance from OUTN to the output, from an ac run of the noise
    bench with 1 A at OUTN and the signal source quiet. R2's noise current sits across R2, whose
    top is on the ideal supply, so this is R2's output density whatever holds OUTN."""
    deck, count = re.subn(r"^(vsig\s+\S+\s+\S+\s+dc\s+\S+)\s+ac\s+1\s*$", r"\1",
                          characterise.bench_deck(kit, "noise", corner), flags=re.M | re.I)
    assert count == 1, "the noise bench has no vsig with ac 1"
    lines = deck.splitlines()
    lines.insert(1, "iinjected 0 outn dc 0 ac 1")
    control = ["set num_threads=1", "op", f"ac lin 1 {frequency:g} {frequency:g}",
               "let transimpedance = mag(v(outp) - v(outn))", 'echo "transimpedance = $&transimpedance"']
    log = characterise.run_deck(characterise.replace_control("\n".join(lines) + "\n", control), workdir,
                                "R2 by injection", kit)
    transimpedance = characterise.parse_figures(log, ["transimpedance"])["transimpedance"]
    return 4 * BOLTZMANN * op.kelvin / op.device("xdut.xr2")["r"] * transimpedance**2


@pytest.fixture(scope="module")
def sg13g2_tt(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    workdir = tmp_path_factory.mktemp("sg13g2_block")
    return shares.run("sg13g2", "tt", workdir), operating_point.run("sg13g2", "tt", workdir)


def test_sg13g2_block_shares_add_up_to_the_total(sg13g2_tt):
    result, _ = sg13g2_tt
    assert sum(result.powers.values()) / result.output_power == pytest.approx(1, abs=0.01)
    assert result.input_uv == pytest.approx(result.ngspice_uv, rel=0.02, abs=0)
    summed = sum(result.input_power(device) for device in result.powers)
    assert summed * 1e12 == pytest.approx(result.input_uv**2, rel=0.01, abs=0)
    assert {"xdut.xm1", "xdut.xm2", "xdut.xr2"} <= set(result.powers)
    powers = list(result.powers.values())
    assert powers == sorted(powers, reverse=True)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_r2_density_against_an_injection(kit, sg13g2_tt, tt, tmp_path):
    result, op = sg13g2_tt if kit == "sg13g2" else tt
    index = abs(result.frequencies - 10e6).argmin()
    assert result.frequencies[index] == pytest.approx(10e6, rel=1e-9)
    injected = r2_density_by_injection(kit, "tt", op, tmp_path)
    assert result.densities["xdut.xr2"][index] == pytest.approx(injected, rel=0.005, abs=0)


def test_sg13g2_block_r2_density_by_hand(sg13g2_tt):
    # The hand form takes CAS as AC ground, but CAS is held by its own decoupling alone and at
    # 10 MHz follows OUTN through M1's Cgd, which takes the density below the hand form.
    result, op = sg13g2_tt
    index = abs(result.frequencies - 10e6).argmin()
    ratio = result.densities["xdut.xr2"][index] / r2_density(op, crosscheck.BLOCK_DESIGN)
    listed = f"{MISS_R2_BY_HAND} " in PENDING.read_text()
    assert (abs(ratio - 1) > 0.02) == listed, f"R2 at 10 MHz is {ratio:.4f} of the hand form, listed {listed}"
