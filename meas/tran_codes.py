import math

import numpy as np

from common import (
    CODES, SAMPLES_PER_PERIOD, TONE_HZ, Table, available_power, increasing, load_power,
    print_figures, resample, run_folder, tone_amplitude, tone_start,
)

EDGE_SETTLE = 25e-9
MIN_PERIODS = 20
# Bits that cross the threshold a few picoseconds apart pass through other codes; runs this short are edges.
GLITCH = 1e-9


def codes(table):
    bits = [table.real(f"v(b{bit})") > 0.5 for bit in range(5)]
    return sum(high.astype(int) << bit for bit, high in enumerate(bits))


def segments(time, code, start):
    """(code, begin, end) for every run of one code after start, in order; every code must appear once."""
    changes = np.flatnonzero(np.diff(code)) + 1
    begins = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [len(time) - 1]])
    runs = [(int(code[begin]), max(time[begin], start), time[end]) for begin, end in zip(begins, ends)]
    runs = [run for run in runs if run[2] - run[1] >= GLITCH]

    order = [run[0] for run in runs]
    if order != list(CODES):
        raise ValueError(f"codes run {order} after the tone starts, not 0 to 31 once each")
    return runs


def tone_gains(time, output, source, runs):
    """Output amplitude and gain in dB per run, fitted over whole periods from EDGE_SETTLE after its edge."""
    amplitudes, gains = [], []
    for code, begin, end in runs:
        periods = math.floor((end - begin - EDGE_SETTLE) * TONE_HZ)
        if periods < MIN_PERIODS:
            raise ValueError(f"code {code} holds {periods} whole tone periods after settling, at least {MIN_PERIODS} needed")
        samples = periods * SAMPLES_PER_PERIOD
        amplitude = tone_amplitude(resample(time, output, begin + EDGE_SETTLE, samples))
        source_peak = tone_amplitude(resample(time, source, begin + EDGE_SETTLE, samples))
        amplitudes.append(amplitude)
        gains.append(10 * np.log10(load_power(amplitude) / available_power(source_peak)))
    return np.array(amplitudes), np.array(gains)


def main(argv=None):
    folder = run_folder(argv)
    table = Table(folder / "tran_codes.dat")
    time = increasing(table.real("time"), table.path)
    output = table.real("v(rfout)")
    source = table.real("v(src)")

    # Segments
    start = tone_start(time, source)
    runs = segments(time, codes(table), start)
    amplitudes, gains = tone_gains(time, output, source, runs)
    steps = 20 * np.log10(amplitudes[1:] / amplitudes[:-1])
    print_figures(step_min_db=steps.min(), gain_db_code0=gains[0], gain_db_code31=gains[-1])


if __name__ == "__main__":
    main()
