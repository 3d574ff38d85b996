#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.common import CODES, read_two_ports  # noqa: E402


def file_name(code):
    return f"aquastep_code{code:02d}.s2p"


def write_touchstones(run, out, corner):
    """One Touchstone file for each gain code from the stab_<code>.dat files of a stab run; their paths."""
    networks = read_two_ports(run, "stab")
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for code, network in zip(CODES, networks):
        network.comments = "\n".join([
            f" Aquastep, gain code {code} of 0 to 31, corner {corner}, 50 ohm ports",
            f" Simulated by the stab bench with ngspice under signoff sim, run folder {run}",
            " Written by tools/touchstone.py",
        ])
        path = out / file_name(code)
        network.write_touchstone(path)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Touchstone files of every gain code from a stab run")
    parser.add_argument("run", type=Path, help="run folder holding stab_0.dat to stab_31.dat")
    parser.add_argument("out", type=Path, help="folder for aquastep_code00.s2p to aquastep_code31.s2p")
    parser.add_argument("--corner", help="corner named in each file (default: the run folder's name)")
    args = parser.parse_args(argv)

    try:
        paths = write_touchstones(args.run, args.out, args.corner or args.run.name)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"touchstone.py: {error}")
    print(f"{len(paths)} Touchstone files in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
