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
