import numpy as np

from common import (
    SAMPLES_PER_PERIOD, TONE_HZ, Table, available_power, dbm, increasing, load_power,
    print_figures, resample, run_folder, tone_amplitude, tone_start,
)

QUIET_WINDOW = 300e-9  # before the tone starts
TONE_PERIODS = 200
TONE_SETTLE = 100e-9
SPUR_LIMIT_DBM = -70.0

# Five-term flat top: a line reads within about 0.02 dB wherever it falls between bins.
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
SKIRT_BINS = 6  # the flat top's main lobe reaches five bins either side


def line_spectrum(samples):
    """Frequency and peak amplitude of every FFT bin of a flat-top windowed record."""
    count = len(samples)
    phase = 2 * np.pi * np.arange(count) / count
    window = sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(FLAT_TOP))

    # Take out the weighted mean first so a DC level cannot leak past the skipped bins.
    centred = samples - np.sum(window * samples) / np.sum(window)
    amplitude = 2 * np.abs(np.fft.rfft(centred * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(count, 1 / (SAMPLES_PER_PERIOD * TONE_HZ))
    return frequency, amplitude


def worst_line(samples, skip_harmonics):
    """Frequency and level in dBm of the strongest line outside DC, and outside the tone's harmonics if asked."""
    frequency, amplitude = line_spectrum(samples)
    bin_width = frequency[1]
    nearest = TONE_HZ * np.round(frequency / TONE_HZ) if skip_harmonics else 0.0
    lines = np.abs(frequency - nearest) > SKIRT_BINS * bin_width
    worst = np.argmax(np.where(lines, amplitude, -1.0))
    return frequency[worst], float(dbm(load_power(amplitude[worst])))


def spur_problem(samples, skip_harmonics, window_name):
    frequency, level = worst_line(samples, skip_harmonics)
    if level <= SPUR_LIMIT_DBM:
        return None
    return (f"a line of {level:.1f} dBm at {frequency / 1e9:.4f} GHz in the {window_name} window "
            f"lies above {SPUR_LIMIT_DBM:.0f} dBm, so no figure is printed")


def gain_db(output, source):
    return 10 * np.log10(load_power(tone_amplitude(output)) / available_power(tone_amplitude(source)))


def main(argv=None):
    folder = run_folder(argv)
    table = Table(folder / "tran.dat")
    time = increasing(table.real("time"), table.path)
    output = table.real("v(rfout)")
    source = table.real("v(src)")

    # Windows
    start = tone_start(time, source)
    quiet_samples = round(QUIET_WINDOW * SAMPLES_PER_PERIOD * TONE_HZ)
    quiet = resample(time, output, start - QUIET_WINDOW, quiet_samples, check_steps=False)
    tone_begin = time[-1] - TONE_PERIODS / TONE_HZ
    if tone_begin < start + TONE_SETTLE:
        raise ValueError(f"{table.path}: the last {TONE_PERIODS} periods begin within {TONE_SETTLE * 1e9:.0f} ns of the tone start")
    tone_samples = TONE_PERIODS * SAMPLES_PER_PERIOD
    tone_output = resample(time, output, tone_begin, tone_samples)
    tone_source = resample(time, source, tone_begin, tone_samples)

    # Spurs
    problem = spur_problem(quiet, False, "tone-off") or spur_problem(tone_output, True, "tone")
    if problem:
        print(problem)
        return

    print_figures(gain_db=gain_db(tone_output, tone_source))


if __name__ == "__main__":
    main()
