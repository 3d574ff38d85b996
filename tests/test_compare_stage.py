import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_two_ports

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import compare_stage  # noqa: E402

FREQUENCY = np.array([2.38e9, 2.40e9, 2.44e9, 2.48e9, 2.50e9])


def stage(phase_deg, gain_db=None):
    """Two-ports of a stage from each code's S21 phase over FREQUENCY, shape (code, frequency)."""
    phase_deg = np.asarray(phase_deg, dtype=float)
    if gain_db is None:
        gain_db = np.arange(phase_deg.shape[0])[:, None] + np.zeros_like(phase_deg)
    s = np.zeros(phase_deg.shape + (2, 2), dtype=complex)
    s[..., 0, 0] = 0.1
    s[..., 1, 0] = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    s[..., 0, 1] = 0.001
    s[..., 1, 1] = 0.2
    return s


def write(folder, phase_deg):
    write_two_ports(folder, "sp", FREQUENCY, stage(phase_deg))
    return folder


def run(tmp_path, reference, variant, capsys, *more):
    write(tmp_path / "c" / "tt", reference)
    write(tmp_path / "rc" / "tt", variant)
    assert compare_stage.main([str(tmp_path / "c"), str(tmp_path / "rc"), "--codes", str(len(reference)),
                               "--corners", "tt", "--stage", "vga2", "--target", "0.3", *more]) == 0
    return capsys.readouterr().out


# KNOWN ANSWER

def test_change_against_the_reference_code(tmp_path):
    # Every code turns by 40 degrees in the variant except code 1, which turns 0.5 degrees more at
    # 2.44 GHz; only that 0.5 degrees is a change against code 2
    base = np.array([[10.0] * 5, [20.0] * 5, [30.0] * 5])
    shifted = base + 40.0
    shifted[1, 2] += 0.5
    reference = compare_stage.read_run(write(tmp_path / "c", base), range(3))
    variant = compare_stage.read_run(write(tmp_path / "rc", shifted), range(3))
    change = compare_stage.phase_change(reference, variant, 2)
    assert change[1, 2] == pytest.approx(0.5, abs=1e-6)
    assert np.abs(np.delete(change.ravel(), 7)).max() == pytest.approx(0.0, abs=1e-6)
    assert compare_stage.worst(change, [0, 1, 2], FREQUENCY) == pytest.approx((0.5, 1, 2.44e9))


def test_straddling_180_degrees_reads_one_degree(tmp_path, capsys):
    reference = [[179.5] * 5, [0.0] * 5]
    variant = [[-179.5] * 5, [0.0] * 5]
    out = run(tmp_path, reference, variant, capsys)
    assert "vga2   tt                1.000     0" in out


def test_points_outside_the_band_are_not_judged():
    change = np.array([[5.0, 0.1, 0.2, -0.3, 7.0]])
    assert compare_stage.worst(change, [0], FREQUENCY) == pytest.approx((-0.3, 0, 2.48e9))


# WORST PICKED IN BOTH ORDERS

@pytest.mark.parametrize("first, second, expected", [(0.2, -0.6, (-0.6, 1)), (-0.6, 0.2, (-0.6, 0))])
def test_worst_code_in_both_orders(first, second, expected):
    change = np.zeros((3, 5))
    change[0, 1], change[1, 3] = first, second
    value, code, _ = compare_stage.worst(change, [0, 1, 2], FREQUENCY)
    assert (value, code) == pytest.approx(expected)


def test_worst_corner_in_both_orders(tmp_path, capsys):
    flat = [[0.0] * 5, [0.0] * 5]
    for order in (("tt", "ss_hot"), ("ss_hot", "tt")):
        folder = tmp_path / "_".join(order)
        for corner, turn in zip(order, (0.1, 0.4)):
            write(folder / "c" / corner, flat)
            write(folder / "rc" / corner, [[turn] * 5, [0.0] * 5])
        assert compare_stage.main([str(folder / "c"), str(folder / "rc"), "--codes", "2", "--corners", ",".join(order),
                                   "--target", "0.3"]) == 0
        out = capsys.readouterr().out
        assert f"largest 0.400 deg at {order[1]}; target 0.3 deg missed" in out


def test_target_met(tmp_path, capsys):
    out = run(tmp_path, [[0.0] * 5, [0.0] * 5], [[0.25] * 5, [0.0] * 5], capsys)
    assert "largest 0.250 deg at tt; target 0.3 deg met" in out


def test_brief_prints_the_corners_alone(tmp_path, capsys):
    out = run(tmp_path, [[0.0] * 5, [0.0] * 5], [[0.25] * 5, [0.0] * 5], capsys, "--brief")
    assert out.splitlines()[0].startswith("phase against code 1")
    assert "steps at" not in out


def test_further_run_reads_its_change_against_the_first_view(tmp_path, capsys):
    write(tmp_path / "short", [[0.1] * 5, [0.0] * 5])
    out = run(tmp_path, [[0.0] * 5, [0.0] * 5], [[0.25] * 5, [0.0] * 5], capsys, "--more", f"short_s={tmp_path / 'short'}")
    line = next(line for line in out.splitlines() if line.startswith("short_s"))
    assert line.endswith(" 0.100")


# MISSING OR GARBLED INPUT

def test_missing_corner_fails(tmp_path):
    write(tmp_path / "c" / "tt", [[0.0] * 5, [0.0] * 5])
    write(tmp_path / "rc" / "tt", [[0.0] * 5, [0.0] * 5])
    with pytest.raises(SystemExit, match="ss_hot"):
        compare_stage.main([str(tmp_path / "c"), str(tmp_path / "rc"), "--codes", "2", "--corners", "tt,ss_hot"])


def test_missing_code_fails(tmp_path):
    write(tmp_path / "c" / "tt", [[0.0] * 5, [0.0] * 5])
    write(tmp_path / "rc" / "tt", [[0.0] * 5, [0.0] * 5])
    with pytest.raises(SystemExit, match="sp_2.dat"):
        compare_stage.main([str(tmp_path / "c"), str(tmp_path / "rc"), "--codes", "3", "--corners", "tt"])


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "c" / "tt", [[0.0] * 5, [0.0] * 5])
    write(tmp_path / "rc" / "tt", [[0.0] * 5, [0.0] * 5])
    path = tmp_path / "rc" / "tt" / "sp_1.dat"
    path.write_text(path.read_text().replace("e+09", "x+09", 1))
    with pytest.raises(SystemExit, match="could not convert"):
        compare_stage.main([str(tmp_path / "c"), str(tmp_path / "rc"), "--codes", "2", "--corners", "tt"])


def test_other_frequencies_fail(tmp_path):
    write(tmp_path / "c" / "tt", [[0.0] * 5, [0.0] * 5])
    write_two_ports(tmp_path / "rc" / "tt", "sp", FREQUENCY + 1e6, stage([[0.0] * 5, [0.0] * 5]))
    with pytest.raises(SystemExit, match="frequency list"):
        compare_stage.main([str(tmp_path / "c"), str(tmp_path / "rc"), "--codes", "2", "--corners", "tt"])
