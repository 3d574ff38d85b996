import numpy as np
import pytest

from conftest import CASES, figures, run_meas, write_wrdata

import power

TIME = np.linspace(0, 4e-6, 5)


# CASE GENERATOR

def write_power(folder, idd0, idd31):
    write_wrdata(folder / "power.dat", ("time", TIME), {"idd0": idd0, "idd31": idd31})


def make_cases():
    write_power(CASES / "power_more_at_31", 12e-3, 14e-3)
    write_power(CASES / "power_more_at_0", 14e-3, 12e-3)


# KNOWN ANSWERS

@pytest.mark.parametrize("case, idd0, idd31", [("power_more_at_31", 12.0, 14.0), ("power_more_at_0", 14.0, 12.0)])
def test_known_answer(case, idd0, idd31):
    result = run_meas("power", CASES / case, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    expected = {"idd0_ma": idd0, "idd31_ma": idd31, "power_mw": 25.2}
    assert figures(result.stdout) == (pytest.approx(expected, abs=1e-6), [])


def test_supply_voltage_from_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    power.main([CASES / "power_more_at_0"])
    assert figures(capsys.readouterr().out)[0]["power_mw"] == pytest.approx(23.8, abs=1e-6)


# BAD INPUT

def test_supply_voltage_required():
    assert run_meas("power", CASES / "power_more_at_0").returncode != 0


@pytest.mark.parametrize("idd0, idd31", [(0.0, 14e-3), (-12e-3, 14e-3)])
def test_current_must_be_positive(tmp_path, monkeypatch, idd0, idd31):
    write_power(tmp_path, idd0, idd31)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        power.main([tmp_path])


def test_current_must_be_one_value(tmp_path, monkeypatch):
    write_power(tmp_path, np.linspace(11e-3, 13e-3, 5), 14e-3)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        power.main([tmp_path])


def test_missing_vector(tmp_path):
    write_wrdata(tmp_path / "power.dat", ("time", TIME), {"idd0": 12e-3})
    assert run_meas("power", tmp_path, SIGNOFF_VDD="1.8").returncode != 0


if __name__ == "__main__":
    make_cases()
