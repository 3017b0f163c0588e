import shutil

import pytest

from bomsen import characterise, kits, noise

DECKS = kits.KITS["sky130"]["benches"]
INTEGRATOR_TOLERANCE = 0.02


@pytest.fixture(autouse=True)
def built_decks():
    # A missing tool or deck fails here, never skips
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert (DECKS / "noise.spice").is_file(), f"{DECKS}/noise.spice not found: run make build first"


@pytest.fixture(scope="module")
def noise_tt(tmp_path_factory):
    return characterise.run_bench("sky130", "noise", "tt", tmp_path_factory.mktemp("noise"))


def test_integrator_against_ngspice(noise_tt):
    assert noise.within(noise_tt["input_uv"], noise_tt["ngspice_uv"], INTEGRATOR_TOLERANCE), noise_tt


def test_total_noise_against_noisy_sensor_run(noise_tt, tmp_path):
    # The noise bench adds the sensor's 4kTR by formula; a second .noise run with
    # the sensor noisy must give the same total.
    deck = characterise.replace_control(characterise.bench_deck("sky130", "noise", "tt"), [
        "set num_threads=1",
        "alter rsensor noisy=1",
        "noise v(outp,outn) vsig dec 50 1e6 100e6",
        "setplot noise2",
        "let total_uv = inoise_total*1e6",
        'echo "total_uv = $&total_uv"',
    ])
    simulated = characterise.parse_figures(characterise.run_deck(deck, tmp_path, "noisy sensor"), ["total_uv"])

    assert noise_tt["total_uv"] == pytest.approx(simulated["total_uv"], rel=0.005)
    assert noise_tt["total_uv"] > noise_tt["input_uv"]
