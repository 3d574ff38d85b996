#!/usr/bin/env python3

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_lowrc_hot"]
CODES = [0, 31]
CELLS = ["vga1", "vga2"]
TECHLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LEF_LAYERS = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "mcon": "mcon", "via1": "via", "via2": "via2"}
CUT_LAYERS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44)}
CUT_LEVELS = ("mcon", "via1", "via2")
REFERENCE_SET = {"mr", "mroff"}  # set by the reference alone, so the stress of the core does not move them

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
from common import Table  # noqa: E402


# LIMITS

def lef_limits(path):
    """Average DC limits from a technology LEF: mA per um for a metal, mA per cut for a via."""
    text = Path(path).read_text()
    limits = {}
    for name, layer in LEF_LAYERS.items():
        block = re.search(rf"(?ms)^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text)
        value = block and re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)", block.group(1))
        if not value:
            raise SystemExit(f"current-density: {path} gives no average DC limit for {layer}")
        limits[name] = float(value.group(1))
    return limits


# SIMULATED CURRENTS

def read_currents(folder):
    """Device currents in mA by (corner, code, cell, device), with each device's finger count."""
    currents, fingers, missing = {}, {}, []
    for corner in CORNERS:
        path = Path(folder) / corner / "currents.csv"
        if not path.is_file():
            missing.append(f"{path} is missing")
            continue
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                key = (corner, int(row["code"]), row["cell"], row["device"])
                currents[key] = abs(float(row["id_ma"]))
                fingers[(row["cell"], row["device"])] = int(row["fingers"])
        for code in CODES:
            if not any(key[:2] == (corner, code) for key in currents):
                missing.append(f"{path} has no currents at code {code}")
    return currents, fingers, missing


def conductor_current(kind, units, devices, fingers, cell):
    """DC current of one conductor from its core's device currents at one corner and code."""
    def get(device):
        if device not in devices:
            raise KeyError(f"{cell} {device}")
        return devices[device]

    def per_finger(device):
        return get(device) / fingers[(cell, device)]

    switches = [name for name in devices if name.startswith("mg")]
    if not switches:
        raise KeyError(f"{cell} switch units")
    switch_unit = max(per_finger(name) for name in switches)
    sums = {
        "a_bus": lambda: get("mt"),
        "s_bus": lambda: sum(devices[name] for name in switches),
        "a_shunt": lambda: sum(devices[name] for name in switches),
        "s_shunt": lambda: sum(devices[name] for name in switches),
        "a_strap": lambda: sum(devices[name] for name in switches),
        "s_strap": lambda: sum(devices[name] for name in switches),
        "vdump_bus": lambda: get("md"),
        "out_bus": lambda: get("mc") + sum(devices[name] for name in switches),
        "vss_bar": lambda: get("mt") + get("mr"),
        "ib": lambda: get("mr"),
        "transconductor_drain": lambda: units * per_finger("mt"),
        "transconductor_source": lambda: units * per_finger("mt"),
        "out_riser": lambda: units * max(per_finger("mc"), switch_unit),
        "a_riser": lambda: units * max(per_finger("mc"), per_finger("md")),
        "s_riser": lambda: units * switch_unit,
        "vdump_riser": lambda: units * per_finger("md"),
    }
    if kind not in sums:
        raise KeyError(f"{cell} conductor {kind}")
    return sums[kind]()


# STRESSED VIEW
# Every DC current of a core passes its transconductor, whose share of the replica's current moves
# with the stress model. The stressed view's device currents are the signed-off view's scaled by
# the transconductor's current in the mirror runs of both views at the same corner.

# A dead reference or a failed operating point leaves the ratio far from the designed 20
MIRROR_RATIO_WINDOW = (10.0, 40.0)


def read_mirror(folder):
    """Transconductor current in mA at each locked corner of one mirror run."""
    values, missing = {}, []
    for corner in CORNERS:
        path = Path(folder) / corner / "mirror.dat"
        try:
            table = Table(path)
            current, ratio = table.scalar("mt_ma"), table.scalar("ratio")
        except (OSError, ValueError, KeyError) as error:
            missing.append(f"{path}: {error}")
            continue
        if not (current > 0 and MIRROR_RATIO_WINDOW[0] <= ratio <= MIRROR_RATIO_WINDOW[1]):
            missing.append(f"{path}: transconductor at {current} mA, {ratio} times its replica")
            continue
        values[corner] = current
    return values, missing


def stress_factors(signed_folder, stressed_folder):
    """Stressed over signed-off transconductor current at each corner, and what could not be read."""
    signed, missing = read_mirror(signed_folder)
    stressed, more = read_mirror(stressed_folder)
    factors = {corner: stressed[corner] / signed[corner] for corner in CORNERS if corner in signed and corner in stressed}
    return factors, missing + more


def stressed_devices(devices, factor):
    return {name: value if name in REFERENCE_SET else value * factor for name, value in devices.items()}


# DRAWN CONDUCTORS

def read_conductors(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"current-density: {path} lists no conductor")
    return rows


def box(text):
    return tuple(float(value) for value in text.split()) if text.strip() else None


