import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

TESTS = Path(__file__).resolve().parent
MEAS = TESTS.parent / "meas"
CASES = TESTS / "cases"

sys.path.insert(0, str(MEAS))

FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


# WRDATA WRITER

def write_wrdata(path, scale, vectors):
    """Write vectors as ngspice wrdata does with wr_singlescale and wr_vecnames.

    scale is a (name, values) pair, vectors maps names to arrays; a complex
    array takes two columns under one name, and a single value is repeated
    on every row.
    """
    names = [scale[0]]
    columns = [np.asarray(scale[1], dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))

    table = np.column_stack(np.broadcast_arrays(*columns))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as stream:
        stream.write("".join(f" {name:<15}" for name in names) + "\n")
        np.savetxt(stream, table, fmt="% .8e", delimiter=" ")


def write_supply(folder, idd):
    # ngspice puts the operating point's first vector in front as its scale
    write_wrdata(Path(folder) / "supply.dat", ("v(vdd)", [1.8]), {"idd": [idd]})


def write_two_ports(folder, prefix, frequency, s):
    """s has shape (code, frequency, 2, 2)."""
    for code, matrix in enumerate(s):
        vectors = {f"S_{row + 1}_{column + 1}": matrix[:, row, column] for row, column in np.ndindex(2, 2)}
        write_wrdata(Path(folder) / f"{prefix}_{code}.dat", ("frequency", frequency), vectors)


# RUNNING A SCRIPT

def run_meas(script, folder, *args, **env):
    """Run meas/SCRIPT.py as the sign-off tool does and return the finished process."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(env)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, str(MEAS / f"{script}.py"), *map(str, args)],
        env=environment, capture_output=True, text=True, timeout=300,
    )


def figures(stdout):
    """Figures printed as `name = value`; any other line is returned as a sentence."""
    values, sentences = {}, []
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
        elif line.strip():
            sentences.append(line)
    return values, sentences


def assert_no_figure(result):
    values, sentences = figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert values == {}
    assert "=" not in result.stdout
    assert len(sentences) == 1
    assert "error" not in sentences[0].lower()
    return sentences[0]
