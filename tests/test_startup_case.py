import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["iref", "lna", "vga1", "vga2", "buf"]
START_UP_DEVICE = "XM11"  # pulls the PMOS gate line down while the reference sits at zero


def netlists(without=None):
    text = ""
    for cell in CELLS:
        path = ROOT / "build" / "spice" / f"{cell}.spice"
        if not path.exists():
            pytest.fail(f"{path} is missing: run make netlist first")
        text += path.read_text() + "\n"
    if without:
        # join continuation lines, so the device goes with all of its parameters
        lines = re.sub(r"\n\+", " ", text).split("\n")
        kept = [line for line in lines if not (line.split() and line.split()[0].upper() == without)]
        assert len(lines) - len(kept) == 1, f"{without} should appear once in the netlists"
        text = "\n".join(kept)
    return text


def run_startup(folder, cells_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = (ROOT / "tests/cases/startup_case.sp").read_text().format(models=models, root=ROOT, cells=folder / "cells.spice")
    (folder / "startup_case.sp").write_text(deck)
    # the kit's init, as signoff gives it; without it the same netlist biases differently
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "startup_case.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0 and (folder / "startup.dat").exists(), f"ngspice failed, see {folder / 'run.log'}"
    environment = dict(os.environ, SIGNOFF_RAMP="1u")
    return subprocess.run([sys.executable, str(ROOT / "meas" / "startup.py"), str(folder)],
                          capture_output=True, text=True, env=environment, timeout=120)


def test_intact_reference_settles(tmp_path):
    done = run_startup(tmp_path, netlists())
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^settle_us = ", done.stdout), done.stdout


def test_reference_without_start_up_device_fails(tmp_path):
    done = run_startup(tmp_path, netlists(without=START_UP_DEVICE))
    assert done.returncode == 0, done.stderr
    assert "settle_us" not in done.stdout, done.stdout
    assert done.stdout.strip(), "the script should say why it printed no figure"
