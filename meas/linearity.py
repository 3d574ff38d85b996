import numpy as np

from common import (
    SAMPLES_PER_PERIOD, TONE_HZ, Table, available_power, dbm, increasing, load_power,
    print_figures, read_supply, resample, run_folder, supply_problem, tone_amplitude,
)

SETTLE_PERIODS = 24  # at least, of every level before its window
WINDOW_PERIODS = 16  # at the end of every level
# Within the window's two halves, the tone may differ by this much before a level counts as unsettled.
DRIFT_DB = 0.02

COMPRESSION_DB = 1.0
# The first level stands for the small-signal gain only this far below the compression point.
REFERENCE_MARGIN_DB = 20.0
# Harmonics are read where HD2 still rises 1 dB and HD3 2 dB for every dB of input.
HD_LEVEL_DBM = -50.0


# STAIRCASE

def staircase(time, level):
    """(level in dBm, first time, last time) for every step of the input, in order."""
    changes = np.flatnonzero(np.abs(np.diff(level)) > 1e-3) + 1
    firsts = np.concatenate([[0], changes])
    lasts = np.concatenate([changes - 1, [len(time) - 1]])
    steps = [(float(level[first]), time[first], time[last]) for first, last in zip(firsts, lasts)]

    levels = [step[0] for step in steps]
    if len(steps) < 3 or np.any(np.diff(levels) <= 0):
        raise ValueError(f"input levels {levels} dBm do not rise in three steps or more")
    return steps


# TONE AND HARMONICS

def harmonic(time, values, start, order, periods=WINDOW_PERIODS):
    """Peak amplitude of harmonic ORDER over whole tone periods from start."""
    # Stretching the time axis by the order brings the harmonic down to the tone's frequency, so the
    # common resampler and fit serve every order, and the step check covers the harmonic's period.
    samples = order * periods * SAMPLES_PER_PERIOD
    return tone_amplitude(resample(order * time, values, order * start, samples))


def drift_db(time, output, start):
    half = WINDOW_PERIODS // 2
    early = harmonic(time, output, start, 1, half)
    late = harmonic(time, output, start + half / TONE_HZ, 1, half)
    return 20 * np.log10(late / early)


def measure(time, output, source, steps):
    """Input power in dBm, gain in dB and output harmonics in dBc, one row for each level."""
    rows = []
    for level, first, last in steps:
        start = last - WINDOW_PERIODS / TONE_HZ
        if start - first < SETTLE_PERIODS / TONE_HZ:
            raise ValueError(f"the {level:g} dBm level holds {(last - first) * TONE_HZ:.1f} tone periods, "
                             f"{SETTLE_PERIODS + WINDOW_PERIODS} needed")
        drift = drift_db(time, output, start)
        if abs(drift) > DRIFT_DB:
            raise ValueError(f"the output moves {drift:.3f} dB within the {level:g} dBm window, so the level has not settled")

        source_peak = harmonic(time, source, start, 1)
        fundamental, second, third = (harmonic(time, output, start, order) for order in (1, 2, 3))
        rows.append((
            float(dbm(available_power(source_peak))),
            10 * np.log10(load_power(fundamental) / available_power(source_peak)),
            20 * np.log10(second / fundamental),
            20 * np.log10(third / fundamental),
        ))
    return np.array(rows)


# COMPRESSION

def compression_point(input_dbm, gain_db):
    """Input power in dBm where the gain first falls COMPRESSION_DB below that of the first level."""
    drop = gain_db[0] - gain_db
    beyond = np.flatnonzero(drop >= COMPRESSION_DB)
    if beyond.size == 0:
        raise ValueError(f"the gain falls {drop.max():.3f} dB at most up to {input_dbm[-1]:.2f} dBm, "
                         f"short of {COMPRESSION_DB:g} dB compression")

    above = beyond[0]
    below = above - 1
    fraction = (COMPRESSION_DB - drop[below]) / (drop[above] - drop[below])
    point = input_dbm[below] + fraction * (input_dbm[above] - input_dbm[below])
    if point - input_dbm[0] < REFERENCE_MARGIN_DB:
        raise ValueError(f"the first level, {input_dbm[0]:.2f} dBm, lies less than {REFERENCE_MARGIN_DB:g} dB "
                         f"below the compression point at {point:.2f} dBm")
    return point


def main(argv=None):
    folder = run_folder(argv)
    idd = read_supply(folder)
    table = Table(folder / "linearity.dat")
    time = increasing(table.real("time"), table.path)
    output = table.real("v(rfout)")
    source = table.real("v(src)")
    steps = staircase(time, table.real("v(level)"))

    hd_steps = [index for index, step in enumerate(steps) if abs(step[0] - HD_LEVEL_DBM) < 1e-3]
    if not hd_steps:
        raise ValueError(f"{table.path}: no input level at {HD_LEVEL_DBM:g} dBm for the harmonics")

    problem = supply_problem(idd)
    if problem:
        print(problem)
        return

    # Gain and harmonics
    rows = measure(time, output, source, steps)
    input_dbm, gain_db, hd2_dbc, hd3_dbc = rows.T
    p1db_in = compression_point(input_dbm, gain_db)
    hd = hd_steps[0]

    print_figures(
        idd_ma=idd * 1e3,
        gain_small_db=gain_db[0],
        p1db_in_dbm=p1db_in,
        p1db_out_dbm=p1db_in + gain_db[0] - COMPRESSION_DB,
        hd2_dbc=hd2_dbc[hd],
        hd3_dbc=hd3_dbc[hd],
    )


if __name__ == "__main__":
    main()
