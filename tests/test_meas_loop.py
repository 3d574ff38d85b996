import numpy as np
import pytest

from conftest import CASES, assert_no_figure, figures, run_meas, write_supply, write_wrdata

import loop

# Five points a decade from 100 Hz to 25 GHz, which holds 1 kHz and 10 GHz exactly
FREQUENCY = 100 * 10 ** (np.arange(43) / 5)


# CASE GENERATOR

def loop_gain(peak_hz):
    """Loop gain of 0.6 at peak_hz, lower elsewhere in the band, and above 0.9 outside it."""
    decades = np.log10(FREQUENCY / peak_hz)
    gain = 0.6 / (1 + 0.1 * decades ** 2) * np.exp(-1j * np.pi * decades / 4)
    gain[FREQUENCY < 1e3 * 0.999] = 0.95
    gain[FREQUENCY > 10e9 * 1.001] = 0.97
    return gain


def write_loop(folder, gain, frequency=FREQUENCY, idd=14e-3):
    xb = 2.5 * np.exp(0.4j) * np.ones_like(gain)
    write_wrdata(folder / "loop.dat", ("frequency", frequency),
                 {"v(xdut.xiref.x)": gain * xb, "v(xdut.xiref.xb)": xb})
    write_supply(folder, idd)


def make_cases():
    write_loop(CASES / "loop_peak_low", loop_gain(1e4))
    write_loop(CASES / "loop_peak_high", loop_gain(1e9))


# KNOWN ANSWERS

@pytest.mark.parametrize("case", ["loop_peak_low", "loop_peak_high"])
def test_known_answer(case):
    result = run_meas("loop", CASES / case)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == (pytest.approx({"idd_ma": 14.0, "loop_gain_max": 0.6}, abs=1e-6), [])


def test_band_edges_count():
    gain = np.full(FREQUENCY.shape, 0.3 + 0j)
    gain[FREQUENCY == 1e3] = 0.7
    assert loop.loop_gain_max(FREQUENCY, gain * 2, np.full(FREQUENCY.shape, 2 + 0j)) == pytest.approx(0.7)
    gain[FREQUENCY == 1e3] = 0.3
    gain[np.argmin(np.abs(FREQUENCY - 10e9))] = 0.8
    assert loop.loop_gain_max(FREQUENCY, gain * 2, np.full(FREQUENCY.shape, 2 + 0j)) == pytest.approx(0.8)


# SUPPLY GUARD

def test_dead_supply_prints_no_figure(tmp_path):
    write_loop(tmp_path, loop_gain(1e6), idd=0.0)
    assert_no_figure(run_meas("loop", tmp_path))


# BAD INPUT

@pytest.mark.parametrize("low, high", [(1e4, 25e9), (100, 5e9)])
def test_band_must_be_covered(tmp_path, low, high):
    inside = (FREQUENCY >= low * 0.999) & (FREQUENCY <= high * 1.001)
    write_loop(tmp_path, loop_gain(1e6)[inside], FREQUENCY[inside])
    assert run_meas("loop", tmp_path).returncode != 0


def test_node_names_must_match(tmp_path):
    write_loop(tmp_path, loop_gain(1e6))
    path = tmp_path / "loop.dat"
    path.write_text(path.read_text().replace("v(xdut.xiref.xb)", "v(xdut.xiref.y)"))
    assert run_meas("loop", tmp_path).returncode != 0


def test_real_vector_is_refused(tmp_path):
    write_wrdata(tmp_path / "loop.dat", ("frequency", FREQUENCY),
                 {"v(xdut.xiref.x)": np.full(FREQUENCY.shape, 0.5), "v(xdut.xiref.xb)": np.ones(FREQUENCY.shape)})
    write_supply(tmp_path, 14e-3)
    assert run_meas("loop", tmp_path).returncode != 0


if __name__ == "__main__":
    make_cases()
