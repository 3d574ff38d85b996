import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import stress_netlist  # noqa: E402

NETLIST = """* core
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X1 out cas a vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X2 out cas a vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X4 a in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
"""


def write_row(path, strips):
    """A row of diffusion strips, each a list of gate centres, all under the lvt implant."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    diffusion, poly, lvt = (layout.layer(*layer) for layer in (stress_netlist.DIFFUSION, stress_netlist.POLY, stress_netlist.LVT))
    for gates in strips:
        top.shapes(diffusion).insert(db.DBox(gates[0] - 0.365, 0, gates[-1] + 0.365, 1.2))
        for x in gates:
            top.shapes(poly).insert(db.DBox(x - 0.075, -0.13, x + 0.075, 1.33))
    top.shapes(lvt).insert(db.DBox(-5, -1, 20, 3))
    layout.write(str(path))


def test_pair_between_dummies(tmp_path, capsys):
    write_row(tmp_path / "core.gds", [[0.0], [1.01, 1.45], [2.46]])
    (tmp_path / "core.spice").write_text(NETLIST)
    out = tmp_path / "stress" / "core.spice"
    assert stress_netlist.main(["core", "--gds", str(tmp_path / "core.gds"), "--netlist", str(tmp_path / "core.spice"), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[2].endswith("sa=0.29 sb=0.73") and lines[3].endswith("sa=0.29 sb=0.73")
    assert "sa=" not in lines[1] + lines[4] + lines[5]


def test_units_of_two_contexts_fail(tmp_path):
    write_row(tmp_path / "core.gds", [[0.0], [1.01, 1.45], [2.46], [3.47]])
    (tmp_path / "core.spice").write_text(NETLIST)
    with pytest.raises(SystemExit, match="do not share one diffusion context"):
        stress_netlist.main(["core", "--gds", str(tmp_path / "core.gds"), "--netlist", str(tmp_path / "core.spice"), "--out", str(tmp_path / "x.spice")])


def test_unit_count_must_match(tmp_path):
    write_row(tmp_path / "core.gds", [[0.0], [1.01, 1.45], [2.46, 2.9], [3.91]])
    (tmp_path / "core.spice").write_text(NETLIST)
    with pytest.raises(SystemExit, match="2 units in .* but 4 unit gates"):
        stress_netlist.main(["core", "--gds", str(tmp_path / "core.gds"), "--netlist", str(tmp_path / "core.spice"), "--out", str(tmp_path / "x.spice")])
