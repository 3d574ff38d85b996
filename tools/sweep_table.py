#!/usr/bin/env python3

import argparse
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from datasheet_tables import read_values_file  # noqa: E402

# Fine grid about the coarse grid's best pair, in nH. LM2 sets the null; LM1 trades the two ends of
# it by a few hundredths of a degree, so the fine grid also steps LM1 once either side.
FINE_LM1_STEPS = (-0.2, 0.0, 0.2)
FINE_LM2_STEPS = (-0.1, -0.075, -0.05, -0.025, 0.0, 0.025, 0.05, 0.075, 0.1)
SETTING = re.compile(r"^(\w+)=(\S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# VALUES

def read_values(paths, rows):
    """{row: {where: value}} for the named rows of one or more signoff values.csv files."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    merged = {row: {} for row in rows}
    for path in paths:
        found = read_values_file(path)
        for row in rows:
            for value in found.get(row, []):
                earlier = merged[row].get(value.where)
                if earlier is not None and not math.isclose(earlier, value.value, rel_tol=1e-6, abs_tol=1e-9):
                    raise ValueError(f"{path}: {row} at {value.where} is {value.value}, another file gives {earlier}")
                merged[row][value.where] = value.value
    missing = [row for row in rows if not merged[row]]
    if missing:
        raise ValueError(f"{', '.join(map(str, paths))}: no value for {', '.join(missing)}")
    return merged


def read_post_logs(folder, names):
    """({name: {corner: value}}, {corner: reason}) from the post.log of every corner's run folder of a
    bench; a run whose script printed no figure gives its last line as the reason."""
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not runs:
        raise ValueError(f"{folder}: no run folders")
    values = {name: {} for name in names}
    reasons = {}
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            raise ValueError(f"{log}: missing")
        lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
        found = {}
        for line in lines:
            match = FIGURE.match(line)
            if match:
                value = float(match.group(2))
                if not math.isfinite(value):
                    raise ValueError(f"{log}: {line!r} is not a finite figure")
                found[match.group(1)] = value
        if not found:
            reasons[run.name] = lines[-1] if lines else "empty post.log"
            continue
        missing = [name for name in names if name not in found]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)} among its figures")
        for name in names:
            values[name][run.name] = found[name]
    return values, reasons


def split_where(where):
    """'tt lm1=1n lm2=1.2n' gives ('tt', 'lm1=1n lm2=1.2n')."""
    corner, _, settings = where.partition(" ")
    return corner, settings


def nano(text):
    """A coil value such as 0.75n or 750p, in nH."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)([np]?)", text.strip().lower())
    if match is None:
        raise ValueError(f"{text!r} is not a coil value")
    return float(match.group(1)) * {"n": 1.0, "p": 1e-3, "": 1e9}[match.group(2)]


# CORNERS

