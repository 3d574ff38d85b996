import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweep_table  # noqa: E402

VALUES = CASES / "sweep" / "values.csv"
ROW = "phase_spread_uncompensated"
HEADER = "row,where,value,unit,netlist\n"


def write_values(path, lines):
    path.write_text(HEADER + "".join(f"{ROW},{where},{value},deg,extracted\n" for where, value in lines))
    return path


# WORST CASE OF EACH SETTING

def test_worst_corner_of_each_setting():
    lines = sweep_table.worst_by_setting(sweep_table.read_values(VALUES, [ROW]), ROW, "max")
    assert lines[0] == "| Setting | Worst of 2 corners | Where |"
    # the worst corner is tt for one setting and ss_hot for the other
    assert lines[2] == "| lm1=1n lm2=0.8n | 2.500 | tt |"
    assert lines[3] == "| lm1=1n lm2=1.2n | 3.500 | ss_hot |"
    assert lines[-1] == "Smallest worst case: lm1=1n lm2=0.8n, 2.500 at tt"


def test_worst_as_lowest():
    lines = sweep_table.worst_by_setting(sweep_table.read_values(VALUES, [ROW]), ROW, "min")
    assert lines[2] == "| lm1=1n lm2=0.8n | 1.500 | ss_hot |"
    assert lines[3] == "| lm1=1n lm2=1.2n | 1.000 | tt |"
    assert lines[-1] == "Largest worst case: lm1=1n lm2=0.8n, 1.500 at ss_hot"


def test_settings_in_numeric_order(tmp_path):
    path = write_values(tmp_path / "values.csv", [("tt lm2=0.7n", 1.0), ("tt lm2=0.75n", 2.0), ("tt lm2=1n", 3.0)])
    lines = sweep_table.worst_by_setting(sweep_table.read_values(path, [ROW]), ROW, "max")
    assert [line.split(" | ")[0] for line in lines[2:5]] == ["| lm2=0.7n", "| lm2=0.75n", "| lm2=1n"]


def test_coarse_and_fine_runs_together(tmp_path):
    coarse = write_values(tmp_path / "coarse.csv", [("tt lm2=0.7n", 2.0), ("ss_hot lm2=0.7n", 2.2)])
    fine = write_values(tmp_path / "fine.csv", [("tt lm2=0.725n", 1.5), ("ss_hot lm2=0.725n", 1.9)])
    lines = sweep_table.worst_by_setting(sweep_table.read_values([coarse, fine], [ROW]), ROW, "max")
    assert lines[-1] == "Smallest worst case: lm2=0.725n, 1.900 at ss_hot"


def test_runs_that_disagree_fail(tmp_path):
    first = write_values(tmp_path / "first.csv", [("tt lm2=0.7n", 2.0)])
    second = write_values(tmp_path / "second.csv", [("tt lm2=0.7n", 2.1)])
    with pytest.raises(ValueError):
        sweep_table.read_values([first, second], [ROW])


# FINE GRID

def test_fine_grid_about_best_pair():
    values = sweep_table.read_values(VALUES, [ROW])
    assert sweep_table.fine_grid(values, ROW) == ["--at lm1=0.8n,1n,1.2n", "--at lm2=0.7n,0.725n,0.75n,0.775n,0.8n,0.825n,0.85n,0.875n,0.9n"]


def test_fine_grid_needs_both_coils(tmp_path):
    path = write_values(tmp_path / "values.csv", [("tt lm2=0.7n", 1.0)])
    with pytest.raises(ValueError):
        sweep_table.fine_grid(sweep_table.read_values(path, [ROW]), ROW)


# CORNER TABLE

def test_corner_table():
    lines = sweep_table.corner_table(sweep_table.read_values(VALUES, ["gain_max"]), ["gain_max"])
    assert lines[2:] == ["| ss_hot | 15.500 |", "| tt | 20.000 |"]


def test_corner_table_shows_supply(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    (tmp_path / "crossed.toml").write_text(
        'include = "limits.toml"\ncorner = [\n'
        '  { name = "ss_rclow_hot_1v9", process = "ss", vdd = 1.9, temp = 85, res = "low", cap = "low" },\n]\n')
    corners = sweep_table.read_corners(tmp_path / "crossed.toml", root=tmp_path)
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gain_max,tt,20.0,dB,extracted\ngain_max,ss_rclow_hot_1v9,21.0,dB,extracted\n"
                    "gain_max,tt vdd=1.7,19.0,dB,extracted\n")
    lines = sweep_table.corner_table(sweep_table.read_values(path, ["gain_max"]), ["gain_max"], corners)
    assert lines[0] == "| Corner | FET | R and C | Temp (C) | VDD (V) | gain_max |"
    assert lines[2:] == ["| ss_rclow_hot_1v9 | ss | low | 85 | 1.9 | 21.000 |",
                         "| tt | tt | typical | 27 | 1.8 | 20.000 |",
                         "| tt vdd=1.7 | tt | typical | 27 | 1.7 | 19.000 |"]


