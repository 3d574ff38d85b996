import json
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_supply, write_two_ports

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_tables as tables  # noqa: E402

RUN = "signoff run of test"
FREQUENCY = np.array([2.40e9, 2.44e9, 2.48e9])
CODE = np.arange(32)[:, None]
CELLS = "* The cells of bench sp\n* vga1, extracted by Magic\n.subckt vga1 a b\n.ends\n* iref\n.subckt iref a\n.ends\n"

LIMITS = """
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.7
temp = 85

[[spec]]
name = "gain_max"
figure = "sp.gain_max_db"
min = 10
unit = "dB"

[[spec]]
name = "gain_step"
figure = "sp.step_min_db"
min = 0.01
unit = "dB"

[[spec]]
name = "phase_spread"
figure = "sp.phase_spread_deg"
max = 6
unit = "deg"

[[spec]]
name = "phase_spread_mismatch"
figure = "sp.phase_spread_deg"
max = 6
unit = "deg"
samples = 3

[[spec]]
name = "phase_spread_uncompensated"
figure = "uncomp.phase_spread_deg"
unit = "deg"
stretch = true
corners = ["tt"]
reason = "tt alone"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -10
unit = "dB"

[[spec]]
name = "s22"
figure = "sp.s22_max_db"
max = -10
unit = "dB"

[[spec]]
name = "model_agreement"
figure = "model.spread_error_deg"
max = 1.5
unit = "deg"
"""

OWN = """
include = "signoff/aquastep.limits.toml"

[[spec]]
name = "gain_step_pin_skew"
figure = "sp.step_min_db"
min = 0.01
unit = "dB"
at = { dv4 = -0.02 }
"""

VALUES = [
    ("gain_max", "tt", 20.0, "dB"),
    ("gain_max", "ss", 14.0, "dB"),
    ("gain_step", "tt", 0.11, "dB"),
    ("gain_step", "ss", 0.12, "dB"),
    ("phase_spread", "tt", 1.5, "deg"),
    ("phase_spread", "ss", 2.5, "deg"),
    ("phase_spread_mismatch", "tt sample 1", 1.7, "deg"),
    ("phase_spread_mismatch", "tt sample 2", 1.9, "deg"),
    ("phase_spread_mismatch", "tt sample 3", 1.6, "deg"),
    ("phase_spread_uncompensated", "tt", 4.2, "deg"),
    ("s11", "tt", -20.0, "dB"),
    ("s11", "ss", -15.0, "dB"),
    ("s22", "tt", -18.0, "dB"),
    ("s22", "ss", -19.0, "dB"),
    ("gain_step_pin_skew", "tt dv4=-0.02", 0.13, "dB"),
    ("gain_step_pin_skew", "ss dv4=-0.02", 0.10, "dB"),
]


# SYNTHETIC RUNS

def s_parameters(gain_db, phase_deg):
    s = np.zeros(gain_db.shape + (2, 2), dtype=complex)
    s[..., 0, 0] = 0.1
    s[..., 1, 1] = 0.1
    s[..., 0, 1] = 0.001
    s[..., 1, 0] = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    return s


def write_values(folder, values):
    path = Path(folder) / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in values]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, values, verdict="PASS"):
    folder = Path(folder)
    write_values(folder, values)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {}}))
    for row, where, _, _ in values:
        bench = "uncomp" if row.endswith("uncompensated") else "sp"
        place = folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
        place.mkdir(parents=True, exist_ok=True)
        (place / "cells.spice").write_text(CELLS)


def write_codes(folder, gain_db, phase_deg):
    write_two_ports(folder, "sp", FREQUENCY, s_parameters(gain_db, phase_deg))
    write_supply(folder, 12e-3)


