import shutil

import numpy as np
import pytest
import skrf

from conftest import CASES, assert_no_figure, figures, run_meas, write_supply, write_two_ports

import stab

FREQUENCY = np.array([0.1e9, 2.44e9, 10e9])

# S11, S12, S21, S22 everywhere else: K 16.34, |D| 0.02
BACKGROUND = (0.1, 0.01, 3.0, 0.1)
# K (1 - 0.25 - 0.25 + 0.2025) / 0.4 = 1.75625 with D = -0.45
LOWEST_K = (0.5j, 0.1, 2.0, 0.5j)
# D = 0.72 - 0.01 = 0.71 with K 2.705
LARGEST_DELTA = (0.8, 0.02, 0.5, 0.9)


# CASE GENERATOR

def matrix(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def make_cases():
    for name, flip in [("stab_rising", False), ("stab_falling", True)]:
        s = np.broadcast_to(matrix(*BACKGROUND), (32, 3, 2, 2)).astype(complex)
        s[7, 1] = matrix(*LOWEST_K)
        s[20, 2] = matrix(*LARGEST_DELTA)
        if flip:
            s = s[::-1, ::-1]
        write_two_ports(CASES / name, "stab", FREQUENCY, s)
        write_supply(CASES / name, 13.3e-3)


# KNOWN ANSWERS

@pytest.mark.parametrize("case", ["stab_rising", "stab_falling"])
def test_known_answer(case):
    result = run_meas("stab", CASES / case)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == (
        pytest.approx({"idd_ma": 13.3, "k_min": 1.75625, "delta_max": 0.71}, abs=1e-6), [])


def test_unilateral_match():
    frequency = skrf.Frequency.from_f(FREQUENCY, unit="Hz")
    networks = [skrf.Network(frequency=frequency, s=np.broadcast_to(matrix(0, 0.25, 2.0, 0), (3, 2, 2)))] * 32
    assert stab.figures(networks) == pytest.approx({"k_min": 1.25, "delta_max": 0.5})


def rollet_k(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def test_k_matches_rollet_by_hand():
    # K comes from scikit-rf; Rollet's formula written out here checks it on scattered networks.
    rng = np.random.default_rng(7)
    s = rng.uniform(0.05, 0.9, (32, 3, 2, 2)) * np.exp(2j * np.pi * rng.uniform(size=(32, 3, 2, 2)))
    frequency = skrf.Frequency.from_f(FREQUENCY, unit="Hz")
    networks = [skrf.Network(frequency=frequency, s=code) for code in s]
    assert stab.figures(networks)["k_min"] == pytest.approx(rollet_k(s).min(), rel=1e-12)


# SUPPLY GUARD

def test_dead_supply_prints_no_figure(tmp_path):
    folder = shutil.copytree(CASES / "stab_rising", tmp_path / "stab")
    write_supply(folder, 0.0)
    assert_no_figure(run_meas("stab", folder))


# BAD INPUT

def test_missing_code_file(tmp_path):
    folder = shutil.copytree(CASES / "stab_rising", tmp_path / "stab")
    (folder / "stab_31.dat").unlink()
    assert run_meas("stab", folder).returncode != 0


def test_band_must_reach_100_mhz(tmp_path):
    s = np.broadcast_to(matrix(*BACKGROUND), (32, 3, 2, 2))
    write_two_ports(tmp_path, "stab", np.array([0.2e9, 2.44e9, 10e9]), s)
    write_supply(tmp_path, 13.3e-3)
    assert run_meas("stab", tmp_path).returncode != 0


if __name__ == "__main__":
    make_cases()