def test_corner_without_figure_is_listed(tmp_path):
    (tmp_path / "crossed.toml").write_text(
        'corner = [\n'
        '  { name = "tt", process = "tt", vdd = 1.8, temp = 27 },\n'
        '  { name = "ff_rclow_hot_1v9", process = "ff", vdd = 1.9, temp = 85, res = "low", cap = "low" },\n]\n')
    corners = sweep_table.read_corners(tmp_path / "crossed.toml", root=tmp_path)
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "stage_phase_spread,tt,0.5,deg,extracted\n")
    lines = sweep_table.corner_table(sweep_table.read_values(path, ["stage_phase_spread"]), ["stage_phase_spread"], corners)
    assert lines[2:] == ["| tt | tt | typical | 27 | 1.8 | 0.500 |",
                         "| ff_rclow_hot_1v9 | ff | low | 85 | 1.9 | no value |"]


def test_unknown_corner_fails(tmp_path):
    (tmp_path / "crossed.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    corners = sweep_table.read_corners(tmp_path / "crossed.toml", root=tmp_path)
    with pytest.raises(ValueError):
        sweep_table.corner_table(sweep_table.read_values(VALUES, ["gain_max"]), ["gain_max"], corners)


# BAD INPUT

def test_missing_row_fails():
    with pytest.raises(ValueError):
        sweep_table.read_values(VALUES, ["phase_spread"])


@pytest.mark.parametrize("text", ["nan", "", "1.2.3"])
def test_garbled_value_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace(",2.5,", f",{text},"))
    with pytest.raises(ValueError):
        sweep_table.read_values(path, [ROW])


def test_setting_without_every_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in VALUES.read_text().splitlines() if "ss_hot lm1=1n lm2=1.2n" not in line))
    with pytest.raises(ValueError):
        sweep_table.worst_by_setting(sweep_table.read_values(path, [ROW]), ROW, "max")


# FIGURES FROM THE RUN FOLDERS

def write_post(folder, corner, text):
    run = folder / corner
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_post_logs_with_a_silent_run(tmp_path):
    write_post(tmp_path, "tt", "idd_ma = 9.77\nphase_spread_deg = 0.195\n")
    write_post(tmp_path, "ss_hot", "idd_ma = 8.5\nphase_spread_deg = 0.62\n")
    write_post(tmp_path, "ff_rclow_hot_1v9", "supply current 14.85 mA lies outside 4.90 to 14.70 mA, so no figure is printed\n")
    values, reasons = sweep_table.read_post_logs(tmp_path, ["phase_spread_deg"])
    assert values == {"phase_spread_deg": {"tt": 0.195, "ss_hot": 0.62}}
    assert reasons == {"ff_rclow_hot_1v9": "supply current 14.85 mA lies outside 4.90 to 14.70 mA, so no figure is printed"}


def test_post_logs_missing_log_fails(tmp_path):
    write_post(tmp_path, "tt", "phase_spread_deg = 0.195\n")
    (tmp_path / "ss_hot").mkdir()
    with pytest.raises(ValueError):
        sweep_table.read_post_logs(tmp_path, ["phase_spread_deg"])


@pytest.mark.parametrize("text", ["phase_spread_deg = nan\n", "phase_spread_deg = 1.2.3\n", "idd_ma = 9.7\n"])
def test_post_logs_garbled_or_short_fails(tmp_path, text):
    write_post(tmp_path, "tt", text)
    with pytest.raises(ValueError):
        sweep_table.read_post_logs(tmp_path, ["phase_spread_deg"])


def test_post_logs_without_runs_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_table.read_post_logs(tmp_path / "absent", ["phase_spread_deg"])


def test_silent_run_fails_the_table(tmp_path, capsys):
    write_post(tmp_path, "tt", "phase_spread_deg = 0.195\n")
    write_post(tmp_path, "ss_hot", "supply current 3.0 mA lies outside 4.90 to 14.70 mA, so no figure is printed\n")
    assert sweep_table.main(["--posts", str(tmp_path), "phase_spread_deg"]) == 1
    assert "ss_hot: no figure, supply current 3.0 mA" in capsys.readouterr().out
