import numpy as np
import pytest

from conftest import CASES, assert_no_figure, figures, run_meas, write_wrdata

import startup

# Resistor copy readings (ohm, deg C). At tt the reference equation gives 99.95 uA, and at ss_lowrc_hot
# it gives 137.11 uA, 37% above the tt value.
TT_RESISTOR = (574.0, 27.0)
LOWRC_HOT_RESISTOR = (499.29, 85.0)
PROBE_CURRENT = 100e-6

# Corner points (us, uA) of piecewise-linear traces, and the resistor reading of each
TRACES = {
    # Overshoot leaves the 99 to 101 uA band for the last time at 2.5 + 0.5 * (103 - 101) / (103 - 100.5) = 2.9 us.
    "startup_overshoot": ([(0, 0), (1, 0), (1.5, 60), (2, 99.5), (2.5, 103), (3, 100.5), (3.5, 100), (20, 100)], TT_RESISTOR),
    # Undershoot enters the band for good at 2 + 0.4 * (99 - 97) / (99.6 - 97) = 2.307692 us.
    "startup_undershoot": ([(0, 0), (1, 0), (1.2, 150), (2, 97), (2.4, 99.6), (3, 100.3), (4, 100), (20, 100)], TT_RESISTOR),
    "startup_flat_zero": ([(0, 0), (20, 0)], TT_RESISTOR),
    "startup_low": ([(0, 0), (1, 0), (2, 40), (20, 40)], TT_RESISTOR),
    "startup_high": ([(0, 0), (1, 0), (2, 140), (20, 140)], TT_RESISTOR),
    # Still creeping 1.2% at 19 us
    "startup_unsettled": ([(0, 0), (1, 0), (2, 95), (19, 98.8), (19.5, 100), (20, 100)], TT_RESISTOR),
    # Settled at 3 us, long before a 100 us ramp ends
    "startup_early": ([(0, 0), (2, 100), (3, 100.5), (150, 100)], TT_RESISTOR),
    # Leaves the 135.135 to 137.865 uA band for the last time at 2 + 0.5 * (140 - 137.865) / (140 - 136.5) = 2.305 us.
    "startup_lowrc_hot": ([(0, 0), (1, 0), (1.5, 90), (2, 140), (2.5, 136.5), (20, 136.5)], LOWRC_HOT_RESISTOR),
    # The same trace against the tt resistor: 37% above what the equation gives
    "startup_lowrc_hot_tt_resistor": ([(0, 0), (1, 0), (1.5, 90), (2, 140), (2.5, 136.5), (20, 136.5)], TT_RESISTOR),
}


# CASE GENERATOR

def resistor_vectors(resistance, temperature):
    return {"vres": [resistance * PROBE_CURRENT], "ires": [PROBE_CURRENT], "temp_c": [temperature]}


def write_trace(folder, corners, resistor):
    corner_time, corner_iref = np.array(corners, dtype=float).T
    time = np.union1d(corner_time, np.round(np.linspace(0, corner_time[-1], 101), 6))
    iref = np.interp(time, corner_time, corner_iref)
    write_wrdata(folder / "startup.dat", ("time", time * 1e-6), {"iref": iref * 1e-6, **resistor_vectors(*resistor)})


def make_cases():
    for name, (corners, resistor) in TRACES.items():
        write_trace(CASES / name, corners, resistor)


def settle_us(case, ramp):
    result = run_meas("startup", CASES / case, SIGNOFF_RAMP=ramp)
    assert result.returncode == 0, result.stderr
    values, sentences = figures(result.stdout)
    assert sentences == []
    assert list(values) == ["iref_ratio", "settle_us"]
    return values["settle_us"]


# KNOWN ANSWERS

@pytest.mark.parametrize("case, ramp, expected", [
    ("startup_overshoot", "1u", 1.9),
    ("startup_overshoot", "2u", 0.9),
    ("startup_early", "100u", 0.0),
    ("startup_undershoot", "1u", 1.307692),
    ("startup_undershoot", "1000n", 1.307692),
    ("startup_lowrc_hot", "1u", 1.305),
])
def test_known_settle_time(case, ramp, expected):
    assert settle_us(case, ramp) == pytest.approx(expected, abs=1e-5)


def test_final_value_is_time_weighted():
    # Sparse samples at 100 uA and a dense cluster at 101 uA share the last 2% equally in time.
    time = np.concatenate([np.linspace(0, 19.6, 99), [19.8], np.linspace(19.8 + 1e-3, 20, 50)])
    iref = np.where(time > 19.8, 101.0, 100.0)
    assert startup.final_value(time, iref) == pytest.approx(100.5, abs=0.01)


def test_equation_follows_temperature_over_resistance():
    assert startup.expected_current(*TT_RESISTOR) == pytest.approx(99.95e-6, abs=0.01e-6)
    assert startup.expected_current(*LOWRC_HOT_RESISTOR) == pytest.approx(137.11e-6, abs=0.01e-6)


def test_ratio_printed():
    values, _ = figures(run_meas("startup", CASES / "startup_lowrc_hot", SIGNOFF_RAMP="1u").stdout)
    assert values["iref_ratio"] == pytest.approx(136.5 / 137.107, abs=1e-4)


# GUARDS

@pytest.mark.parametrize("case", ["startup_flat_zero", "startup_low", "startup_high", "startup_unsettled",
                                  "startup_lowrc_hot_tt_resistor"])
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


# BAD RESISTOR READING

def write_with_resistor(folder, resistor_vectors):
    corners, _ = TRACES["startup_overshoot"]
    corner_time, corner_iref = np.array(corners, dtype=float).T
    time = np.linspace(0, 20, 101)
    vectors = {"iref": np.interp(time, corner_time, corner_iref) * 1e-6, **resistor_vectors}
    write_wrdata(folder / "startup.dat", ("time", time * 1e-6), vectors)


@pytest.mark.parametrize("left_out", ["vres", "ires", "temp_c"])
def test_missing_resistor_reading_fails(tmp_path, left_out):
    vectors = resistor_vectors(*TT_RESISTOR)
    del vectors[left_out]
    write_with_resistor(tmp_path, vectors)
    assert run_meas("startup", tmp_path, SIGNOFF_RAMP="1u").returncode != 0


def test_unparsable_resistor_reading_fails(tmp_path):
    write_with_resistor(tmp_path, resistor_vectors(*TT_RESISTOR))
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    fields = lines[20].split()
    fields[2] = "0.0574ohm"
    lines[20] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run_meas("startup", tmp_path, SIGNOFF_RAMP="1u").returncode != 0


@pytest.mark.parametrize("vres, ires, temperature", [
    (0.0574, 0.0, 27.0),  # no probe current
    (-0.0574, 100e-6, 27.0),  # resistor the wrong way round
    (1e-3, 100e-6, 27.0),  # 10 ohm, a short
    (0.0574, 100e-6, 300.0),  # temperature not in C
])
def test_implausible_resistor_reading_fails(tmp_path, vres, ires, temperature):
    write_with_resistor(tmp_path, {"vres": [vres], "ires": [ires], "temp_c": [temperature]})
    assert run_meas("startup", tmp_path, SIGNOFF_RAMP="1u").returncode != 0


if __name__ == "__main__":
    make_cases()
