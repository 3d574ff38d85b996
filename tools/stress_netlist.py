#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

DIFFUSION = (65, 20)
POLY = (66, 20)
LVT = (125, 44)
UNIT_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
DEVICE = re.compile(rf"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+{UNIT_MODEL}\b(.*)$", re.IGNORECASE)


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def drawn_stress(gds):
    """Distance in um from each lvt gate's two edges to the ends of its diffusion strip, row dummies
    left out. Every strip of the row is a rectangle, so the ends are the diffusion's bounding box."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    diffusion = region(layout, top, DIFFUSION)
    gates = (region(layout, top, POLY) & diffusion & region(layout, top, LVT)).merged()

    found = []
    for gate in gates.each():
        box = gate.bbox()
        strip = next((polygon for polygon in diffusion.each() if polygon.inside(box.center())), None)
        if strip is None:
            raise SystemExit(f"stress: no diffusion strip holds the gate at {box.to_dtype(layout.dbu)}")
        outline = strip.bbox()
        if strip.num_points() != 4:
            raise SystemExit(f"stress: the diffusion at {outline.to_dtype(layout.dbu)} is not a rectangle")
        left = (box.left - outline.left) * layout.dbu
        right = (outline.right - box.right) * layout.dbu
        found.append((box.left * layout.dbu, round(min(left, right), 3), round(max(left, right), 3)))
    found.sort()
    return [(sa, sb) for _, sa, sb in found[1:-1]]  # the end dummies close the row


def write_copy(netlist, out, sa, sb):
    lines, units = [], 0
    for line in Path(netlist).read_text().splitlines():
        match = DEVICE.match(line)
        if match and match.group(3).lower() != "vss":
            if re.search(r"\bs[ab]=", match.group(6)):
                raise SystemExit(f"stress: {match.group(1)} already carries sa or sb")
            line = f"{line} sa={sa} sb={sb}"
            units += 1
        lines.append(line)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return units


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy of an extracted core with each unit's drawn sa and sb.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default build/layout/CELL.gds")
    parser.add_argument("--netlist", type=Path, help="default build/extracted/CELL.spice")
    parser.add_argument("--out", type=Path, help="default build/stress/CELL.spice")
    args = parser.parse_args(argv)
    gds = args.gds or Path("build/layout") / f"{args.cell}.gds"
    netlist = args.netlist or Path("build/extracted") / f"{args.cell}.spice"
    out = args.out or Path("build/stress") / f"{args.cell}.spice"

    # One value for every unit, because the netlist does not say where each device sits
    stress = drawn_stress(gds)
    kinds = sorted(set(stress))
    if len(kinds) != 1:
        raise SystemExit(f"stress: the units of {args.cell} do not share one diffusion context: {kinds}")
    sa, sb = kinds[0]
    units = write_copy(netlist, out, sa, sb)
    if units != len(stress):
        raise SystemExit(f"stress: {units} units in {netlist} but {len(stress)} unit gates in {gds}")
    print(f"{args.cell}: {units} units at sa = {sa} um, sb = {sb} um, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
