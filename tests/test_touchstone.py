import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import write_two_ports
from common import read_two_ports

TOOL = Path(__file__).resolve().parent.parent / "tools" / "touchstone.py"
sys.path.insert(0, str(TOOL.parent))
import touchstone  # noqa: E402

FREQUENCY = np.logspace(8, 10, 51)


def synthetic_run(folder):
    """stab files whose S-parameters differ by code and frequency in magnitude and phase; s by code."""
    code = np.arange(32)[:, None]
    turn = np.exp(-2j * np.pi * FREQUENCY / 4e9)[None, :]
    s = np.empty((32, len(FREQUENCY), 2, 2), dtype=complex)
    s[..., 0, 0] = -0.2 * turn + 0.001 * code
    s[..., 0, 1] = 0.004j * turn ** 2
    s[..., 1, 0] = 10 ** ((2.7 + 0.6 * code) / 20) * turn ** 3
    s[..., 1, 1] = 0.15 - 0.3j * turn - 0.002j * code
    write_two_ports(folder, "stab", FREQUENCY, s)
    return s


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True, timeout=300)


def test_round_trip(tmp_path):
    s = synthetic_run(tmp_path / "tt")
    result = run_tool(tmp_path / "tt", tmp_path / "touchstone")
    assert result.returncode == 0, result.stderr

    # The tool's input is as exact as the simulator's files (nine digits); its output loses nothing more.
    inputs = read_two_ports(tmp_path / "tt", "stab")
    for code in range(32):
        path = tmp_path / "touchstone" / f"aquastep_code{code:02d}.s2p"
        network = skrf.Network(str(path))
        assert np.array_equal(network.f, inputs[code].f)
        assert np.array_equal(network.s, inputs[code].s)
        assert network.f == pytest.approx(FREQUENCY, rel=1e-8)
        assert np.allclose(network.s, s[code], rtol=1e-7, atol=1e-12)
        assert np.all(network.z0 == 50)

        text = path.read_text()
        assert f"gain code {code} of 0 to 31, corner tt," in text
        assert "tools/touchstone.py" in text
        assert "# Hz S RI R 50" in text


def test_corner_named_in_the_file(tmp_path):
    synthetic_run(tmp_path / "run")
    touchstone.main([str(tmp_path / "run"), str(tmp_path / "out"), "--corner", "ss_hot"])
    assert "corner ss_hot," in (tmp_path / "out" / "aquastep_code31.s2p").read_text()


def test_missing_code_file_fails(tmp_path):
    synthetic_run(tmp_path / "tt")
    (tmp_path / "tt" / "stab_17.dat").unlink()
    result = run_tool(tmp_path / "tt", tmp_path / "touchstone")
    assert result.returncode != 0
    assert "stab_17.dat" in result.stderr


def test_garbled_file_fails(tmp_path):
    synthetic_run(tmp_path / "tt")
    path = tmp_path / "tt" / "stab_4.dat"
    path.write_text(path.read_text().replace("S_2_1", "S_2_2", 1))
    assert run_tool(tmp_path / "tt", tmp_path / "touchstone").returncode != 0


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    assert run_tool(tmp_path / "tt", tmp_path / "touchstone").returncode != 0
