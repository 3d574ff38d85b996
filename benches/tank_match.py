#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
from common import Table, read_supply, supply_problem  # noqa: E402

TOLERANCE = 0.05  # largest |Z_stage / Z_chain - 1|

# BENCHES
# Each stage bench's copies of its neighbours sit at their highest code, so the stage's lowest and
# highest codes are matched with the chain codes that hold the other stage at its highest.
CHAIN_IDD_MA = 13.3
STAGES = {
    "vga1": {"node": "lna_out", "idd_ma": 9.8, "codes": {0: 28, 3: 31}},
    "vga2": {"node": "v1_out", "idd_ma": 9.3, "codes": {0: 3, 7: 31}},
}


# RUN FILES

def read_impedance(path):
    """The complex vector z at the single frequency of an .ac run."""
    table = Table(path)
    if len(table) != 1:
        raise ValueError(f"{path}: {len(table)} frequencies, expected one")
    return complex(table.complex("z")[0])


def check_supply(folder, budget_ma):
    idd = read_supply(folder)
    problem = supply_problem(idd, budget_ma * 1e-3)
    if problem:
        raise ValueError(f"{folder}: {problem}")
    return idd * 1e3


# COMPARISON

def compare(stage, chain):
    """Ratio of two impedances as magnitude, angle in degrees and distance from 1."""
    ratio = stage / chain
    return abs(ratio), math.degrees(np.angle(ratio)), abs(ratio - 1)


def rows(chain_folder, stage_folders):
    table = []
    for stage, folder in stage_folders.items():
        setup = STAGES[stage]
        node = setup["node"]
        for code, chain_code in setup["codes"].items():
            here = read_impedance(Path(folder) / f"tank_{node}_{code}.dat")
            there = read_impedance(Path(chain_folder) / f"tank_{node}_{chain_code}.dat")
            table.append((stage, node, code, chain_code, here, there, *compare(here, there)))
    return table


def report(table):
    lines = ["| Stage | Node | Code | Chain code | Stage bench | Chain | Ratio | Angle difference | Within 5% |",
             "|---|---|---|---|---|---|---|---|---|"]
    for stage, node, code, chain_code, here, there, magnitude, angle, error in table:
        lines.append(
            f"| {stage} | {node} | {code} | {chain_code} "
            f"| {abs(here):.1f} ohm at {math.degrees(np.angle(here)):.2f} deg "
            f"| {abs(there):.1f} ohm at {math.degrees(np.angle(there)):.2f} deg "
            f"| {magnitude:.4f} | {angle:.2f} deg | {'yes' if error <= TOLERANCE else 'no'} ({100 * error:.1f}%) |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tank node impedance of the stage benches against the chain")
    parser.add_argument("--chain", required=True, help="run folder of the chain's tank bench")
    for stage in STAGES:
        parser.add_argument(f"--{stage}", help=f"run folder of {stage}'s tank bench")
    args = parser.parse_args(argv)
    stage_folders = {stage: getattr(args, stage) for stage in STAGES if getattr(args, stage)}
    if not stage_folders:
        parser.error("give at least one stage's run folder")

    try:
        check_supply(args.chain, CHAIN_IDD_MA)
        for stage, folder in stage_folders.items():
            check_supply(folder, STAGES[stage]["idd_ma"])
        table = rows(args.chain, stage_folders)
    except (ValueError, KeyError, OSError) as error:
        print(f"tank_match: {error}", file=sys.stderr)
        return 2

    print(report(table))
    misses = sum(error > TOLERANCE for *_, error in table)
    if misses:
        print(f"{misses} of {len(table)} impedances miss the chain's by more than 5%")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
