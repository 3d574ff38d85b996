import shutil

import numpy as np
import pytest

from conftest import CASES, assert_no_figure, figures, run_meas, write_supply, write_two_ports

import sp
from common import read_two_ports

FREQUENCY = np.array([2.40e9, 2.44e9, 2.48e9])
CODE = np.arange(32)[:, None]

# Every figure of the rising and falling cases, worked by hand from make_cases
EXPECTED = {
    "idd_ma": 12.0,
    "gain_max_db": 12.5,
    "gain_range_db": 15.5,
    "step_min_db": -0.1,
    "phase_spread_deg": 5.0,
    "s11_max_db": -14.9,
    "s22_max_db": -15.0,
}


# CASE GENERATOR

def two_port(gain_db, phase_deg, s11_db, s22_db):
    s = np.empty(gain_db.shape + (2, 2), dtype=complex)
    s[..., 0, 0] = 10 ** (s11_db / 20) * np.exp(0.3j)
    s[..., 1, 0] = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    s[..., 0, 1] = 0.01 * np.exp(-0.7j)
    s[..., 1, 1] = 10 ** (s22_db / 20) * np.exp(-1.1j)
    return s


def make_cases():
    # The weight grows along frequency in the rising case and falls in the other.
    for name, weight in [("sp_rising", np.array([0, 1, 2])), ("sp_falling", np.array([2, 1, 0]))]:
        gain_db = -3 - 0.4 * weight + CODE * (0.5 + 0.1 * weight) - 0.8 * ((weight == 2) & (CODE >= 20))
        phase_deg = 40 + (1 + 2 * weight) * ((7 * CODE) % 32) / 31
        s11_db = -20 + 0.1 * CODE + weight
        s22_db = -15 - 0.1 * CODE - weight
        write_two_ports(CASES / name, "sp", FREQUENCY, two_port(gain_db, phase_deg, s11_db, s22_db))
        write_supply(CASES / name, 12e-3)

    # A VGA1 stage: 4 codes, the last step small at the top of the band
    code, weight = np.arange(4)[:, None], np.array([0, 1, 2])
    gain_db = 1.0 * code + 0.2 * weight - 0.7 * ((code == 3) & (weight == 2))
    phase_deg = 10 + code * (1 + weight)
    write_two_ports(CASES / "sp_stage4", "sp", FREQUENCY,
                    two_port(gain_db, phase_deg, -20 + 0.1 * code + weight, -15 - 0.1 * code - weight))
    write_supply(CASES / "sp_stage4", 2.9e-3)

    # A VGA2 stage: 8 codes either side of 180 degrees, code 5 low in the middle of the band
    code = np.arange(8)[:, None]
    gain_db = 0.5 * code - 0.8 * ((code == 5) & (weight == 1))
    phase_deg = np.where(code % 2 == 0, 179.5, -179.5) + 0 * weight
    write_two_ports(CASES / "sp_stage8", "sp", FREQUENCY, two_port(gain_db, phase_deg, -20 + 0 * gain_db, -20 + 0 * gain_db))
    write_supply(CASES / "sp_stage8", 2.9e-3)

    # Codes sit either side of 180 degrees; code 31 is odd
    flat = np.zeros((32, 3))
    for name, even in [("sp_wrap", 179.5), ("sp_wrap_reverse", -179.5)]:
        phase_deg = np.where(CODE % 2 == 0, even, -even) + flat
        write_two_ports(CASES / name, "sp", FREQUENCY, two_port(0.5 * CODE + flat, phase_deg, flat - 20, flat - 20))
        write_supply(CASES / name, 12e-3)


def copy_case(name, tmp_path):
    return shutil.copytree(CASES / name, tmp_path / name)


# KNOWN ANSWERS

@pytest.mark.parametrize("case", ["sp_rising", "sp_falling"])
def test_known_answer(case):
    result = run_meas("sp", CASES / case)
    assert result.returncode == 0, result.stderr
    values, sentences = figures(result.stdout)
    assert sentences == []
    assert values == pytest.approx(EXPECTED, abs=1e-4)


def test_folder_argument_wins(tmp_path):
    result = run_meas("sp", tmp_path, CASES / "sp_rising")
    assert figures(result.stdout)[0]["gain_max_db"] == pytest.approx(12.5, abs=1e-4)


def test_no_folder_fails():
    assert run_meas("sp", None).returncode != 0


@pytest.mark.parametrize("case", ["sp_wrap", "sp_wrap_reverse"])
def test_phase_across_180_degrees(case):
    figures_32 = sp.figures(read_two_ports(CASES / case, "sp"), range(32), 31)
    assert figures_32["phase_spread_deg"] == pytest.approx(1.0, abs=1e-4)


