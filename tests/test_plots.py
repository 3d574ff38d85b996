import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import write_supply, write_two_ports, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402

from noise import BOLTZMANN, SOURCE_OHM, T0_KELVIN  # noqa: E402

RUN = "signoff run of test"
BAND = np.array([2.40e9, 2.44e9, 2.48e9])
WIDEBAND = np.array([0.1e9, 1e9, 2.44e9, 10e9])
CODE = np.arange(32)[:, None]
CELLS = "* The cells of bench sp\n* vga1, extracted by Magic\n* vga2, extracted by Magic\n* iref\n* lna\n* buf\n"
PNGS = ["codes.png", "gain_band.png", "match_band.png", "sparameters.png", "noise.png", "stability.png"]


# SYNTHETIC RUN

def s_parameters(frequency):
    s = np.zeros((32, len(frequency), 2, 2), dtype=complex)
    s[..., 0, 0] = 0.1 + 0.001 * CODE
    s[..., 1, 1] = 0.12 - 0.001 * CODE
    s[..., 0, 1] = 0.001
    s[..., 1, 0] = 10 ** ((2 + 0.6 * CODE) / 20) * np.exp(1j * np.radians(0.05 * CODE)) + 0 * frequency
    return s


def inoise_for(nf_factor, temp_celsius):
    """Input noise whose noise figure is nf_factor with the source at temp_celsius."""
    bench = 4 * BOLTZMANN * (temp_celsius + 273.15) * SOURCE_OHM
    return np.sqrt(bench + (nf_factor - 1) * 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM)


def bench(spec, name):
    folder = spec / name / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    write_supply(folder, 12e-3)
    return folder


@pytest.fixture
def spec(tmp_path):
    spec = tmp_path / "spec"
    for name in ("sp", "uncomp"):
        write_two_ports(bench(spec, name), "sp", BAND, s_parameters(BAND))
    write_two_ports(bench(spec, "stab"), "stab", WIDEBAND, s_parameters(WIDEBAND))
    noise = bench(spec, "noise")
    (noise / "run.sp").write_text("* run at tt, 1.8 V, 85 C\n.temp 85\n.param vdd=1.8\n")
    write_wrdata(noise / "noise.dat", ("frequency", BAND), {"inoise_spectrum": inoise_for(2.0, 85.0) + 0 * BAND})
    return spec


# WHOLE RUN

def test_every_plot_is_written(spec, tmp_path):
    out = tmp_path / "img"
    plots.main(spec, out, RUN)
    for name in PNGS:
        size = (out / name).stat().st_size
        assert 5_000 < size < 150_000, name


@pytest.mark.parametrize("bench_name, file_name, draw", [
    ("sp", "sp_12.dat", "gain_band_figure"),
    ("stab", "stab_31.dat", "stability_figure"),
    ("noise", "noise.dat", "noise_figure"),
    ("uncomp", "cells.spice", "codes_figure"),
    ("sp", "supply.dat", "match_band_figure"),
])
def test_missing_file_fails(spec, tmp_path, bench_name, file_name, draw):
    (spec / bench_name / "tt" / file_name).unlink()
    with pytest.raises(FileNotFoundError):
        getattr(plots, draw)(spec, RUN, tmp_path)


def test_supply_outside_its_window_fails(spec):
    write_supply(spec / "stab" / "tt", 30e-3)
    with pytest.raises(ValueError, match="supply current"):
        plots.bench_folder(spec, "stab")


def test_no_point_at_the_centre_fails(spec, tmp_path):
    write_two_ports(spec / "sp" / "tt", "sp", np.array([2.40e9, 2.45e9, 2.48e9]), s_parameters(BAND))
    write_two_ports(spec / "uncomp" / "tt", "sp", np.array([2.40e9, 2.45e9, 2.48e9]), s_parameters(BAND))
    with pytest.raises(ValueError, match="2.44 GHz"):
        plots.codes_figure(spec, RUN, tmp_path)


def test_wideband_must_cover_the_decades(spec, tmp_path):
    write_two_ports(spec / "stab" / "tt", "stab", WIDEBAND[1:], s_parameters(WIDEBAND[1:]))
    with pytest.raises(ValueError, match="does not cover"):
        plots.stability_figure(spec, RUN, tmp_path)


# NOISE AND TEMPERATURE

def test_noise_uses_the_deck_temperature(spec):
    # 3.01 dB at 85 C; taking the bench at 27 C would read 3.42 dB
    _, nf_db, words = plots.noise_curve(spec / "noise" / "tt")
    assert nf_db == pytest.approx(10 * np.log10(2.0), abs=1e-6)
    assert "85 C" in words and "assumed" not in words


@pytest.mark.parametrize("deck", [None, "* no temperature here\n.param vdd=1.8\n"])
def test_temperature_assumed_when_the_deck_has_none(tmp_path, deck):
    if deck is not None:
        (tmp_path / "run.sp").write_text(deck)
    temp_celsius, words = plots.bench_temperature(tmp_path)
    assert temp_celsius == 27.0
    assert "assumed" in words


def test_disagreeing_temperatures_fail(tmp_path):
    (tmp_path / "run.sp").write_text(".temp 27\n.temp -40\n")
    with pytest.raises(ValueError, match=".temp"):
        plots.bench_temperature(tmp_path)


# STABILITY

def two_port(s11, s12, s21, s22):
    s = np.array([[[s11, s12], [s21, s22]]], dtype=complex)
    return skrf.Network(frequency=skrf.Frequency.from_f([2.44e9], unit="Hz"), s=s, z0=50)


@pytest.mark.parametrize("s11, s22, mu", [
    (0.5, 0.5, 0.75 / 0.675),
    # unequal ports: the other port's mu would read 1.4286
    (0.2, 0.6, 0.96 / 0.816),
    (0.2j, -0.6, 0.96 / (abs(-0.6 - np.conj(0.2j) * (0.2j * -0.6 - 0.2)) + 0.2)),
])
def test_mu_known_answer(s11, s22, mu):
    assert plots.mu_factor(two_port(s11, 0.1, 2.0, s22))[0] == pytest.approx(mu, rel=1e-12)


def test_mu_below_one_for_a_potentially_unstable_two_port():
    # |S11| = 0.9 with strong feedback: K = 0.46 and mu = 0.11
    network = two_port(0.9, 0.3, 3.0, 0.1)
    assert network.stability[0] < 1
    assert plots.mu_factor(network)[0] < 1
