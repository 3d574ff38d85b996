import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

CODES = range(32)
Z0_OHM = 50.0

# SUPPLY GUARD

IDD_BUDGET = 13.3e-3  # the whole IP
# A reference stuck at zero current or a failed operating point lands outside this window.
IDD_WINDOW = (0.5, 1.5)  # times the bench's budget

# TONE

TONE_HZ = 2.44e9
SAMPLES_PER_PERIOD = 64
# Coarser records are refused because linear interpolation reads a tone up to 0.06 dB low at 16 steps a period.
MIN_STEPS_PER_PERIOD = 16

# SPICE NUMBERS

SCALE_FACTORS = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


# COMMAND LINE AND ENVIRONMENT

def spice_number(text):
    """Value of a SPICE number such as 1u, 100u, 2.5meg or 1e-6."""
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, scale = match.groups()
    return float(mantissa) * SCALE_FACTORS.get(scale, 1.0)


def env_number(name):
    text = os.environ.get(name)
    if not text:
        raise SystemExit(f"{name} is not set")
    return spice_number(text)


def run_folder(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 1:
        raise SystemExit("usage: NAME.py [FOLDER]")
    return folder_or_signoff_dir(args[0] if args else None)


def folder_or_signoff_dir(folder):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: give FOLDER or set SIGNOFF_DIR")
    return Path(folder)


# WRDATA FILES

class Table:
    """Vectors of one ngspice wrdata file, looked up by name."""

    def __init__(self, path):
        self.path = Path(path)
        lines = self.path.read_text().splitlines()
        if len(lines) < 2:
            raise ValueError(f"{self.path}: no data")
        names = lines[0].split()
        values = np.loadtxt(lines[1:], ndmin=2)
        if not names or values.shape[0] == 0 or values.shape[1] != len(names):
            raise ValueError(f"{self.path}: header names {len(names)} columns, data has shape {values.shape}")
        if not np.isfinite(values).all():
            raise ValueError(f"{self.path}: non-finite value")
        self.values = values
        self.scale = names[0].lower()

        # A complex vector is written as two columns under one name.
        self.columns = {}
        for index, name in enumerate(names[1:], start=1):
            self.columns.setdefault(name.lower(), []).append(index)

    def __len__(self):
        return self.values.shape[0]

    def _columns(self, name):
        columns = self.columns.get(name.lower())
        if columns is None:
            raise KeyError(f"{self.path}: no vector {name!r} among {sorted(self.columns)}")
        if len(columns) > 2:
            raise ValueError(f"{self.path}: vector {name!r} written {len(columns)} times")
        return columns

    def real(self, name):
        # The first column is the plot's scale, which is unrelated in an operating-point plot.
        if name.lower() not in self.columns and name.lower() == self.scale:
            return self.values[:, 0]
        columns = self._columns(name)
        if len(columns) == 2 and np.any(self.values[:, columns[1]] != 0):
            raise ValueError(f"{self.path}: vector {name!r} is complex")
        return self.values[:, columns[0]]

    def complex(self, name):
        columns = self._columns(name)
        if len(columns) != 2:
            raise ValueError(f"{self.path}: vector {name!r} is not complex")
        return self.values[:, columns[0]] + 1j * self.values[:, columns[1]]

    def scalar(self, name):
        # A length-one vector is repeated on every row of the scale.
        values = self.real(name)
        if np.ptp(values) != 0:
            raise ValueError(f"{self.path}: vector {name!r} is not a single value")
        return float(values[0])


def increasing(values, what, minimum=2):
    if len(values) < minimum:
        raise ValueError(f"{what}: {len(values)} points, at least {minimum} needed")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{what}: not strictly increasing")
    return values


def covers(frequency, low, high, what):
    # Allow for the last digit of a logarithmic sweep's end points.
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"{what}: {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")


def read_two_ports(folder, prefix, codes=CODES):
    """One skrf.Network per gain code, from PREFIX_<code>.dat, in the order of codes."""
    networks = []
    for code in codes:
        table = Table(Path(folder) / f"{prefix}_{code}.dat")
        frequency = increasing(table.real("frequency"), table.path)
        s = np.empty((len(table), 2, 2), dtype=complex)
        for row, column in np.ndindex(2, 2):
            s[:, row, column] = table.complex(f"S_{row + 1}_{column + 1}")
        networks.append(skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0_OHM))

    if any(not np.array_equal(network.f, networks[0].f) for network in networks):
        raise ValueError(f"{folder}: the {prefix} files do not share one frequency list")
    return networks


# SUPPLY

def read_supply(folder):
    return Table(Path(folder) / "supply.dat").scalar("idd")


def supply_problem(idd, budget=IDD_BUDGET):
    """Sentence saying why the operating point is not trusted, or None."""
    if not budget > 0:
        raise ValueError(f"supply budget {budget} A is not positive")
    low, high = (share * budget for share in IDD_WINDOW)
    if low <= idd <= high:
        return None
    return f"supply current {idd * 1e3:.2f} mA lies outside {low * 1e3:.2f} to {high * 1e3:.2f} mA, so no figure is printed"


# TONE HELPERS

def tone_start(time, source):
    """Time of the last sample before the source first exceeds 1% of its peak."""
    peak = np.max(np.abs(source))
    if peak == 0:
        raise ValueError("the source never starts")
    first = np.argmax(np.abs(source) > 0.01 * peak)
    return time[max(first - 1, 0)]


def resample(time, values, start, samples, check_steps=True):
    """Values on a uniform grid of SAMPLES_PER_PERIOD points per tone period from start."""
    step = 1 / (SAMPLES_PER_PERIOD * TONE_HZ)
    stop = start + samples * step
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")

    if check_steps:
        first = np.searchsorted(time, start, side="right") - 1
        last = np.searchsorted(time, stop)
        widest = np.max(np.diff(time[first:last + 1]))
        if widest > 1 / (MIN_STEPS_PER_PERIOD * TONE_HZ):
            raise ValueError(f"time step {widest:.3g} s is too coarse for the tone")

    return np.interp(start + step * np.arange(samples), time, values)


def tone_amplitude(samples):
    """Peak amplitude of a least-squares fit of the tone to samples over whole periods."""
    if len(samples) % SAMPLES_PER_PERIOD:
        raise ValueError("the fit needs a whole number of tone periods")
    phase = 2 * np.pi * np.arange(len(samples)) / SAMPLES_PER_PERIOD
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(cosine, sine)


def available_power(source_peak):
    return source_peak ** 2 / (8 * Z0_OHM)


def load_power(peak):
    return peak ** 2 / (2 * Z0_OHM)


def dbm(power):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(power) / 1e-3)


# OUTPUT

def print_figures(**figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
