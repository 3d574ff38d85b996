#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
from common import read_two_ports  # noqa: E402
from sp import figures  # noqa: E402

FREQUENCY = 2.44e9
BAND = (2.40e9, 2.48e9)


def at_frequency(networks):
    """S21 of every code at the band's centre."""
    frequency = networks[0].f
    index = int(np.argmin(np.abs(frequency - FREQUENCY)))
    if abs(frequency[index] - FREQUENCY) > 1e6:
        raise SystemExit(f"compare: no point within 1 MHz of {FREQUENCY / 1e9} GHz")
    return np.array([network.s[index, 1, 0] for network in networks])


def read_run(folder, codes):
    """Two-ports of one run folder; a missing or unreadable file stops the comparison."""
    try:
        return read_two_ports(folder, "sp", codes)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"compare: {folder}: {error}")


# PHASE AGAINST THE REFERENCE CODE, VARIANT LESS REFERENCE

def phase_change(reference, variant, reference_code):
    """Each code's S21 phase against the reference code in the variant, less the same in the
    reference, in degrees over (code, frequency). The ratio is wrapped once, so phases that
    straddle +-180 degrees compare correctly."""
    if len(reference) != len(variant):
        raise SystemExit(f"compare: {len(reference)} codes against {len(variant)}")
    if not np.array_equal(reference[0].f, variant[0].f):
        raise SystemExit("compare: the two runs do not share one frequency list")
    s21 = [np.array([network.s[:, 1, 0] for network in networks]) for networks in (reference, variant)]
    relative = [values / values[reference_code] for values in s21]
    return np.angle(relative[1] / relative[0], deg=True)


def worst(change, codes, frequency, band=BAND):
    """Largest magnitude of a phase change over the band: signed value, code and frequency."""
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise SystemExit(f"compare: fewer than two points within {band[0] / 1e9} to {band[1] / 1e9} GHz")
    window = np.where(inside[np.newaxis, :], np.abs(change), -1.0)
    code, point = np.unravel_index(int(np.argmax(window)), change.shape)
    return float(change[code, point]), codes[code], float(frequency[point])


def corner_folders(folder, corners):
    return [Path(folder) / corner for corner in corners]


# PRINTING

def print_codes(runs, names, codes):
    s21 = [at_frequency(networks) for networks in runs]
    gain = [20 * np.log10(np.abs(values)) for values in s21]
    phase = [np.angle(values / values[-1], deg=True) for values in s21]

    print(f"S21 at {FREQUENCY / 1e9:.2f} GHz, phase against code {codes[-1]}")
    print(f"{'code':>4} " + " ".join(f"{name + ' dB':>14} {name + ' deg':>14}" for name in names) + f" {'change dB':>10} {'change deg':>10}")
    for code in codes:
        row = " ".join(f"{gain[run][code]:14.3f} {phase[run][code]:14.3f}" for run in range(2))
        print(f"{code:4d} {row} {gain[1][code] - gain[0][code]:10.3f} {phase[1][code] - phase[0][code]:10.3f}")

    print(f"\nsteps at {FREQUENCY / 1e9:.2f} GHz (dB)")
    for code in codes[:-1]:
        before, after = (np.diff(values)[code] for values in gain)
        print(f"{code:>2} to {code + 1:<2} {before:9.4f} {after:9.4f}  {100 * (after / before - 1):+6.1f}%")


def print_band(runs, names, codes, more):
    keys = ("gain_max_db", "gain_range_db", "step_min_db", "phase_spread_deg")
    print(f"\nover {BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz")
    results = [figures(networks, codes, codes[-1]) for networks in runs]
    for name in keys:
        before, after = results[0][name], results[1][name]
        print(f"{name:18} {before:9.4f} {after:9.4f}  change {after - before:+.4f}")

    # Each further run's largest phase change against the first view shows what its one change
    # gives back
    if more:
        against = f"deg vs {names[0]}"
        print(f"\n{'run':14} " + " ".join(f"{key:>17}" for key in keys) + f" {against:>17}")
        rows = [(names[0], runs[0]), (names[1], runs[1])]
        for entry in more:
            label, _, folder = entry.partition("=")
            if not folder:
                raise SystemExit(f"compare: --more {entry!r} is not LABEL=FOLDER")
            rows.append((label, read_run(Path(folder), codes)))
        for label, networks in rows:
            values = figures(networks, codes, codes[-1])
            change = worst(phase_change(runs[0], networks, codes[-1]), codes, networks[0].f)[0]
            print(f"{label:14} " + " ".join(f"{values[key]:17.4f}" for key in keys) + f" {change:17.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two views of a stage bench side by side, code by code.")
    parser.add_argument("reference", type=Path, help="run folder of the signed-off view, or its parent with --corners")
    parser.add_argument("variant", type=Path, help="run folder of the design run's view, or its parent with --corners")
    parser.add_argument("--codes", type=int, required=True)
    parser.add_argument("--names", default="signed-off,variant", help="two column names")
    parser.add_argument("--corners", help="corners, with commas between them; the folders then hold one folder for each")
    parser.add_argument("--stage", default="stage", help="name printed on the summary lines")
    parser.add_argument("--target", type=float, help="largest phase change aimed at, deg")
    parser.add_argument("--brief", action="store_true", help="print the phase change at every corner alone")
    parser.add_argument("--more", action="append", default=[], metavar="LABEL=FOLDER",
                        help="further runs at the first corner, printed as one line of band figures each")
    args = parser.parse_args(argv)
    if args.codes < 2:
        parser.error("--codes needs at least 2")
    codes = list(range(args.codes))
    names = args.names.split(",")
    if len(names) != 2:
        parser.error("--names takes two names")
    corners = args.corners.split(",") if args.corners else [None]
    pairs = [(args.reference, args.variant)] if args.corners is None else list(
        zip(corner_folders(args.reference, corners), corner_folders(args.variant, corners)))

    # Every corner is read first, so a missing run stops the comparison before anything is printed
    runs = [[read_run(folder, codes) for folder in pair] for pair in pairs]

    if not args.brief:
        print_codes(runs[0], names, codes)
        print_band(runs[0], names, codes, args.more)
        print()

    # PHASE CHANGE AT EVERY CORNER
    print(f"phase against code {codes[-1]}, {names[1]} less {names[0]}, largest magnitude over "
          f"{BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz")
    print(f"{'stage':6} {'corner':14} {'deg':>8} {'code':>5} {'GHz':>6}")
    found = []
    for corner, (reference, variant) in zip(corners, runs):
        change = phase_change(reference, variant, codes[-1])
        value, code, frequency = worst(change, codes, reference[0].f)
        found.append((abs(value), corner or "-"))
        print(f"{args.stage:6} {corner or '-':14} {value:8.3f} {code:5d} {frequency / 1e9:6.3f}")
    largest, where = max(found)
    verdict = "" if args.target is None else f"; target {args.target} deg {'met' if largest <= args.target else 'missed'}"
    print(f"{args.stage:6} largest {largest:.3f} deg at {where}{verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