def read_corners(path, root=ROOT):
    """{name: corner table} of a configuration and the files it includes."""
    corners = {}
    pending = [Path(path)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        includes = data.get("include", [])
        pending += [root / include for include in ([includes] if isinstance(includes, str) else includes)]
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    return corners


def corner_columns(corner):
    rc = corner.get("res", "typical")
    if corner.get("cap", rc) != rc:
        rc = f"R {rc}, C {corner['cap']}"
    return [corner["process"], rc, f"{corner['temp']:g}", f"{corner['vdd']:g}"]


# TABLES

def corner_table(values, rows, corners=None):
    """One line for each place; with corner definitions, its FET corner, R and C, temperature and supply."""
    places = sorted({where for row in rows for where in values[row]})
    described = ["FET", "R and C", "Temp (C)", "VDD (V)"] if corners else []
    header = ["Corner", *described, *rows]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for where in places:
        corner, settings = split_where(where)
        if corners and corner not in corners:
            raise ValueError(f"{corner} is not among the corners read")
        description = corner_columns(corners[corner]) if corners else []
        if corners and "vdd=" in settings:
            description[-1] = dict(SETTING.match(item).groups() for item in settings.split())["vdd"]
        cells = [f"{values[row][where]:.3f}" if where in values[row] else "no value" for row in rows]
        lines.append(f"| {where} | " + " | ".join(description + cells) + " |")

    # A corner whose runs printed no figure at all still gets its line
    seen = {split_where(where)[0] for where in places}
    for corner in sorted(set(corners or ()) - seen):
        lines.append(f"| {corner} | " + " | ".join(corner_columns(corners[corner]) + ["no value"] * len(rows)) + " |")
    return lines


def by_setting(values, row):
    """{setting: {corner: value}}, each setting holding the same corners."""
    table = defaultdict(dict)
    for where, value in values[row].items():
        corner, settings = split_where(where)
        table[settings][corner] = value
    corners = {corner for by_corner in table.values() for corner in by_corner}
    for settings, by_corner in table.items():
        if set(by_corner) != corners:
            raise ValueError(f"{row}: {settings or 'no setting'} lacks {', '.join(sorted(corners - set(by_corner)))}")
    return table


def worst_of_setting(by_corner, worst):
    pick = max if worst == "max" else min
    corner = pick(sorted(by_corner), key=lambda name: by_corner[name])
    return by_corner[corner], corner


def best_setting(values, row, worst):
    """(setting, worst value, its corner) of the setting whose worst value is the best."""
    table = by_setting(values, row)
    results = {settings: worst_of_setting(by_corner, worst) for settings, by_corner in table.items()}
    better = min if worst == "max" else max
    settings = better(sorted(results), key=lambda name: results[name][0])
    return settings, *results[settings]


def worst_by_setting(values, row, worst):
    """One line for each parameter setting: its worst figure over every corner and that corner."""
    table = by_setting(values, row)
    corners = len(next(iter(table.values())))
    lines = [f"| Setting | Worst of {corners} corners | Where |", "|---|---|---|"]
    for settings in sorted(table, key=setting_order):
        value, corner = worst_of_setting(table[settings], worst)
        lines.append(f"| {settings or '-'} | {value:.3f} | {corner} |")
    settings, value, corner = best_setting(values, row, worst)
    lines += ["", f"Smallest worst case: {settings or 'no setting'}, {value:.3f} at {corner}"
              if worst == "max" else f"Largest worst case: {settings or 'no setting'}, {value:.3f} at {corner}"]
    return lines


def setting_order(settings):
    """Settings ordered by their numbers, so 0.8n comes before 1.2n."""
    key = []
    for item in settings.split():
        name, text = SETTING.match(item).groups()
        try:
            key.append((name, nano(text)))
        except ValueError:
            key.append((name, math.inf))
    return key


def fine_grid(values, row):
    """signoff --at arguments of a finer LM grid about the pair with the smallest worst case."""
    settings, _, _ = best_setting(values, row, "max")
    chosen = dict(SETTING.match(item).groups() for item in settings.split())
    if set(chosen) != {"lm1", "lm2"}:
        raise ValueError(f"{row}: best setting {settings!r} is not an lm1 and lm2 pair")
    lm1, lm2 = nano(chosen["lm1"]), nano(chosen["lm2"])
    lm1_values = [round(lm1 + step, 4) for step in FINE_LM1_STEPS if lm1 + step > 0]
    lm2_values = [round(lm2 + step, 4) for step in FINE_LM2_STEPS if lm2 + step > 0]
    return [f"--at lm1={','.join(f'{value:g}n' for value in lm1_values)}",
            f"--at lm2={','.join(f'{value:g}n' for value in lm2_values)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of signoff sim runs' values.csv")
    parser.add_argument("inputs", nargs="+", help="values.csv files, then rows")
    parser.add_argument("--worst", choices=["max", "min"], help="one row, tabled by setting with its worst corner")
    parser.add_argument("--corners", help="configuration whose corners give each line's FET, R and C, temperature and supply")
    parser.add_argument("--fine-grid", action="store_true", help="print --at arguments for a finer LM grid about the best pair")
    parser.add_argument("--posts", metavar="FOLDER",
                        help="read the figures that the bench's script printed in each corner's run folder under FOLDER, "
                             "in place of values.csv; the inputs are then figure names")
    args = parser.parse_args(argv)
    reasons = {}
    if args.posts:
        rows = args.inputs
        values, reasons = read_post_logs(args.posts, rows)
    else:
        paths = [item for item in args.inputs if item.endswith(".csv")]
        rows = [item for item in args.inputs if not item.endswith(".csv")]
        if not paths or not rows:
            parser.error("give one or more values.csv files and one or more rows")
        values = read_values(paths, rows)

    if args.fine_grid:
        if len(rows) != 1:
            parser.error("--fine-grid takes one row")
        print(" ".join(fine_grid(values, rows[0])))
        return 0
    if args.worst:
        if len(rows) != 1:
            parser.error("--worst takes one row")
        lines = worst_by_setting(values, rows[0], args.worst)
    else:
        lines = corner_table(values, rows, read_corners(args.corners) if args.corners else None)
        lines += [f"{corner}: no figure, {reason}" for corner, reason in sorted(reasons.items())]
    print("\n".join(lines))
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
