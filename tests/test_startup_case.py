import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["iref", "lna", "vga1", "vga2", "buf"]
START_UP_DEVICE = "XM11"  # pulls the PMOS gate line down while the reference sits at zero
REFERENCE_RESISTOR = "XRs"
PROBE_RESISTOR = "XRref_probe"

# (process, R and C section of the kit, temperature in C, supply in V)
CORNERS = {
    "tt": ("tt", None, 27, 1.8),
    "ss_lowrc_hot": ("ss", "low", 85, 1.7),
}


def combined_library():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def model_lines(process, rc):
    """The kit's section for the FET corner, moved to another R and C corner where one is given."""
    library = combined_library()
    if rc is None:
        return f".lib {library} {process}"

    # The combined library has no section for a FET corner with other R and C, so the FET corner's
    # own section is copied with its R and C files exchanged.
    text = library.read_text()
    section = re.search(rf"(?ms)^\.lib {process}\n(.*?)^\.endl {process}$", text)
    assert section, f"{library}: no section {process}"
    body = section.group(1)
    for typical, corner in [("parameters_res_nom", f"parameters_res_{rc}"),
                            ("parameters_cap_nom", f"parameters_cap_{rc}"),
                            ("res_typical__cap_typical", f"res_{rc}__cap_{rc}")]:
        assert typical in body, f"{library}: section {process} has no {typical}"
        body = body.replace(typical, corner)
    body = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {library.parent / match.group(1)}", body)
    for path in re.findall(r"(?m)^\.include (\S+)", body):
        assert Path(path).exists(), f"{path} is not in the kit"
    return body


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


def run_startup(folder, cells_text, corner="tt"):
    process, rc, temperature, vdd = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text)
    deck = (ROOT / "tests/cases/startup_case.sp").read_text().format(
        models=model_lines(process, rc), root=ROOT, cells=folder / "cells.spice", temp=temperature, vdd=vdd)
    (folder / "startup_case.sp").write_text(deck)
    # the kit's init, as signoff gives it; without it the same netlist biases differently
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "startup_case.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0 and (folder / "startup.dat").exists(), f"ngspice failed, see {folder / 'run.log'}"
    environment = dict(os.environ, SIGNOFF_RAMP="1u")
    return subprocess.run([sys.executable, str(ROOT / "meas" / "startup.py"), str(folder)],
                          capture_output=True, text=True, env=environment, timeout=120)


def instance(text, name):
    """(device, {parameter: value}) of one instance line, continuation lines joined."""
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        fields = line.split()
        if fields and fields[0].upper() == name.upper():
            nodes_and_device = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            return nodes_and_device[-1], parameters
    pytest.fail(f"no instance {name}")


def test_probe_matches_reference_resistor():
    reference = instance(netlists(), REFERENCE_RESISTOR)
    probe = instance((ROOT / "benches/startup.sp").read_text(), PROBE_RESISTOR)
    assert probe[0] == reference[0]
    for key in ["w", "l", "mult", "m"]:
        assert float(probe[1][key]) == float(reference[1][key]), key


def test_intact_reference_settles(tmp_path):
    done = run_startup(tmp_path, netlists())
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^settle_us = ", done.stdout), done.stdout


def test_intact_reference_settles_at_ss_lowrc_hot(tmp_path):
    done = run_startup(tmp_path, netlists(), corner="ss_lowrc_hot")
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^settle_us = ", done.stdout), done.stdout


def test_reference_without_start_up_device_fails(tmp_path):
    done = run_startup(tmp_path, netlists(without=START_UP_DEVICE))
    assert done.returncode == 0, done.stderr
    assert "settle_us" not in done.stdout, done.stdout
    assert done.stdout.strip(), "the script should say why it printed no figure"