# STAGE BENCHES

STAGE4 = {"idd_ma": 2.9, "gain_max_db": 2.7, "gain_range_db": 2.3, "step_min_db": 0.3,
          "phase_spread_deg": 9.0, "s11_max_db": -17.7, "s22_max_db": -15.0}
STAGE8 = {"idd_ma": 2.9, "gain_max_db": 3.5, "gain_range_db": 3.5, "step_min_db": -0.3,
          "phase_spread_deg": 1.0, "s11_max_db": -20.0, "s22_max_db": -20.0}


@pytest.mark.parametrize("case, codes, expected", [("sp_stage4", 4, STAGE4), ("sp_stage8", 8, STAGE8)])
def test_stage_known_answer(case, codes, expected):
    result = run_meas("sp", CASES / case, "--codes", codes, "--idd-ma", 3)
    assert result.returncode == 0, result.stderr
    values, sentences = figures(result.stdout)
    assert sentences == []
    assert values == pytest.approx(expected, abs=1e-4)


def test_reference_code_sets_gain_and_phase():
    networks = read_two_ports(CASES / "sp_stage4", "sp", range(4))
    against_0 = sp.figures(networks, range(4), 0)
    assert against_0["gain_max_db"] == pytest.approx(0.0, abs=1e-4)
    assert against_0["phase_spread_deg"] == pytest.approx(9.0, abs=1e-4)

    # An even reference puts the wrapped codes on the other side of 180 degrees
    networks = read_two_ports(CASES / "sp_stage8", "sp", range(8))
    assert sp.figures(networks, range(8), 6)["phase_spread_deg"] == pytest.approx(1.0, abs=1e-4)


def test_stage_on_the_whole_ip_budget_prints_no_figure():
    sentence = assert_no_figure(run_meas("sp", CASES / "sp_stage4", "--codes", 4))
    assert "supply current" in sentence


@pytest.mark.parametrize("args", [
    ["--codes", 8, "--idd-ma", 3],                   # four files for eight codes
    ["--codes", 4, "--reference", 4, "--idd-ma", 3],  # reference outside the codes
    ["--codes", 1, "--idd-ma", 3],
    ["--codes", 4, "--idd-ma", 0],
    ["--codes", "four", "--idd-ma", 3],
])
def test_stage_arguments_that_do_not_fit_fail(args):
    result = run_meas("sp", CASES / "sp_stage4", *args)
    assert result.returncode != 0
    assert figures(result.stdout)[0] == {}


def test_codes_out_of_order_are_refused():
    networks = read_two_ports(CASES / "sp_stage4", "sp", [1, 0, 2, 3])
    with pytest.raises(ValueError):
        sp.figures(networks, [1, 0, 2, 3], 3)


# SUPPLY GUARD

@pytest.mark.parametrize("idd", [0.0, -12e-3, 25e-3])
def test_supply_outside_window_prints_no_figure(tmp_path, idd):
    folder = copy_case("sp_rising", tmp_path)
    write_supply(folder, idd)
    sentence = assert_no_figure(run_meas("sp", folder))
    assert "supply current" in sentence


# BAD INPUT

def test_missing_code_file(tmp_path):
    folder = copy_case("sp_rising", tmp_path)
    (folder / "sp_17.dat").unlink()
    assert run_meas("sp", folder).returncode != 0


def test_missing_supply_file(tmp_path):
    folder = copy_case("sp_rising", tmp_path)
    (folder / "supply.dat").unlink()
    assert run_meas("sp", folder).returncode != 0


@pytest.mark.parametrize("bad", ["1.2.3e-01", "nan", "inf", ""])
def test_garbled_number(tmp_path, bad):
    folder = copy_case("sp_rising", tmp_path)
    path = folder / "sp_5.dat"
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[3] = bad
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_meas("sp", folder)
    assert result.returncode != 0
    assert figures(result.stdout)[0] == {}


def test_missing_column(tmp_path):
    folder = copy_case("sp_rising", tmp_path)
    path = folder / "sp_9.dat"
    path.write_text(path.read_text().replace("S_2_1", "S_3_1"))
    assert run_meas("sp", folder).returncode != 0


def test_frequencies_must_agree(tmp_path):
    folder = copy_case("sp_rising", tmp_path)
    path = folder / "sp_30.dat"
    path.write_text(path.read_text().replace(" 2.44000000e+09", " 2.45000000e+09"))
    with pytest.raises(ValueError):
        read_two_ports(folder, "sp")


if __name__ == "__main__":
    make_cases()
