#!/usr/bin/env python3

import csv
import os
import re
import sys
from pathlib import Path

from batch import simulate

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
from common import Table, supply_problem  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STAGES = {"vga1": "xvga1", "vga2": "xvga2"}  # drawn core and its instance in the level above
CODES = [0, 31]
DEVICE = re.compile(r"(?im)^x(m\w+)\s+(?:\S+\s+){4}(sky130_fd_pr__nfet_01v8\w*)\b.*?\bnf=(\d+)")


def devices(cell):
    """Every transistor of a drawn core's schematic: name, model and finger count."""
    text = (ROOT / "build" / "spice" / f"{cell}.spice").read_text()
    found = [(name.lower(), model, int(fingers)) for name, model, fingers in DEVICE.findall(text)]
    if not found:
        raise SystemExit(f"currents: no transistors found in build/spice/{cell}.spice")
    return found


def deck(header, probes):
    lines = [
        "* Aquastep DC currents of the drawn cores' devices at codes 0 and 31",
        f".include {header}",
        ".include cells.spice",
        f".include {ROOT}/spice/aquastep.spice",
        "xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep",
        "Vsup vsup 0 {vdd}",
        f".include {ROOT}/benches/package.inc",
        f".include {ROOT}/benches/pins.inc",
        *[f"Vb{bit} b{bit} 0 0" for bit in range(5)],
        "Rsrc rfin 0 50",
        "Rload rfout 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in CODES:
        lines += [f"alter vb{bit} dc = {code >> bit & 1}" for bit in range(5)]
        lines += ["op", "let idd = -i(vsup)"]
        lines += [f"let {vector} = {expression}" for vector, expression in probes]
        lines += [f"wrdata currents_{code}.dat idd " + " ".join(vector for vector, _ in probes)]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    probes, rows = [], []
    for cell, instance in STAGES.items():
        for name, model, fingers in devices(cell):
            vector = f"{cell}_{name}"
            probes.append((vector, f"@m.xdut.{instance}.x{name}.m{model}[id]"))
            rows.append((cell, name, fingers, vector))

    (folder / "cells.spice").write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (folder / "currents.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], probes))
    simulate(folder, "currents.sp", [f"currents_{code}.dat" for code in CODES])

    # DEVICE CURRENTS
    # A failed operating point leaves the IP's supply current outside the budget window.
    with open(folder / "currents.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "cell", "device", "fingers", "id_ma"])
        for code in CODES:
            table = Table(folder / f"currents_{code}.dat")
            problem = supply_problem(table.scalar("idd"))
            if problem:
                raise SystemExit(f"currents: code {code}: {problem}")
            for cell, name, fingers, vector in rows:
                current = table.scalar(vector) * 1e3
                writer.writerow([code, cell, name, fingers, f"{current:.5f}"])
                print(f"{vector}_ma_code{code} = {current:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
