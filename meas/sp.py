import argparse

import numpy as np

from common import IDD_BUDGET, folder_or_signoff_dir, print_figures, read_supply, read_two_ports, supply_problem


def figures(networks, codes, reference):
    """Figures over the codes in the order given, each phase taken against the reference code."""
    codes = list(codes)
    if len(networks) != len(codes) or len(codes) < 2:
        raise ValueError(f"{len(networks)} two-ports for {len(codes)} codes")
    if reference not in codes:
        raise ValueError(f"reference code {reference} is not among the codes")
    if codes != sorted(set(codes)):
        raise ValueError("codes must rise without repeats")

    s11 = np.array([network.s[:, 0, 0] for network in networks])  # code, frequency
    s21 = np.array([network.s[:, 1, 0] for network in networks])
    s22 = np.array([network.s[:, 1, 1] for network in networks])
    gain_db = 20 * np.log10(np.abs(s21))
    top = codes.index(reference)

    # Phase against the reference code, wrapped per frequency and never unwrapped along it
    phase = np.angle(s21 / s21[top], deg=True)
    spread = phase.max(axis=0) - phase.min(axis=0)

    return {
        "gain_max_db": gain_db[top].min(),
        "gain_range_db": (gain_db[top] - gain_db[0]).min(),
        "step_min_db": np.diff(gain_db, axis=0).min(),
        "phase_spread_deg": spread.max(),
        "s11_max_db": (20 * np.log10(np.abs(s11))).max(),
        "s22_max_db": (20 * np.log10(np.abs(s22))).max(),
    }


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="S-parameter figures of one bench run")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--codes", type=int, default=32, help="codes 0 to N-1 were simulated")
    parser.add_argument("--reference", type=int, help="code the phases are taken against (default: the highest)")
    parser.add_argument("--idd-ma", type=float, default=IDD_BUDGET * 1e3, help="the bench's supply budget")
    parser.add_argument("--prefix", default="sp", help="files PREFIX_<code>.dat")
    args = parser.parse_args(argv)
    if args.codes < 2:
        parser.error("--codes needs at least 2")
    if args.reference is None:
        args.reference = args.codes - 1
    return args


def main(argv=None):
    args = arguments(argv)
    folder = folder_or_signoff_dir(args.folder)
    codes = range(args.codes)
    idd = read_supply(folder)
    networks = read_two_ports(folder, args.prefix, codes)

    problem = supply_problem(idd, args.idd_ma * 1e-3)
    if problem:
        print(problem)
        return
    print_figures(idd_ma=idd * 1e3, **figures(networks, codes, args.reference))


if __name__ == "__main__":
    main()
