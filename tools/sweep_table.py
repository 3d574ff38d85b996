#!/usr/bin/env python3

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_tables import read_values_file  # noqa: E402


def read_values(path, rows):
    """{row: {where: value}} for the named rows of a signoff values.csv."""
    found = read_values_file(path)
    missing = [row for row in rows if row not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return {row: {value.where: value.value for value in found[row]} for row in rows}


def split_where(where):
    """'tt lm1=1n lm2=1.2n' gives ('tt', 'lm1=1n lm2=1.2n')."""
    corner, _, settings = where.partition(" ")
    return corner, settings


def corner_table(values, rows):
    places = sorted({where for row in rows for where in values[row]})
    lines = ["| Corner | " + " | ".join(rows) + " |", "|---" * (len(rows) + 1) + "|"]
    for where in places:
        cells = [f"{values[row][where]:.3f}" if where in values[row] else "no value" for row in rows]
        lines.append(f"| {where} | " + " | ".join(cells) + " |")
    return lines


def worst_by_setting(values, row, worst):
    """One line for each parameter setting: the figure at every corner and the worst of them."""
    table = defaultdict(dict)
    for where, value in values[row].items():
        corner, settings = split_where(where)
        table[settings][corner] = value
    corners = sorted({corner for by_corner in table.values() for corner in by_corner})
    pick = max if worst == "max" else min
    lines = ["| Setting | " + " | ".join(corners) + " | Worst |", "|---" * (len(corners) + 2) + "|"]
    for settings in sorted(table):
        by_corner = table[settings]
        if set(by_corner) != set(corners):
            raise ValueError(f"{row}: {settings or 'no setting'} lacks a corner")
        cells = [f"{by_corner[corner]:.3f}" for corner in corners]
        lines.append(f"| {settings or '-'} | " + " | ".join(cells) + f" | {pick(by_corner.values()):.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of a signoff sim run's values.csv")
    parser.add_argument("values")
    parser.add_argument("rows", nargs="+")
    parser.add_argument("--worst", choices=["max", "min"], help="one row, tabled by setting with its worst corner")
    args = parser.parse_args(argv)
    values = read_values(args.values, args.rows)
    if args.worst:
        if len(args.rows) != 1:
            parser.error("--worst takes one row")
        lines = worst_by_setting(values, args.rows[0], args.worst)
    else:
        lines = corner_table(values, args.rows)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
