import re
import shutil

import pytest

from bomsen import characterise, kits

DECKS = kits.KITS["sky130"]["benches"]



@pytest.fixture(autouse=True)
def built_decks():
    # A missing tool or deck fails here, never skips
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert (DECKS / "noise.spice").is_file(), f"{DECKS}/noise.spice not found: run make build first"


def test_total_noise_against_noisy_sensor_run(tmp_path, monkeypatch):
    # The noise bench adds the sensor's 4kTR by formula; a second .noise run with
    # the sensor noisy must give the same total.
    figures = characterise.run_bench("sky130", "noise", "tt", tmp_path / "formula")

    deck = (DECKS / "noise.spice").read_text()
    control = """.control
set num_threads=1
alter rsensor noisy=1
noise v(outp,outn) vsig dec 50 1e6 100e6
setplot noise2
let total_uv = inoise_total*1e6
let input_uv = total_uv
let ngspice_uv = total_uv
echo "input_uv = $&input_uv"
echo "ngspice_uv = $&input_uv"
echo "total_uv = $&total_uv"
.endc"""
    deck, count = re.subn(r"^\.control$.*?^\.endc$", control, deck, flags=re.S | re.M)
    assert count == 1
    benches = tmp_path / "tb"
    benches.mkdir()
    (benches / "noise.spice").write_text(deck)
    monkeypatch.setitem(kits.KITS["sky130"], "benches", benches)
    simulated = characterise.run_bench("sky130", "noise", "tt", tmp_path / "simulated")

    assert figures["total_uv"] == pytest.approx(simulated["total_uv"], rel=0.005)
    assert figures["total_uv"] > figures["input_uv"]
