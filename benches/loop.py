#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

from batch import IP_AT_CODE31, OPERATING_POINT, simulate

ROOT = Path(__file__).resolve().parent.parent
BREAK_DEVICE = "XM4"  # PMOS mirror into the core diode; its gate is the PMOS gate line x
BREAK_NET = "x"


def broken_reference(netlist):
    """The cells' netlist with iref's loop opened at the gate of BREAK_DEVICE.

    1 GH keeps the DC loop closed, so the operating point is the running one, and 1 F injects
    the test signal on the far side of the break.
    """
    match = re.search(r"(?ims)^\.subckt\s+iref\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise SystemExit("loop: no .subckt iref in the netlist")
    lines = match[0].split("\n")
    found = [n for n, line in enumerate(lines) if line.split() and line.split()[0].upper() == BREAK_DEVICE]
    if len(found) != 1:
        raise SystemExit(f"loop: {len(found)} devices named {BREAK_DEVICE} in iref, expected one")
    words = lines[found[0]].split()
    if words[2] != BREAK_NET:
        raise SystemExit(f"loop: {BREAK_DEVICE} has its gate on {words[2]}, expected {BREAK_NET}")
    words[2] = BREAK_NET + "b"
    lines[found[0]] = " ".join(words)
    lines[-1:-1] = [f"Lbreak {BREAK_NET} {BREAK_NET}b 1e9",
                    f"Cinject {BREAK_NET}b inject 1",
                    "Vinject inject vss dc 0 ac 1"]
    return netlist[:match.start()] + "\n".join(lines) + netlist[match.end():]


DECK = """* Aquastep reference loop gain, loop broken at {device}
.include {header}
.include cells_broken.spice
{ip}
Rsrc rfin 0 50
Rload rfout 0 50

.control
{operating_point}
ac dec 20 1e3 1e10
wrdata loop.dat v(xdut.xiref.{net}) v(xdut.xiref.{net}b)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "cells_broken.spice").write_text(broken_reference(netlist))
    deck = folder / "loop.sp"
    deck.write_text(DECK.format(device=BREAK_DEVICE, net=BREAK_NET, header=os.environ["SIGNOFF_HEADER"],
                                ip=IP_AT_CODE31.format(root=ROOT), operating_point=OPERATING_POINT))

    simulate(folder, deck.name, ["supply.dat", "loop.dat"])
    return subprocess.run([sys.executable, str(ROOT / "meas" / "loop.py"), str(folder)]).returncode


if __name__ == "__main__":
    sys.exit(main())
