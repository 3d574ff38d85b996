import numpy as np
import pytest

from conftest import assert_no_figure, figures, run_meas, write_wrdata

import tran

TONE_HZ = 2.44e9
SOURCE_PEAK = 6.3e-3
TONE_START = 350e-9
RECORD_END = 560e-9


# RECORD GENERATOR

def peak_of(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def tran_record(path, gain_db=12.0, start=TONE_START, end=RECORD_END, lines_off=(), lines_on=(), seed=1):
    """Write tran.dat with a tone from start; lines_off and lines_on are (Hz, dBm) lines before and after it."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / (32 * TONE_HZ)
    steps = mean_step * rng.uniform(0.7, 1.3, int(1.1 * end / mean_step))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = np.append(time[time < end], end)

    on = time > start
    phase = 2 * np.pi * TONE_HZ * (time - start)
    source = np.where(on, SOURCE_PEAK * np.sin(phase), 0.0)

    # Output settles within a few ns of the tone start, carries a DC level and a second harmonic at -45 dBm.
    peak = SOURCE_PEAK / 2 * 10 ** (gain_db / 20)
    envelope = np.where(on, 1 - np.exp(-(time - start) / 3e-9), 0.0)
    output = 0.9 + envelope * (peak * np.sin(phase - 1.1) + peak_of(-45) * np.sin(2 * phase + 0.3))
    for frequency, dbm in lines_off:
        output += np.where(on, 0.0, peak_of(dbm) * np.sin(2 * np.pi * frequency * time))
    for frequency, dbm in lines_on:
        output += np.where(on, peak_of(dbm) * np.sin(2 * np.pi * frequency * time), 0.0)

    write_wrdata(path, ("time", time), {"v(rfout)": output, "v(src)": source})
    return path


def run_direct(folder, capsys):
    tran.main([folder])
    return figures(capsys.readouterr().out)


# KNOWN ANSWERS

def test_known_gain(tmp_path):
    tran_record(tmp_path / "tran.dat", gain_db=12.0)
    result = run_meas("tran", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == (pytest.approx({"gain_db": 12.0}, abs=0.01), [])


def test_known_loss(tmp_path, capsys):
    tran_record(tmp_path / "tran.dat", gain_db=-3.0, seed=2)
    assert run_direct(tmp_path, capsys) == (pytest.approx({"gain_db": -3.0}, abs=0.01), [])


def test_flat_top_reads_true_level():
    time = np.arange(300 * 64) / (64 * TONE_HZ)
    samples = 0.25 + peak_of(-62.0) * np.cos(2 * np.pi * 1.1017e9 * time)
    frequency, level = tran.worst_line(samples, skip_harmonics=False)
    assert frequency == pytest.approx(1.1017e9, abs=5e6)
    assert level == pytest.approx(-62.0, abs=0.1)


# SPURS

@pytest.mark.parametrize("window, dbm", [("tone-off", -60), ("tone-off", -67), ("tone", -60), ("tone", -67)])
def test_spur_prints_no_figure(tmp_path, window, dbm):
    if window == "tone-off":
        tran_record(tmp_path / "tran.dat", lines_off=[(1.1017e9, dbm)])
    else:
        tran_record(tmp_path / "tran.dat", lines_on=[(3.1e9, dbm)])
    sentence = assert_no_figure(run_meas("tran", tmp_path))
    assert f"in the {window} window" in sentence
    assert f"{dbm:.0f}." in sentence


@pytest.mark.parametrize("lines_off, lines_on", [([(1.1017e9, -73)], []), ([], [(3.1e9, -73)])])
def test_spur_below_limit_passes(tmp_path, capsys, lines_off, lines_on):
    tran_record(tmp_path / "tran.dat", lines_off=lines_off, lines_on=lines_on)
    assert run_direct(tmp_path, capsys) == (pytest.approx({"gain_db": 12.0}, abs=0.01), [])


def test_tone_in_quiet_window_fails(tmp_path):
    # The tone's own frequency is only excused once the tone has started.
    tran_record(tmp_path / "tran.dat", lines_off=[(TONE_HZ, -60)])
    assert "tone-off" in assert_no_figure(run_meas("tran", tmp_path))


# BAD INPUT

def test_quiet_window_must_be_recorded(tmp_path, capsys):
    tran_record(tmp_path / "tran.dat", start=250e-9, end=460e-9)
    with pytest.raises(ValueError):
        run_direct(tmp_path, capsys)


def test_tone_window_must_follow_settling(tmp_path, capsys):
    tran_record(tmp_path / "tran.dat", end=TONE_START + 150e-9)
    with pytest.raises(ValueError):
        run_direct(tmp_path, capsys)


def test_silent_source(tmp_path, capsys):
    path = tran_record(tmp_path / "tran.dat", start=2 * RECORD_END)
    with pytest.raises(ValueError):
        run_direct(path.parent, capsys)


def test_missing_vector(tmp_path):
    path = tran_record(tmp_path / "tran.dat")
    path.write_text(path.read_text().replace("v(src)", "v(in)", 1))
    assert run_meas("tran", tmp_path).returncode != 0
