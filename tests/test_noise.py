import math
import shutil

import numpy as np
import pytest

from bomsen import characterise, noise, post
from bomsen.noise import NoiseError

TOLERANCE = 0.005              # of the rms voltage
BOLTZMANN = 1.380649e-23


def log_points(per_decade, low=1e6, high=100e6):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


# INTEGRATOR
@pytest.mark.parametrize("per_decade", [10, 50, 200])
def test_white_source(per_decade):
    frequencies = log_points(per_decade)
    uv = noise.integrate_uv(frequencies, np.full(len(frequencies), 2e-9), 1e6, 100e6)
    assert noise.within(uv, math.sqrt(4e-18 * 99e6) * 1e6, TOLERANCE)


@pytest.mark.parametrize("per_decade", [10, 50, 200])
def test_flicker_source(per_decade):
    frequencies = log_points(per_decade)
    uv = noise.integrate_uv(frequencies, np.sqrt(1e-10 / frequencies), 1e6, 100e6)
    assert noise.within(uv, math.sqrt(1e-10 * math.log(100)) * 1e6, TOLERANCE)


@pytest.mark.parametrize("scale, ok", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_source_at_the_tolerance(scale, ok):
    frequencies = log_points(50)
    uv = noise.integrate_uv(frequencies, np.sqrt(scale**2 * 1e-10 / frequencies), 1e6, 100e6)
    assert noise.within(uv, math.sqrt(1e-10 * math.log(100)) * 1e6, TOLERANCE) is ok


def test_band_inside_the_data():
    # 1/f from 2 to 50 MHz on points of 1 to 100 MHz: K ln 25
    frequencies = log_points(10)
    power = noise.integrate_power(frequencies, 1e-10 / frequencies, 2e6, 50e6)
    assert power == pytest.approx(1e-10 * math.log(25), rel=1e-9, abs=0)


def test_trapezoid_where_density_is_zero():
    power = noise.integrate_power([1e6, 3e6], [0.0, 2e-18], 1e6, 3e6)
    assert power == pytest.approx(0.5 * 2e-18 * 2e6, abs=0)


def test_reversed_frequencies_fail():
    frequencies = log_points(50)[::-1]
    with pytest.raises(NoiseError, match="must rise"):
        noise.integrate_uv(frequencies, np.sqrt(1e-10 / frequencies), 1e6, 100e6)


@pytest.mark.parametrize("frequencies, densities, message", [
    ([1e6], [1e-18], "two points or more"),
    ([1e6, 1e8, 1e7], [1e-18] * 3, "must rise"),
    ([1e8, 1e7, 1e6], [1e-18] * 3, "must rise"),
    ([1e6, 1e6, 1e8], [1e-18] * 3, "must rise"),
    ([1e6, 1e7, 1e8], [1e-18, -1e-18, 1e-18], "negative"),
    ([1e6, 1e7, 1e8], [1e-18, float("nan"), 1e-18], "not finite"),
    ([1e6, 1e7, 1e8], [1e-18, float("inf"), 1e-18], "not finite"),
    ([1e6, 1e7], [1e-18, 1e-18, 1e-18], "one length"),
])
def test_garbled_spectra_fail(frequencies, densities, message):
    with pytest.raises(NoiseError, match=message):
        noise.integrate_power(frequencies, densities, 1e6, 1e7)


def test_negative_amplitude_fails():
    with pytest.raises(NoiseError, match="negative"):
        noise.integrate_uv([1e6, 1e7, 1e8], [1e-9, -1e-9, 1e-9], 1e6, 1e8)


@pytest.mark.parametrize("low, high", [(0.99e6, 1e7), (1e6, 1.01e8), (1e7, 1e6)])
def test_band_outside_the_data_fails(low, high):
    with pytest.raises(NoiseError):
        noise.integrate_power([1e6, 1e7, 1e8], [1e-18] * 3, low, high)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_within_refuses_garbled_figures(value, reference):
    with pytest.raises(NoiseError):
        noise.within(value, reference, TOLERANCE)


# BENCH SPECTRUM AND POST
def write_spectrum(folder, text):
    (folder / noise.SPECTRUM_FILE).write_text(text)
    return folder


WHITE = " frequency inoise_spectrum\n" + "".join(f" {frequency:.12e} 1.0e-09\n" for frequency in log_points(10))


def test_bench_figures_from_the_written_spectrum(tmp_path):
    figures = noise.bench_figures(write_spectrum(tmp_path, WHITE))
    assert figures["input_uv"] == pytest.approx(math.sqrt(1e-18 * 99e6) * 1e6, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    ("", "does not begin with the columns"),
    (" frequency onoise_spectrum\n 1e6 1e-9\n 1e8 1e-9\n", "does not begin with the columns"),
    (" frequency inoise_spectrum\n", "holds no spectrum"),
    (" frequency inoise_spectrum\n 1e6 1e-9\n 1e8\n", "line 3 is not two numbers"),
    (" frequency inoise_spectrum\n 1e6 1e-9\n 1e8 1e-9 1e-9\n", "line 3 is not two numbers"),
    (" frequency inoise_spectrum\n 1e6 1e-9\n 1e8 nan?\n", "line 3 is not two numbers"),
    (" frequency inoise_spectrum\n 1e6 1e-9\n 5e7 1e-9\n", "outside the data"),
])
def test_garbled_bench_spectrum_fails(tmp_path, text, message):
    with pytest.raises(NoiseError, match=message):
        noise.bench_figures(write_spectrum(tmp_path, text))


