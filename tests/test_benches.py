import shutil
from pathlib import Path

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
    log = characterise.run_deck(deck, tmp_path, "noisy sensor", "sky130")
    simulated = characterise.parse_figures(log, ["total_uv"])

    assert noise_tt["total_uv"] == pytest.approx(simulated["total_uv"], rel=0.005)
    assert noise_tt["total_uv"] > noise_tt["input_uv"]


# OPERATING POINT AGAINST THE SETTLED TRANSIENT
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
STATE_TOLERANCE_PCT = 0.2


def settled_bias_error(corner, folder):
    deck = characterise.replace_control(characterise.bench_deck("sky130", "startup", corner), [
        "set num_threads=1",
        "tran 10n 40u 0 20n",
        "meas tran final avg i(vsig) from=38u to=40u",
        "let bias_error_pct = (final/(nominal_n*idac_set) - 1)*100",
        'echo "bias_error_pct = $&bias_error_pct"',
    ])
    log = characterise.run_deck(deck, folder, "settled transient", "sky130")
    return characterise.parse_figures(log, ["bias_error_pct"])


@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_op_finds_the_settled_state(corner, tmp_path):
    # The op bench must land where the loop settles from power-up, because ac, noise and
    # psrr are linearised there.
    op = characterise.run_bench("sky130", "op", corner, tmp_path)
    settled = settled_bias_error(corner, tmp_path / "settled")
    listed = f"miss:op_state_sky130_{corner} " in PENDING.read_text()
    apart = abs(op["bias_error_pct"] - settled["bias_error_pct"])
    assert (apart > STATE_TOLERANCE_PCT) == listed, \
        f"{corner}: op {op['bias_error_pct']:.3f} % against settled {settled['bias_error_pct']:.3f} %, listed {listed}"