def cut_counter(gds):
    """Function that counts the cuts of one layer whose centres lie inside a box, in the flattened GDS."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    centres = {}
    for name, (layer, datatype) in CUT_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        points = []
        if index is not None:
            for shape in top.begin_shapes_rec(index).each():
                centre = shape.shape().bbox().transformed(shape.trans()).center()
                points.append((centre.x * layout.dbu, centre.y * layout.dbu))
        centres[name] = points

    def count(name, bounds):
        x1, y1, x2, y2 = bounds
        return sum(1 for x, y in centres[name] if x1 <= x <= x2 and y1 <= y <= y2)
    return count


# CHECK

def check(layout_folder, currents_folder, lef, mirror_signed, mirror_stressed):
    limits = lef_limits(lef)
    currents, fingers, missing = read_currents(currents_folder)
    lines, failures = [], list(missing)
    factors_of = {}

    for cell in CELLS:
        conductors = read_conductors(Path(layout_folder) / f"{cell}.conductors")
        count = cut_counter(Path(layout_folder) / f"{cell}.gds")
        factors, unread = stress_factors(mirror_signed.format(cell=cell), mirror_stressed.format(cell=cell))
        factors_of[cell] = factors
        failures += [f"{cell} mirror run: {text}" for text in unread]

        # Worst over both views, corners and codes for every drawn piece
        worst = {}
        for row in conductors:
            name = row["conductor"]
            kind = name.split()[0]
            units = int(row["units"])
            for corner in CORNERS:
                for code in CODES:
                    devices = {key[3]: value for key, value in currents.items() if key[:3] == (corner, code, cell)}
                    views = [("signed-off", devices)]
                    if corner in factors:
                        views.append(("stressed", stressed_devices(devices, factors[corner])))
                    for view, values in views:
                        try:
                            value = conductor_current(kind, units, values, fingers, cell)
                        except KeyError as error:
                            failures.append(f"{cell} {name}: no current for {error.args[0]} at {corner}, code {code}")
                            break
                        if name not in worst or value > worst[name][0]:
                            worst[name] = (value, f"{corner} code {code}, {view}")

        # One line for each kind of conductor, at its most loaded piece
        kinds = {}
        for row in conductors:
            if row["conductor"] not in worst:
                continue
            kind = row["conductor"].split()[0]
            current, where = worst[row["conductor"]]
            table = float(row["table_ma"])
            if current > table * (1 + 1e-9):
                failures.append(f"{cell} {row['conductor']}: {current:.3f} mA simulated at {where} "
                                f"is above the layout table's {table:.3f} mA")
            checks = [(row["layer"], float(row["width_um"]), "um")]
            for level in CUT_LEVELS:
                bounds = box(row.get(f"{level}_box") or "")
                if bounds:
                    checks.append((level, count(level, bounds), "cuts"))
            for layer, amount, unit in checks:
                density = current / amount if amount else math.inf
                entry = (cell, kind, layer, current, where, amount, unit, density, limits[layer])
                previous = kinds.get((kind, layer))
                if previous is None or density > previous[7]:
                    kinds[(kind, layer)] = entry
        for entry in kinds.values():
            lines.append(entry)
            cell_name, kind, layer, current, where, amount, unit, density, limit = entry
            if density > limit:
                failures.append(f"{cell_name} {kind} on {layer}: {density:.3f} against a limit of {limit}")

    for cell, factors in factors_of.items():
        shown = ", ".join(f"{corner} {factors[corner]:.3f}" for corner in CORNERS if corner in factors)
        print(f"{cell} transconductor current, stressed over signed-off: {shown}")
    print(f"{'core':5} {'conductor':22} {'layer':6} {'mA':>6} {'worst at':34} {'size':>10} {'density':>9} {'limit':>6}")
    for cell, kind, layer, current, where, amount, unit, density, limit in lines:
        size = f"{amount:.2f} um" if unit == "um" else f"{amount} cuts"
        per = "mA/um" if unit == "um" else "mA/cut"
        flag = "" if density <= limit else "  OVER"
        print(f"{cell:5} {kind:22} {layer:6} {current:6.3f} {where:34} {size:>10} {density:9.3f} {limit:6.2f} {per}{flag}")
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC current density of every drawn conductor of the VGA cores.")
    parser.add_argument("--layout", type=Path, default=Path("build/layout"), help="folder with CELL.gds and CELL.conductors")
    parser.add_argument("--currents", type=Path, default=Path("build/signoff/aquastep.sim.currents/spec/currents"),
                        help="folder with a CORNER/currents.csv for every locked corner")
    parser.add_argument("--lef", type=Path, help="technology LEF (default: the kit's, under PDK_ROOT)")
    parser.add_argument("--mirror-signed", default="build/signoff/mirror_{cell}_signed/spec/mirror",
                        help="folder with a CORNER/mirror.dat for every locked corner, signed-off view ({cell} is replaced)")
    parser.add_argument("--mirror-stressed", default="build/signoff/mirror_{cell}/spec/mirror",
                        help="the same for the view with the drawn sa and sb")
    args = parser.parse_args(argv)
    lef = args.lef
    if lef is None:
        if not os.environ.get("PDK_ROOT"):
            raise SystemExit("current-density: PDK_ROOT is not set")
        lef = Path(os.environ["PDK_ROOT"]) / TECHLEF
    return check(args.layout, args.currents, lef, args.mirror_signed, args.mirror_stressed)


if __name__ == "__main__":
    sys.exit(main())
