import numpy as np
import pytest

from conftest import figures, run_meas, write_wrdata

import tran_codes

TONE_HZ = 2.44e9
SOURCE_PEAK = 6.3e-3
TONE_START = 10e-9
DWELL = 40e-9
EDGES = TONE_START + DWELL * np.arange(1, 32)  # edge n steps code n - 1 to n
RECORD_END = EDGES[-1] + DWELL


# RECORD GENERATOR

def staircase_db(code):
    # 0.4 dB a step, except 17 to 18 which falls by 0.3 dB
    return 1.5 + 0.4 * code - 0.7 * (code >= 18)


def smooth_step(time, at, width):
    return np.clip((time - at) / width + 0.5, 0, 1)


def tran_codes_record(path, seed=3):
    rng = np.random.default_rng(seed)
    mean_step = 1 / (20 * TONE_HZ)
    steps = mean_step * rng.uniform(0.8, 1.2, int(1.1 * RECORD_END / mean_step))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = np.append(time[time < RECORD_END], RECORD_END)

    # Bits with 100 ps edges, each 15 ps later than the one below, so edges that turn several bits pass through stray codes
    bits = {}
    for bit in range(5):
        level = np.zeros_like(time)
        for code, edge in enumerate(EDGES, start=1):
            change = ((code >> bit) & 1) - (((code - 1) >> bit) & 1)
            level += change * smooth_step(time, edge + 15e-12 * bit, 100e-12)
        bits[f"v(b{bit})"] = level

    # Output moves to each new level over 10 ns after the edge
    peak = SOURCE_PEAK / 2 * 10 ** (staircase_db(np.arange(32)) / 20)
    amplitude = np.full_like(time, peak[0])
    for code, edge in enumerate(EDGES, start=1):
        amplitude += (peak[code] - peak[code - 1]) * np.clip((time - edge) / 10e-9, 0, 1)

    on = time > TONE_START
    phase = 2 * np.pi * TONE_HZ * (time - TONE_START)
    source = np.where(on, SOURCE_PEAK * np.sin(phase), 0.0)
    output = 0.9 + np.where(on, amplitude * np.sin(phase - 0.7), 0.0)

    write_wrdata(path, ("time", time), {"v(rfout)": output, "v(src)": source, **bits})
    return path


def code_trace(codes_and_ns):
    """Time in 10 ps steps and the code at each sample, from (code, ns) pairs."""
    code = np.concatenate([np.full(round(ns * 100), value) for value, ns in codes_and_ns])
    return np.arange(len(code)) * 10e-12, code


# KNOWN ANSWERS

def test_known_staircase(tmp_path):
    tran_codes_record(tmp_path / "tran_codes.dat")
    result = run_meas("tran_codes", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"step_min_db": -0.3, "gain_db_code0": 1.5, "gain_db_code31": 13.2}
    assert figures(result.stdout) == (pytest.approx(expected, abs=0.005), [])


def test_segments_skip_stray_codes():
    plan = [(0, 50)]
    for code in range(1, 32):
        plan += [(code ^ 16, 0.05), (code, 40)]
    time, code = code_trace(plan)
    runs = tran_codes.segments(time, code, start=10e-9)
    assert [run[0] for run in runs] == list(range(32))
    assert runs[0][1] == pytest.approx(10e-9)
    assert runs[0][2] == pytest.approx(50e-9)
    assert runs[1][1] == pytest.approx(50.05e-9)
    assert runs[-1][2] == pytest.approx(time[-1])


# BAD INPUT

@pytest.mark.parametrize("order", [
    [*range(5), 6, 5, *range(7, 32)],
    [*range(12), *range(13, 32)],
    [*range(32), 30],
    [*range(31, -1, -1)],
])
def test_codes_out_of_order(order):
    time, code = code_trace([(value, 40) for value in order])
    with pytest.raises(ValueError):
        tran_codes.segments(time, code, start=0.0)


def test_short_dwell():
    # 25 ns of settling leaves 19 whole periods
    time = np.arange(0, 33.0e-9, 10e-12)
    tone = np.sin(2 * np.pi * TONE_HZ * time)
    with pytest.raises(ValueError):
        tran_codes.tone_gains(time, tone, tone, [(0, 0.0, time[-1])])


def test_missing_bit(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    write_wrdata(tmp_path / "tran_codes.dat", ("time", time),
                 {"v(rfout)": time, "v(src)": time, **{f"v(b{bit})": time for bit in (0, 1, 2, 4)}})
    assert run_meas("tran_codes", tmp_path).returncode != 0
