import numpy as np
import pytest

from conftest import CASES, assert_no_figure, figures, run_meas, write_wrdata

import startup

# Corner points (us, uA) of piecewise-linear traces
TRACES = {
    # Overshoot leaves the 99 to 101 uA band for the last time at 2.5 + 0.5 * (103 - 101) / (103 - 100.5) = 2.9 us.
    "startup_overshoot": [(0, 0), (1, 0), (1.5, 60), (2, 99.5), (2.5, 103), (3, 100.5), (3.5, 100), (20, 100)],
    # Undershoot enters the band for good at 2 + 0.4 * (99 - 97) / (99.6 - 97) = 2.307692 us.
    "startup_undershoot": [(0, 0), (1, 0), (1.2, 150), (2, 97), (2.4, 99.6), (3, 100.3), (4, 100), (20, 100)],
    "startup_flat_zero": [(0, 0), (20, 0)],
    "startup_low": [(0, 0), (1, 0), (2, 40), (20, 40)],
    "startup_high": [(0, 0), (1, 0), (2, 140), (20, 140)],
    # Still creeping 1.2% at 19 us
    "startup_unsettled": [(0, 0), (1, 0), (2, 95), (19, 98.8), (19.5, 100), (20, 100)],
    # Settled at 3 us, long before a 100 us ramp ends
    "startup_early": [(0, 0), (2, 100), (3, 100.5), (150, 100)],
}


# CASE GENERATOR

def write_trace(folder, corners):
    corner_time, corner_iref = np.array(corners, dtype=float).T
    time = np.union1d(corner_time, np.round(np.linspace(0, corner_time[-1], 101), 6))
    iref = np.interp(time, corner_time, corner_iref)
    write_wrdata(folder / "startup.dat", ("time", time * 1e-6), {"iref": iref * 1e-6})


def make_cases():
    for name, corners in TRACES.items():
        write_trace(CASES / name, corners)


def settle_us(case, ramp):
    result = run_meas("startup", CASES / case, SIGNOFF_RAMP=ramp)
    assert result.returncode == 0, result.stderr
    values, sentences = figures(result.stdout)
    assert sentences == []
    assert list(values) == ["settle_us"]
    return values["settle_us"]


# KNOWN ANSWERS

@pytest.mark.parametrize("case, ramp, expected", [
    ("startup_overshoot", "1u", 1.9),
    ("startup_overshoot", "2u", 0.9),
    ("startup_early", "100u", 0.0),
    ("startup_undershoot", "1u", 1.307692),
    ("startup_undershoot", "1000n", 1.307692),
])
def test_known_settle_time(case, ramp, expected):
    assert settle_us(case, ramp) == pytest.approx(expected, abs=1e-5)


def test_final_value_is_time_weighted():
    # Sparse samples at 100 uA and a dense cluster at 101 uA share the last 2% equally in time.
    time = np.concatenate([np.linspace(0, 19.6, 99), [19.8], np.linspace(19.8 + 1e-3, 20, 50)])
    iref = np.where(time > 19.8, 101.0, 100.0)
    assert startup.final_value(time, iref) == pytest.approx(100.5, abs=0.01)


# GUARDS

@pytest.mark.parametrize("case", ["startup_flat_zero", "startup_low", "startup_high", "startup_unsettled"])
def test_no_figure(case):
    assert_no_figure(run_meas("startup", CASES / case, SIGNOFF_RAMP="1u"))


# BAD INPUT

def test_ramp_required():
    assert run_meas("startup", CASES / "startup_overshoot").returncode != 0


def test_ramp_must_be_a_number():
    assert run_meas("startup", CASES / "startup_overshoot", SIGNOFF_RAMP="fast").returncode != 0


def test_ramp_must_end_inside_the_record():
    assert run_meas("startup", CASES / "startup_overshoot", SIGNOFF_RAMP="25u").returncode != 0


def test_garbled_file(tmp_path):
    text = (CASES / "startup_overshoot" / "startup.dat").read_text().splitlines()
    text[10] = text[10].replace("e-0", "e-0x", 1)
    (tmp_path / "startup.dat").write_text("\n".join(text) + "\n")
    assert run_meas("startup", tmp_path, SIGNOFF_RAMP="1u").returncode != 0


def test_missing_file(tmp_path):
    assert run_meas("startup", tmp_path, SIGNOFF_RAMP="1u").returncode != 0


if __name__ == "__main__":
    make_cases()
