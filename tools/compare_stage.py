#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
from common import read_two_ports  # noqa: E402
from sp import figures  # noqa: E402

FREQUENCY = 2.44e9


def at_frequency(networks):
    """S21 of every code at the band's centre."""
    frequency = networks[0].f
    index = int(np.argmin(np.abs(frequency - FREQUENCY)))
    if abs(frequency[index] - FREQUENCY) > 1e6:
        raise SystemExit(f"compare: no point within 1 MHz of {FREQUENCY / 1e9} GHz")
    return np.array([network.s[index, 1, 0] for network in networks])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Two runs of a stage bench side by side, code by code at 2.44 GHz.")
    parser.add_argument("reference", type=Path, help="run folder of the signed-off view")
    parser.add_argument("variant", type=Path, help="run folder of the design run's view")
    parser.add_argument("--codes", type=int, required=True)
    parser.add_argument("--names", default="signed-off,variant", help="two column names")
    parser.add_argument("--more", action="append", default=[], metavar="LABEL=FOLDER",
                        help="further runs, printed as one line of band figures each")
    args = parser.parse_args(argv)
    codes = list(range(args.codes))
    names = args.names.split(",")

    runs = [read_two_ports(folder, "sp", codes) for folder in (args.reference, args.variant)]
    s21 = [at_frequency(networks) for networks in runs]
    gain = [20 * np.log10(np.abs(values)) for values in s21]
    phase = [np.angle(values / values[-1], deg=True) for values in s21]

    # PER CODE
    print(f"S21 at {FREQUENCY / 1e9:.2f} GHz, phase against code {codes[-1]}")
    print(f"{'code':>4} " + " ".join(f"{name + ' dB':>14} {name + ' deg':>14}" for name in names) + f" {'change dB':>10} {'change deg':>10}")
    for code in codes:
        row = " ".join(f"{gain[run][code]:14.3f} {phase[run][code]:14.3f}" for run in range(2))
        print(f"{code:4d} {row} {gain[1][code] - gain[0][code]:10.3f} {phase[1][code] - phase[0][code]:10.3f}")

    # STEPS
    print(f"\nsteps at {FREQUENCY / 1e9:.2f} GHz (dB)")
    for code in codes[:-1]:
        before, after = (np.diff(values)[code] for values in gain)
        print(f"{code:>2} to {code + 1:<2} {before:9.4f} {after:9.4f}  {100 * (after / before - 1):+6.1f}%")

    # BAND FIGURES
    print("\nover 2.40 to 2.48 GHz")
    results = [figures(networks, codes, codes[-1]) for networks in runs]
    for name in ("gain_max_db", "gain_range_db", "step_min_db", "phase_spread_deg"):
        before, after = results[0][name], results[1][name]
        print(f"{name:18} {before:9.4f} {after:9.4f}  change {after - before:+.4f}")

    # FURTHER RUNS
    if args.more:
        keys = ("gain_max_db", "gain_range_db", "step_min_db", "phase_spread_deg")
        print(f"\n{'run':14} " + " ".join(f"{key:>17}" for key in keys))
        rows = [(names[0], results[0]), (names[1], results[1])]
        for entry in args.more:
            label, _, folder = entry.partition("=")
            rows.append((label, figures(read_two_ports(Path(folder), "sp", codes), codes, codes[-1])))
        for label, values in rows:
            print(f"{label:14} " + " ".join(f"{values[key]:17.4f}" for key in keys))
    return 0


if __name__ == "__main__":
    sys.exit(main())
