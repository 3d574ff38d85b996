import numpy as np
import pytest

from conftest import write_wrdata

from common import Table, spice_number, supply_problem


@pytest.mark.parametrize("text, value", [
    ("1u", 1e-6), ("100u", 100e-6), ("1us", 1e-6), ("2.5n", 2.5e-9), ("1meg", 1e6), ("1M", 1e-3),
    ("1e-6", 1e-6), ("27", 27.0), ("-40", -40.0), (" 1.8 ", 1.8), ("10k", 1e4),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u1", "fast", "1 u", "1..2"])
def test_spice_number_refuses(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_operating_point_scale_is_ignored(tmp_path):
    write_wrdata(tmp_path / "op.dat", ("idd", [1.8]), {"v(out)": [0.9], "IDD": [12e-3]})
    assert Table(tmp_path / "op.dat").scalar("idd") == pytest.approx(12e-3)


def test_scale_written_again_by_name(tmp_path):
    # ngspice repeats the scale and writes it again as a complex vector when it is asked for.
    frequency = np.array([1e3, 1e4])
    write_wrdata(tmp_path / "ac.dat", ("frequency", frequency), {"frequency": frequency + 0j, "v(x)": [1 + 1j, 2 - 1j]})
    table = Table(tmp_path / "ac.dat")
    assert table.real("frequency") == pytest.approx(frequency)
    assert table.complex("V(X)") == pytest.approx(np.array([1 + 1j, 2 - 1j]))
    with pytest.raises(ValueError):
        table.real("v(x)")


def test_header_only_file(tmp_path):
    (tmp_path / "empty.dat").write_text(" frequency       idd\n")
    with pytest.raises(ValueError):
        Table(tmp_path / "empty.dat")


def test_supply_window_edges():
    assert supply_problem(6.65e-3) is None
    assert supply_problem(19.95e-3) is None
    assert "0.02 mA" in supply_problem(0.02e-3)
    assert supply_problem(6.6e-3) is not None
    assert supply_problem(20e-3) is not None
