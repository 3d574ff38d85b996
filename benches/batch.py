import re
import subprocess
from pathlib import Path

# ngspice reports most faults on stdout and still exits 0
FAULT = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted")


def simulate(folder, deck, outputs):
    """Run a deck in batch in folder; its log sits beside it. Raises unless every output file was written."""
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = folder / Path(deck).with_suffix(".log").name
    log.write_text(done.stdout + done.stderr)
    missing = [name for name in outputs if not (folder / name).exists()]
    if done.returncode or FAULT.search(done.stdout + done.stderr) or missing:
        raise SystemExit(f"{deck}: ngspice failed, see {log}")


# DECK PIECES

# The IP at code 31 behind the bench's package and pin drivers, fed from the corner's vdd
IP_AT_CODE31 = """.include {root}/spice/aquastep.spice
xdut rfin rfout g4 g3 g2 g1 g0 vdd_ip 0 aquastep
Vsup vsup 0 {{vdd}}
.include {root}/benches/package.inc
.include {root}/benches/pins.inc
.include {root}/benches/code31.inc"""

# Vectors by name on one scale, then the supply current at the operating point for the bias guard
OPERATING_POINT = """set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
wrdata supply.dat idd"""