def test_missing_bench_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="wrote no"):
        noise.bench_figures(tmp_path)


def test_post_prints_input_uv(tmp_path, capsys):
    assert post.main(["noise", "--rundir", str(write_spectrum(tmp_path, WHITE))]) == 0
    assert capsys.readouterr().out == "input_uv = 9.94987\n"


def test_post_fails_without_a_spectrum(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["noise"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 1
    assert "wrote no" in capsys.readouterr().err


# DEVICE SHARES
SKY130_DEVICES = {
    "sky130_fd_pr__nfet_01v8": {"element": "m.{path}.msky130_fd_pr__nfet_01v8"},
    "sky130_fd_pr__res_high_po": {"resistors": ["r.{path}.rhead", "r.{path}.rbody"]},
}


def test_element_totals_leave_out_the_sources():
    ones = np.ones(3)
    vectors = {
        "frequency": ones, "onoise_spectrum": ones, "inoise_spectrum": ones,
        "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8": 2 * ones,
        "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.id": ones,
        "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf": ones,
        "onoise_r.xdut.xr2.rbody": 3 * ones,
        "onoise_r.xdut.xr2.rbody_thermal": ones,
        "onoise_rtemp": 4 * ones,
    }
    totals = noise.element_totals(vectors)
    assert sorted(totals) == ["m.xdut.xm2.msky130_fd_pr__nfet_01v8", "r.xdut.xr2.rbody", "rtemp"]
    assert totals["r.xdut.xr2.rbody"][0] == 3


def test_element_totals_fail_without_device_noise():
    ones = np.ones(3)
    with pytest.raises(NoiseError, match="no output noise of any device"):
        noise.element_totals({"frequency": ones, "onoise_spectrum": ones, "inoise_spectrum": ones})


def test_group_devices_sums_the_elements_of_one_device_in_power():
    ones = np.ones(2)
    grouped = noise.group_devices({
        "r.xdut.xr2.rhead": 3 * ones, "r.xdut.xr2.rbody": 4 * ones,
        "m.xdut.xm1.msky130_fd_pr__nfet_01v8": 2 * ones, "rtemp": ones,
    }, SKY130_DEVICES)
    assert grouped["xdut.xr2"][0] == 25
    assert grouped["xdut.xm1"][0] == 4
    assert grouped["rtemp"][0] == 1


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_shares_largest_first(first, second):
    frequencies = log_points(10)
    densities = {"a": np.full(len(frequencies), first * 1e-18), "b": np.full(len(frequencies), second * 1e-18)}
    powers, total = noise.shares(frequencies, densities, np.full(len(frequencies), 2e-9))
    assert list(powers) == (["b", "a"] if second > first else ["a", "b"])
    assert total == pytest.approx(4e-18 * 99e6, abs=0)
    assert powers["a"] / total == pytest.approx(first / 4)


@pytest.mark.parametrize("excess, ok", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_shares_must_add_up(excess, ok):
    frequencies = log_points(10)
    densities = {"a": np.full(len(frequencies), excess * 3e-18), "b": np.full(len(frequencies), excess * 1e-18)}
    output = np.full(len(frequencies), 2e-9)
    if ok:
        noise.shares(frequencies, densities, output)
    else:
        with pytest.raises(NoiseError, match="add up"):
            noise.shares(frequencies, densities, output)


def test_divider_shares_by_hand(tmp_path):
    # 1 kohm over 3 kohm: each resistor's current sees both in parallel, so the
    # 1 kohm gives 4kT 1k (3/4)^2 and the 3 kohm 4kT 3k (1/4)^2, shares of 3/4 and 1/4
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    deck = ("* divider\nv1 a 0 dc 0 ac 1\nra a b 1k\nrb b 0 3k\n.control\nnoise v(b) v1 dec 10 1e6 1e8 1\n"
            "setplot noise1\nwrite noise.raw\n.endc\n.end\n")
    characterise.run_deck(deck, tmp_path, "divider noise")
    vectors = noise.read_noise_raw(tmp_path / "noise.raw")
    powers, total = noise.shares(vectors["frequency"], noise.group_devices(noise.element_totals(vectors), {}),
                                 vectors["onoise_spectrum"])
    kt4 = 4 * BOLTZMANN * 300.15
    assert powers["ra"] == pytest.approx(kt4 * 1e3 * (3 / 4) ** 2 * 99e6, rel=1e-3, abs=0)
    assert powers["rb"] / total == pytest.approx(0.25, rel=1e-3)
    assert list(powers) == ["ra", "rb"]
