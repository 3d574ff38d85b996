#!/usr/bin/env python3

import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

DIFFUSION = (65, 20)
POLY = (66, 20)
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_01v8\w*)\b(.*)$", re.IGNORECASE)
SWITCH_GATE = re.compile(r"^(g\d+)i$")
DRAWN_ONLY = {"dummy", "shorted"}  # every terminal on vss: no current, and LVS drops them
TOLERANCE_UM = 0.005


# DRAWN SIDE

def read_fingers(path):
    """Fingers recorded by the layout script: gate centre and the device each belongs to."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        fingers = [(float(row["x_um"]), float(row["y_um"]), row["device"]) for row in rows]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"stress: {path}: {error}")
    if not fingers:
        raise SystemExit(f"stress: {path} lists no finger")
    return fingers


def drawn_stress(gds):
    """Every gate of the GDS: its centre and its distances in um to the two ends of its diffusion."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*DIFFUSION))).merged()
    gates = (db.Region(top.begin_shapes_rec(layout.layer(*POLY))) & diffusion).merged()

    found = []
    for gate in gates.each():
        box = gate.bbox()
        strip = next((polygon for polygon in diffusion.each() if polygon.inside(box.center())), None)
        if strip is None:
            raise SystemExit(f"stress: no diffusion holds the gate at {box.to_dtype(layout.dbu)}")
        outline = strip.bbox()
        if strip.num_points() != 4:
            raise SystemExit(f"stress: the diffusion at {outline.to_dtype(layout.dbu)} is not a rectangle")
        centre = box.center().to_dtype(layout.dbu)
        left = (box.left - outline.left) * layout.dbu
        right = (outline.right - box.right) * layout.dbu
        found.append((centre.x, centre.y, round(left, 3), round(right, 3)))
    return found


def match(gates, fingers):
    """sa and sb of each recorded device, from the measured gate at the recorded centre."""
    by_device = defaultdict(list)
    unused = list(gates)
    for x, y, device in fingers:
        near = [gate for gate in unused if abs(gate[0] - x) < TOLERANCE_UM and abs(gate[1] - y) < TOLERANCE_UM]
        if len(near) != 1:
            raise SystemExit(f"stress: {len(near)} gates in the GDS at the {device} finger at ({x}, {y})")
        unused.remove(near[0])
        by_device[device].append((x, near[0][2], near[0][3]))
    if unused:
        raise SystemExit(f"stress: {len(unused)} gates in the GDS that the layout did not record, "
                         f"the first at ({unused[0][0]}, {unused[0][1]})")
    return {device: [(sa, sb) for _, sa, sb in sorted(values)] for device, values in by_device.items()}


# NETLIST SIDE

def device_of(drain, gate, source):
    """Drawn device of an extracted transistor, named as the layout records it, from its nets."""
    ends = {drain.lower(), source.lower()}
    gate = gate.lower()
    if gate == "in":
        return "mt"
    if gate == "ib":
        return "replica"
    if gate == "cas":
        if "out" in ends:
            return "mc"
        if "vdump" in ends:
            return "md"
    switch = SWITCH_GATE.match(gate)
    if switch:
        return switch.group(1)
    if gate == "vss":
        if ends == {"vss"}:
            return "dummy"
        if ends == {"vss", "ib"}:
            return "off"
    raise SystemExit(f"stress: no drawn device has drain, gate and source on {drain}, {gate}, {source}")


def write_copy(netlist, out, stress):
    """Copy of the netlist with sa and sb on every transistor that carries current. Transistors of
    one device share their nets, so they are in parallel and take the device's values in any order."""
    left = {device: list(values) for device, values in stress.items()}
    lines, counts = [], defaultdict(int)
    for line in Path(netlist).read_text().splitlines():
        found = DEVICE.match(line)
        if found:
            device = device_of(found.group(2), found.group(3), found.group(4))
            if re.search(r"\bs[ab]=", found.group(7)):
                raise SystemExit(f"stress: {found.group(1)} already carries sa or sb")
            counts[device] += 1
            if device not in DRAWN_ONLY:
                if not left.get(device):
                    raise SystemExit(f"stress: {netlist} holds more {device} transistors than the GDS has fingers")
                sa, sb = left[device].pop(0)
                line = f"{line} sa={sa} sb={sb}"
        lines.append(line)
    short = {device: len(values) for device, values in left.items() if values and device not in DRAWN_ONLY}
    if short:
        raise SystemExit(f"stress: fingers in the GDS with no transistor in {netlist}: {short}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy of an extracted core with every transistor's drawn sa and sb.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default build/layout/CELL.gds")
    parser.add_argument("--fingers", type=Path, help="default build/layout/CELL.fingers")
    parser.add_argument("--netlist", type=Path, help="default build/extracted/CELL.spice")
    parser.add_argument("--out", type=Path, help="default build/stress/CELL.spice")
    args = parser.parse_args(argv)
    gds = args.gds or Path("build/layout") / f"{args.cell}.gds"
    fingers = args.fingers or Path("build/layout") / f"{args.cell}.fingers"
    netlist = args.netlist or Path("build/extracted") / f"{args.cell}.spice"
    out = args.out or Path("build/stress") / f"{args.cell}.spice"

    stress = match(drawn_stress(gds), read_fingers(fingers))
    counts = write_copy(netlist, out, stress)

    # The stress model is symmetric in sa and sb, so each finger is shown by its nearer and farther end
    print(f"{args.cell}: drawn sa and sb in {out}")
    print(f"{'device':8} {'fingers':>7} {'nearer end um':>14} {'farther end um':>15}")
    for device in sorted(stress):
        ends = [sorted(pair) for pair in stress[device]]
        spans = []
        for side in (0, 1):
            low, high = (f"{function(end[side] for end in ends):.2f}" for function in (min, max))
            spans.append(low if low == high else f"{low} to {high}")
        note = "  left as extracted, all terminals on vss" if device in DRAWN_ONLY else ""
        print(f"{device:8} {len(ends):7d} {spans[0]:>14} {spans[1]:>15}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