@pytest.fixture
def project(tmp_path):
    """A project root with the IP's configuration, a whole run and a crossed-corner run."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "aquastep.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "aquastep.toml").write_text(OWN)
    run = tmp_path / "runs" / "aquastep"
    write_run(run, VALUES)
    write_codes(run / "spec" / "sp" / "tt", -5 + 0.5 * CODE + 0 * FREQUENCY, 30 + 0 * CODE * FREQUENCY)
    crossed = tmp_path / "runs" / "cross_corners.sim.sp"
    write_values(crossed, [value for value in VALUES if value[0] in tables.CROSSED_ROWS] + [
        ("phase_spread", "ff_rchigh_cold", 3.6, "deg"), ("gain_max", "ff_rchigh_cold", 22.0, "dB"),
        ("gain_step", "ff_rchigh_cold", 0.13, "dB"), ("s11", "ff_rchigh_cold", -18.0, "dB"),
        ("s22", "ff_rchigh_cold", -17.0, "dB"),
    ])
    return tmp_path


def lines_of(table, name):
    return [line for line in table if line.startswith(f"| {name} ")]


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


# WORST CORNER

MIN_ROW = tables.Row("low", "sp.x", 1.0, None, "dB", False, 0, [], True)
MAX_ROW = tables.Row("high", "sp.x", None, 5.0, "dB", False, 0, [], True)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    values = [tables.Value("tt", 3.0, "dB"), tables.Value("ss", 2.0, "dB"), tables.Value("ff", 4.0, "dB")][::order]
    assert tables.worst(MIN_ROW, values).where == "ss"
    assert tables.worst(MAX_ROW, values).where == "ff"


def test_worst_of_a_two_sided_row_is_nearest_either_bound():
    row = tables.Row("band", "sp.x", 0.0, 10.0, "", False, 0, [], True)
    values = [tables.Value("tt", 5.0, ""), tables.Value("ss", 9.0, ""), tables.Value("ff", 2.0, "")]
    assert tables.worst(row, values).where == "ss"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_the_rows_table(project, order):
    run = project / "runs" / "aquastep"
    write_run(run, VALUES[::order])
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    table = tables.rows_table([(config, run)], RUN)
    assert cells(lines_of(table, "gain_max")[0])[2:4] == ["20.00 dB", "14.00 dB at ss"]
    assert cells(lines_of(table, "s11")[0])[2:4] == ["-20.00 dB", "-15.00 dB at ss"]
    assert cells(lines_of(table, "s22")[0])[2:4] == ["-18.00 dB", "-18.00 dB at tt"]
    assert cells(lines_of(table, "phase_spread_mismatch")[0])[4] == "1.900 deg, sample 2 of 3"
    assert cells(lines_of(table, "gain_step_pin_skew (project row)")[0])[2:4] == ["0.1300 dB", "0.1000 dB at ss"]


# ROWS TABLE

def test_row_without_figure_is_not_run(project):
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    table = tables.rows_table([(config, project / "runs" / "aquastep")], RUN)
    line = cells(lines_of(table, "model_agreement")[0])
    assert line[2:4] == ["not run", "not run"]
    assert line[5] == "not run"
    assert line[6] == "model"
    assert "met" not in line[5]


def test_row_missing_at_a_corner_is_incomplete(project):
    run = project / "runs" / "aquastep"
    write_run(run, [value for value in VALUES if value[:2] != ("gain_max", "ss")])
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    line = cells(lines_of(tables.rows_table([(config, run)], RUN), "gain_max")[0])
    assert line[5] == "incomplete (no figure at ss)"


def test_limits_status_and_source(project):
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    table = tables.rows_table([(config, project / "runs" / "aquastep")], RUN)
    assert RUN in table[0]
    assert cells(lines_of(table, "gain_max")[0])[1:] == [
        "at least 10 dB", "20.00 dB", "14.00 dB at ss", "n/a", "met", "extracted vga1", "aquastep"]
    assert cells(lines_of(table, "phase_spread_uncompensated (stretch)")[0])[1:6] == [
        "no limit", "4.200 deg", "tt only", "n/a", "printed only"]
    assert any("vga1 extracted; iref schematic" in line for line in table)


def test_unmet_row(project):
    run = project / "runs" / "aquastep"
    write_run(run, [(row, where, 7.0 if (row, where) == ("phase_spread", "ss") else value, unit)
                    for row, where, value, unit in VALUES])
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    assert cells(lines_of(tables.rows_table([(config, run)], RUN), "phase_spread")[0])[5] == "not met"


def test_mixed_netlists_fail(project):
    run = project / "runs" / "aquastep"
    (run / "spec" / "sp" / "ss" / "cells.spice").write_text(CELLS.replace(", extracted by Magic", ""))
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    with pytest.raises(ValueError, match="mixes netlists"):
        tables.rows_table([(config, run)], RUN)


def test_missing_cells_file_fails(project):
    run = project / "runs" / "aquastep"
    (run / "spec" / "sp" / "ss" / "cells.spice").unlink()
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    with pytest.raises(FileNotFoundError):
        tables.rows_table([(config, run)], RUN)


def test_missing_values_file_fails(project):
    (project / "runs" / "aquastep" / "spec" / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        tables.build_tables([project / "runs" / "aquastep"], project / "runs" / "cross_corners.sim.sp", RUN, root=project)


@pytest.mark.parametrize("text", ["nan", "", "1.2.3", "20.0,extra"])
def test_garbled_value_fails(project, text):
    run = project / "runs" / "aquastep"
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain_max,tt,20.0,", f"gain_max,tt,{text},"))
    with pytest.raises(ValueError):
        tables.read_values(run)


def test_unit_other_than_the_rows_fails(project):
    run = project / "runs" / "aquastep"
    write_run(run, [(row, where, value, "mdB" if row == "gain_max" else unit) for row, where, value, unit in VALUES])
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    with pytest.raises(ValueError, match="gain_max"):
        tables.rows_table([(config, run)], RUN)


def test_row_unknown_to_the_configuration_fails(project):
    run = project / "runs" / "aquastep"
    write_run(run, VALUES + [("gain_min", "tt", 1.0, "dB")])
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    with pytest.raises(ValueError, match="gain_min"):
        tables.rows_table([(config, run)], RUN)


def test_include_is_followed_and_own_rows_come_last(project):
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    assert [row.name for row in config.rows][-1] == "gain_step_pin_skew"
    assert config.rows[0].specification and not config.rows[-1].specification
    assert config.corners == ["tt", "ss"]


# 32 CODES
# The files hold nine digits, so figures are compared to 1e-6.

def test_known_code_set(project):
    # Even codes lead code 31 by 4 degrees at 2.44 GHz and by 6 degrees at the band edges
    folder = project / "runs" / "aquastep" / "spec" / "sp" / "tt"
    lead = np.where(CODE % 2 == 0, 1, 0) * np.array([6.0, 4.0, 6.0])
    gain_db = -5 + 0.5 * CODE + 0.25 * (CODE >= 16) + 0 * FREQUENCY
    write_codes(folder, gain_db, 30 + lead)
    result = tables.code_figures(tables.read_two_ports(folder, "sp"))
    assert result["rms_error_deg"] == pytest.approx(2.0, abs=1e-6)
    assert result["spread_centre_deg"] == pytest.approx(4.0, abs=1e-6)
    assert result["spread_band_deg"] == pytest.approx(6.0, abs=1e-6)
    assert result["phase_deg"][[0, 1, 30, 31]] == pytest.approx([4.0, 0.0, 4.0, 0.0], abs=1e-6)
    assert result["step_db"][0] == pytest.approx(0.5, abs=1e-6)
    assert result["step_db"][15] == pytest.approx(0.75, abs=1e-6)

    table = tables.codes_table(folder, RUN)
    assert RUN in table[0]
    assert cells(lines_of(table, "0")[0]) == ["0", "0", "0", "0", "0", "0", "-5.00", "4.00", "n/a"]
    assert cells(lines_of(table, "16")[0]) == ["16", "1", "0", "0", "0", "0", "3.25", "4.00", "0.750"]
    assert cells(lines_of(table, "19")[0])[1:6] == ["1", "0", "0", "1", "1"]
    assert any(line.startswith("| RMS phase error at 2.44 GHz | 2.00 deg |") for line in table)


@pytest.mark.parametrize("top", [179.0, -179.0])
def test_phase_across_180_degrees(project, top):
    folder = project / "runs" / "aquastep" / "spec" / "sp" / "tt"
    phase_deg = np.where(CODE % 2 == 1, top, top + 2.0) + 0 * FREQUENCY
    write_codes(folder, 0.5 * CODE + 0 * FREQUENCY, phase_deg)
    result = tables.code_figures(tables.read_two_ports(folder, "sp"))
    assert result["phase_deg"][[0, 31]] == pytest.approx([2.0, 0.0], abs=1e-6)
    assert result["rms_error_deg"] == pytest.approx(1.0, abs=1e-6)
    assert result["spread_centre_deg"] == pytest.approx(2.0, abs=1e-6)


def test_missing_code_file_fails(project):
    folder = project / "runs" / "aquastep" / "spec" / "sp" / "tt"
    (folder / "sp_7.dat").unlink()
    with pytest.raises(FileNotFoundError):
        tables.codes_table(folder, RUN)


def test_no_point_at_the_centre_fails(tmp_path):
    write_two_ports(tmp_path, "sp", np.array([2.40e9, 2.45e9, 2.48e9]), s_parameters(0.5 * CODE + 0 * FREQUENCY, 0 * CODE + 0 * FREQUENCY))
    with pytest.raises(ValueError, match="2.44 GHz"):
        tables.code_figures(tables.read_two_ports(tmp_path, "sp"))


# CORNER TABLES

def test_crossed_table(project):
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    table = tables.crossed_table(project / "runs" / "cross_corners.sim.sp", config, RUN)
    assert RUN in table[0]
    assert cells(lines_of(table, "ff_rchigh_cold")[0]) == ["ff_rchigh_cold", "22.00", "0.1300", "3.600", "-18.00", "-17.00"]
    assert cells(lines_of(table, "worst")[0]) == [
        "worst", "14.00 at ss", "0.1100 at tt", "3.600 at ff_rchigh_cold", "-15.00 at ss", "-17.00 at ff_rchigh_cold"]
    assert cells(lines_of(table, "limit")[0])[1] == "at least 10 dB"


def test_crossed_table_without_a_row_fails(project):
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    crossed = project / "runs" / "cross_corners.sim.sp"
    write_values(crossed, [value for value in VALUES if value[0] in ("gain_max", "s11")])
    with pytest.raises(ValueError, match="gain_step"):
        tables.crossed_table(crossed, config, RUN)


def test_compensation_table(project):
    config = tables.read_config(project / "signoff" / "aquastep.toml", project)
    table = tables.compensation_table(project / "runs" / "aquastep", config, RUN)
    assert RUN in table[0]
    assert cells(lines_of(table, "tt")[0]) == ["tt", "1.50", "4.20"]
    assert cells(lines_of(table, "ss")[0]) == ["ss", "2.50", "not run"]


# DATASHEET

def datasheet_text(run="RUN"):
    pairs = [f"{tables.BEGIN.format(name=name, run=run)}\n{tables.END.format(name=name)}" for name in tables.TABLES]
    return "# Datasheet\n\nProse before.\n\n## Tables\n\n" + "\n\nBetween.\n\n".join(pairs) + "\n\nProse after.\n"


def test_datasheet_markers_are_filled_and_prose_kept(project):
    path = project / "datasheet.md"
    path.write_text(datasheet_text())
    arguments = [str(project / "runs" / "aquastep"), "--crossed", str(project / "runs" / "cross_corners.sim.sp"),
                 "--run", RUN, "--crossed-run", "crossed run", "--datasheet", str(path), "--root", str(project)]
    assert tables.main(arguments) == 0
    first = path.read_text()
    assert first.count("Between.") == 3 and "Prose before." in first and first.endswith("Prose after.\n")
    assert first.count(f"from {RUN}) -->") == 3
    assert first.count("from crossed run) -->") == 1
    assert "| worst | 14.00 at ss |" in first.split("from crossed run) -->")[1]
    assert "| model_agreement | at most 1.5 deg | not run |" in first

    # A second pass replaces the tables rather than adding to them
    assert tables.main(arguments) == 0
    assert path.read_text() == first


@pytest.mark.parametrize("damage", ["drop", "repeat"])
def test_datasheet_marker_problems_fail(project, damage):
    text = datasheet_text()
    pair = f"{tables.BEGIN.format(name='codes', run='RUN')}\n{tables.END.format(name='codes')}"
    text = text.replace(pair, "" if damage == "drop" else pair + "\n\n" + pair)
    with pytest.raises(ValueError, match="codes"):
        tables.replace_table(text, "codes", RUN, ["table"])
