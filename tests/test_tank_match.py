import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_supply, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tank_match  # noqa: E402


def polar(ohm, deg):
    return cmath.rect(ohm, math.radians(deg))


def write_impedance(folder, node, code, z):
    write_wrdata(folder / f"tank_{node}_{code}.dat", ("frequency", [2.44e9]), {"z": np.array([z])})


def make_runs(tmp_path, stage_z, chain_z=polar(150, -25), idd=(13e-3, 9.7e-3, 9.2e-3)):
    """Chain and stage folders with every impedance at chain_z, except the stage's at stage_z."""
    chain, vga1, vga2 = (tmp_path / name for name in ("chain", "vga1", "vga2"))
    for code in (3, 28, 31):
        for node in ("lna_out", "v1_out"):
            write_impedance(chain, node, code, chain_z)
    for code in (0, 3):
        write_impedance(vga1, "lna_out", code, stage_z)
    for code in (0, 7):
        write_impedance(vga2, "v1_out", code, chain_z)
    for folder, current in zip((chain, vga1, vga2), idd):
        write_supply(folder, current)
    return ["--chain", str(chain), "--vga1", str(vga1), "--vga2", str(vga2)]


# KNOWN ANSWERS

def test_ratio_of_two_impedances():
    magnitude, angle, error = tank_match.compare(polar(153, -24), polar(150, -25))
    assert magnitude == pytest.approx(1.02, abs=1e-9)
    assert angle == pytest.approx(1.0, abs=1e-9)
    assert error == pytest.approx(math.hypot(1.02 * math.cos(math.radians(1)) - 1, 1.02 * math.sin(math.radians(1))), abs=1e-9)
    assert error == pytest.approx(0.02666, abs=1e-5)


def test_close_match_passes(tmp_path, capsys):
    assert tank_match.main(make_runs(tmp_path, polar(153, -24))) == 0
    table = capsys.readouterr().out
    assert "| vga1 | lna_out | 0 | 28 | 153.0 ohm at -24.00 deg | 150.0 ohm at -25.00 deg | 1.0200 | 1.00 deg | yes (2.7%) |" in table
    assert table.count("| yes") == 4


def test_factor_of_two_fails(tmp_path, capsys):
    assert tank_match.main(make_runs(tmp_path, polar(300, -25))) == 1
    assert "2 of 4 impedances miss" in capsys.readouterr().out


def test_swapped_sign_fails(tmp_path, capsys):
    assert tank_match.main(make_runs(tmp_path, polar(150, 25))) == 1
    assert "| 1.0000 | 50.00 deg | no" in capsys.readouterr().out


# BAD INPUT

def test_missing_file_fails(tmp_path, capsys):
    args = make_runs(tmp_path, polar(150, -25))
    (tmp_path / "vga2" / "tank_v1_out_7.dat").unlink()
    assert tank_match.main(args) == 2
    assert "tank_v1_out_7.dat" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    args = make_runs(tmp_path, polar(150, -25))
    path = tmp_path / "chain" / "tank_lna_out_28.dat"
    path.write_text(path.read_text().replace("e+02", "e+0x", 1))
    assert tank_match.main(args) == 2


def test_real_vector_fails(tmp_path):
    args = make_runs(tmp_path, polar(150, -25))
    write_wrdata(tmp_path / "vga1" / "tank_lna_out_3.dat", ("frequency", [2.44e9]), {"z": np.array([150.0])})
    assert tank_match.main(args) == 2


def test_dead_bias_fails(tmp_path, capsys):
    assert tank_match.main(make_runs(tmp_path, polar(150, -25), idd=(13e-3, 0.2e-3, 9.2e-3))) == 2
    assert "outside" in capsys.readouterr().err
