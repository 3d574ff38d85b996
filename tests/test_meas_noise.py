import shutil

import numpy as np
import pytest

from conftest import CASES, assert_no_figure, figures, run_meas, write_supply, write_wrdata

import noise

BOLTZMANN = 1.380649e-23
FREQUENCY = np.array([2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9])
# Noise temperature added to a 27 C source resistor; 290 K at the worst point gives F = 2 at 27 C
EXCESS_KELVIN = np.array([100.0, 145.0, 290.0, 200.0, 180.0])


# CASE GENERATOR

def write_noise(folder, excess_kelvin, idd=12e-3):
    inoise = np.sqrt(4 * BOLTZMANN * 50 * (300.15 + excess_kelvin))
    write_wrdata(folder / "noise.dat", ("frequency", FREQUENCY),
                 {"inoise_spectrum": inoise, "onoise_spectrum": 10 * inoise})
    write_supply(folder, idd)


def make_cases():
    write_noise(CASES / "noise_peak_middle", EXCESS_KELVIN)
    write_noise(CASES / "noise_peak_ends", 390.0 - EXCESS_KELVIN)


# KNOWN ANSWERS

# At 85 C the source resistor alone is 58 K hotter, so F = 1 + (290 - 58) / 290 = 1.8.
@pytest.mark.parametrize("temp, nf_db", [("27", 10 * np.log10(2)), ("85", 10 * np.log10(1.8))])
def test_known_answer(temp, nf_db):
    result = run_meas("noise", CASES / "noise_peak_middle", SIGNOFF_TEMP=temp)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == (pytest.approx({"idd_ma": 12.0, "nf_max_db": nf_db}, abs=1e-4), [])


def test_worst_at_the_band_ends():
    # 390 - 100 = 290 K at the first point, 390 - 290 = 100 K at the middle
    result = run_meas("noise", CASES / "noise_peak_ends", SIGNOFF_TEMP="27")
    assert figures(result.stdout)[0]["nf_max_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)


def test_below_source_noise_raises():
    inoise = np.sqrt(4 * BOLTZMANN * 50 * (300.15 + np.array([100.0, 30.0])))
    assert noise.noise_figure_db(inoise, 27.0).max() == pytest.approx(10 * np.log10(1 + 100 / 290), abs=1e-6)
    with pytest.raises(ValueError):
        noise.noise_figure_db(inoise, 85.0)


# SUPPLY GUARD

def test_dead_supply_prints_no_figure(tmp_path):
    write_noise(tmp_path, EXCESS_KELVIN, idd=0.0)
    assert_no_figure(run_meas("noise", tmp_path, SIGNOFF_TEMP="27"))


# BAD INPUT

def test_temperature_required():
    assert run_meas("noise", CASES / "noise_peak_middle").returncode != 0


def test_missing_vector(tmp_path):
    folder = shutil.copytree(CASES / "noise_peak_middle", tmp_path / "noise")
    path = folder / "noise.dat"
    path.write_text(path.read_text().replace("inoise_spectrum", "inoise_total"))
    assert run_meas("noise", folder, SIGNOFF_TEMP="27").returncode != 0


def test_missing_file(tmp_path):
    shutil.copy(CASES / "noise_peak_middle" / "supply.dat", tmp_path)
    assert run_meas("noise", tmp_path, SIGNOFF_TEMP="27").returncode != 0


if __name__ == "__main__":
    make_cases()
