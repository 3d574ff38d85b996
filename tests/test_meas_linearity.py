import numpy as np
import pytest

from conftest import assert_no_figure, figures, run_meas, write_supply, write_wrdata

import linearity

TONE_HZ = 2.44e9
LEVELS = (-60, -50, -45, -40, -38, -37, -36, -35, -34, -30)
PERIODS = 44  # of every level, as in the bench

# Flat to -40.3 dBm, then 0.25 dB less for every dB more: 1 dB down at -36.3 dBm, between two levels
KNEE_DBM = -40.3
SLOPE = 0.25
P1DB_DBM = KNEE_DBM + 1 / SLOPE


# RECORD GENERATOR

def source_peak(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def compressing(gain_db):
    return lambda dbm: gain_db - SLOPE * max(0.0, dbm - KNEE_DBM)


def hd2(dbm):
    return -29.0 + (dbm + 50)


def hd3(dbm):
    return -58.5 + 2 * (dbm + 50)


def linearity_record(folder, gain=compressing(21.2), levels=LEVELS, periods=PERIODS,
                     steps_per_period=128, settle_periods=0.0, seed=1):
    """Write linearity.dat and supply.dat: a staircase of levels with the gain and harmonics above."""
    rng = np.random.default_rng(seed)
    duration = periods / TONE_HZ
    end = len(levels) * duration
    mean_step = 1 / (steps_per_period * TONE_HZ)
    steps = mean_step * rng.uniform(0.7, 1.3, int(1.2 * end / mean_step))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = np.append(time[time < end], end)

    index = np.minimum((time / duration).astype(int), len(levels) - 1)
    level = np.asarray(levels, dtype=float)[index]
    phase = 2 * np.pi * TONE_HZ * time
    source = source_peak(level) * np.sin(phase)

    peak = source_peak(level) / 2 * 10 ** (np.array([gain(value) for value in levels]) / 20)[index]
    if settle_periods:
        peak *= 1 - 0.2 * np.exp(-(time - index * duration) * TONE_HZ / settle_periods)
    second = 10 ** (np.array([hd2(value) for value in levels]) / 20)[index]
    third = 10 ** (np.array([hd3(value) for value in levels]) / 20)[index]
    output = 0.9 + peak * (np.sin(phase - 1.1) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase - 0.7))

    write_wrdata(folder / "linearity.dat", ("time", time), {"v(rfout)": output, "v(src)": source, "v(level)": level})
    write_supply(folder, 13.3e-3)
    return folder


def expected(gain_db):
    return {
        "idd_ma": 13.3,
        "gain_small_db": gain_db,
        "p1db_in_dbm": P1DB_DBM,
        "p1db_out_dbm": P1DB_DBM + gain_db - 1,
        "hd2_dbc": -29.0,
        "hd3_dbc": -58.5,
    }


def run_direct(folder, capsys):
    linearity.main([folder])
    return figures(capsys.readouterr().out)


def split_harmonics(values):
    """(other figures, harmonics); harmonics read up to 0.03 dB low from interpolation between 3 ps steps."""
    others = {name: value for name, value in values.items() if not name.startswith("hd")}
    return others, {name: value for name, value in values.items() if name.startswith("hd")}


# KNOWN ANSWERS

def test_known_gain(tmp_path):
    result = run_meas("linearity", linearity_record(tmp_path))
    assert result.returncode == 0, result.stderr
    values, sentences = figures(result.stdout)
    others, harmonics = split_harmonics(values)
    others_expected, harmonics_expected = split_harmonics(expected(21.2))
    assert sentences == []
    assert others == pytest.approx(others_expected, abs=0.01)
    assert harmonics == pytest.approx(harmonics_expected, abs=0.05)


def test_known_loss(tmp_path, capsys):
    linearity_record(tmp_path, gain=compressing(-3.0), seed=2)
    values, sentences = run_direct(tmp_path, capsys)
    assert sentences == []
    assert split_harmonics(values)[0] == pytest.approx(split_harmonics(expected(-3.0))[0], abs=0.01)


def test_harmonic_amplitudes():
    # 384 samples a period put every order's resampling grid on the record's own points.
    time = np.arange(20 * 384) / (384 * TONE_HZ)
    phase = 2 * np.pi * TONE_HZ * time
    values = 0.3 + 0.2 * np.cos(phase + 0.4) + 0.01 * np.sin(2 * phase) + 0.002 * np.cos(3 * phase - 1.0)
    amplitudes = [linearity.harmonic(time, values, time[384], order) for order in (1, 2, 3)]
    assert amplitudes == pytest.approx([0.2, 0.01, 0.002], rel=1e-6)


def test_expansion_does_not_move_the_reference(tmp_path, capsys):
    # 0.4 dB of expansion at -45 and -40 dBm; the drop is still taken from the first level.
    def gain(dbm):
        return compressing(15.0)(dbm) + (0.4 if dbm in (-45, -40) else 0.0)

    linearity_record(tmp_path, gain=gain)
    values, _ = run_direct(tmp_path, capsys)
    assert values["gain_small_db"] == pytest.approx(15.0, abs=0.01)
    assert values["p1db_in_dbm"] == pytest.approx(P1DB_DBM, abs=0.01)


@pytest.mark.parametrize("dip_db, p1db_dbm", [(0.5, -38.15), (0.3, P1DB_DBM)])
def test_first_crossing(tmp_path, capsys, dip_db, p1db_dbm):
    # A dip at -38 dBm that recovers: it is the compression point only if it reaches 1 dB (0.575 dB
    # of compression there, so 1.075 dB with 0.5 dB more, crossing at -38.15 dBm).
    def gain(dbm):
        return compressing(15.0)(dbm) - (dip_db if dbm == -38 else 0.0)

    linearity_record(tmp_path, gain=gain)
    values, _ = run_direct(tmp_path, capsys)
    assert values["p1db_in_dbm"] == pytest.approx(p1db_dbm, abs=0.01)


def test_settled_levels_pass(tmp_path, capsys):
    linearity_record(tmp_path, settle_periods=2)
    values, _ = run_direct(tmp_path, capsys)
    assert values["p1db_in_dbm"] == pytest.approx(P1DB_DBM, abs=0.01)


# SUPPLY GUARD

def test_dead_supply_prints_no_figure(tmp_path):
    linearity_record(tmp_path)
    write_supply(tmp_path, 0.0)
    assert_no_figure(run_meas("linearity", tmp_path))


# BAD INPUT

def test_missing_record(tmp_path):
    write_supply(tmp_path, 13.3e-3)
    assert run_meas("linearity", tmp_path).returncode != 0


def test_missing_supply(tmp_path):
    linearity_record(tmp_path)
    (tmp_path / "supply.dat").unlink()
    assert run_meas("linearity", tmp_path).returncode != 0


def test_garbled_line(tmp_path):
    path = linearity_record(tmp_path) / "linearity.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:20] + " x"
    path.write_text("\n".join(lines) + "\n")
    assert run_meas("linearity", tmp_path).returncode != 0


def test_missing_level_vector(tmp_path):
    path = linearity_record(tmp_path) / "linearity.dat"
    path.write_text(path.read_text().replace("v(level)", "v(step)", 1))
    assert run_meas("linearity", tmp_path).returncode != 0


@pytest.mark.parametrize("levels", [LEVELS[::-1], (-60, -50)])
def test_levels_must_rise(tmp_path, capsys, levels):
    linearity_record(tmp_path, levels=levels)
    with pytest.raises(ValueError, match="rise"):
        run_direct(tmp_path, capsys)


def test_harmonic_level_must_be_swept(tmp_path, capsys):
    linearity_record(tmp_path, levels=tuple(level for level in LEVELS if level != -50))
    with pytest.raises(ValueError, match="harmonics"):
        run_direct(tmp_path, capsys)


def test_sweep_must_reach_compression(tmp_path, capsys):
    linearity_record(tmp_path, levels=LEVELS[:-4])
    with pytest.raises(ValueError, match="short of 1 dB"):
        run_direct(tmp_path, capsys)


def test_first_level_must_be_small_signal(tmp_path, capsys):
    linearity_record(tmp_path, levels=LEVELS[1:])
    with pytest.raises(ValueError, match="first level"):
        run_direct(tmp_path, capsys)


def test_short_levels(tmp_path, capsys):
    linearity_record(tmp_path, periods=36)
    with pytest.raises(ValueError, match="tone periods"):
        run_direct(tmp_path, capsys)


def test_unsettled_level(tmp_path, capsys):
    linearity_record(tmp_path, settle_periods=15)
    with pytest.raises(ValueError, match="not settled"):
        run_direct(tmp_path, capsys)


def test_coarse_steps_refused_for_third_harmonic(tmp_path, capsys):
    # Steps of 7 to 13 ps serve the fundamental but are too coarse for its harmonics.
    linearity_record(tmp_path, steps_per_period=41, seed=3)
    with pytest.raises(ValueError, match="too coarse"):
        run_direct(tmp_path, capsys)
