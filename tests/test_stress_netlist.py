import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import stress_netlist  # noqa: E402

# A unit strip of two Mc fingers between two dummies, and a transconductor row of dummy, Mt, Mt,
# shorted dummy, replica, off dummy, Mt, Mt, dummy in one diffusion at a 0.48 um pitch
NETLIST = """* core
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X1 out cas a vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X2 a cas out vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X4 a in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 vss in a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X6 ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X7 vss vss ib vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X8 a in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X9 vss in a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X10 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
"""
UNITS = [(0.0, "dummy"), (1.01, "mc"), (1.45, "mc"), (2.46, "dummy")]
ROW = ["dummy", "mt", "mt", "shorted", "replica", "off", "mt", "mt", "dummy"]
ROW_X0 = 10.0


def write_core(folder, extra_gate=False, units=UNITS):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    diffusion, poly = (layout.layer(*layer) for layer in (stress_netlist.DIFFUSION, stress_netlist.POLY))
    records = ["x_um,y_um,device"]

    # unit strips, each gate 0.29 um from its strip's outer end
    for gates in ([units[0][0]], [units[1][0], units[2][0]], [units[3][0]]):
        top.shapes(diffusion).insert(db.DBox(gates[0] - 0.365, 0, gates[-1] + 0.365, 1.2))
    for x, device in units:
        top.shapes(poly).insert(db.DBox(x - 0.075, -0.13, x + 0.075, 1.33))
        records.append(f"{x:.3f},0.600,{device}")

    # transconductor row, 0.31 um from the first gate's edge to the diffusion's end
    xs = [ROW_X0 + 0.48 * index for index in range(len(ROW))]
    top.shapes(diffusion).insert(db.DBox(xs[0] - 0.385, 5, xs[-1] + 0.385, 10))
    for x, device in zip(xs, ROW):
        top.shapes(poly).insert(db.DBox(x - 0.075, 4.87, x + 0.075, 10.13))
        records.append(f"{x:.3f},7.500,{device}")
    if extra_gate:
        top.shapes(poly).insert(db.DBox(5.0 - 0.075, -0.13, 5.0 + 0.075, 1.33))
        top.shapes(diffusion).insert(db.DBox(4.6, 0, 5.4, 1.2))

    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "core.gds"))
    (folder / "core.fingers").write_text("\n".join(records) + "\n")
    (folder / "core.spice").write_text(NETLIST)


def run(folder):
    out = folder / "stress" / "core.spice"
    status = stress_netlist.main(["core", "--gds", str(folder / "core.gds"), "--fingers", str(folder / "core.fingers"),
                                  "--netlist", str(folder / "core.spice"), "--out", str(out)])
    return status, out


# KNOWN ANSWER

def test_every_device_takes_its_drawn_values(tmp_path, capsys):
    write_core(tmp_path)
    status, out = run(tmp_path)
    assert status == 0
    lines = out.read_text().splitlines()
    # the strip's fingers: 0.29 um on the drain side, 0.73 um across the shared source
    assert lines[2].endswith("sa=0.29 sb=0.73") and lines[3].endswith("sa=0.73 sb=0.29")
    # Mt at row places 1, 2, 6 and 7 of 0 to 8: 0.31 + 0.48 n from the left end
    assert [line.split()[-2:] for line in (lines[5], lines[6], lines[9], lines[10])] == [
        ["sa=0.79", "sb=3.67"], ["sa=1.27", "sb=3.19"], ["sa=3.19", "sb=1.27"], ["sa=3.67", "sb=0.79"]]
    assert lines[7].endswith("sa=2.23 sb=2.23")  # replica in the middle
    assert lines[8].endswith("sa=2.71 sb=1.75")  # off dummy
    # transistors with every terminal on vss keep their extracted lines
    assert "sa=" not in lines[1] + lines[4] + lines[11]
    printed = capsys.readouterr().out
    assert "replica        1           2.23            2.23" in printed


def test_device_from_its_nets():
    assert stress_netlist.device_of("out", "cas", "a") == "mc"
    assert stress_netlist.device_of("a", "cas", "vdump") == "md"
    assert stress_netlist.device_of("s", "g3i", "out") == "g3"
    assert stress_netlist.device_of("vss", "vss", "ib") == "off"
    with pytest.raises(SystemExit, match="no drawn device"):
        stress_netlist.device_of("out", "vss", "a")


# MISSING OR GARBLED INPUT

def test_unrecorded_gate_fails(tmp_path):
    write_core(tmp_path, extra_gate=True)
    with pytest.raises(SystemExit, match="did not record"):
        run(tmp_path)


def test_more_transistors_than_fingers_fail(tmp_path):
    write_core(tmp_path)
    (tmp_path / "core.spice").write_text(NETLIST + "X11 out cas a vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15\n")
    with pytest.raises(SystemExit, match="more mc transistors"):
        run(tmp_path)


def test_fewer_transistors_than_fingers_fail(tmp_path):
    write_core(tmp_path)
    (tmp_path / "core.spice").write_text(NETLIST.replace("X1 out cas a vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15\n", ""))
    with pytest.raises(SystemExit, match="no transistor"):
        run(tmp_path)


def test_finger_missing_from_the_gds_fails(tmp_path):
    write_core(tmp_path, units=UNITS)
    records = (tmp_path / "core.fingers").read_text() + "20.000,0.600,mc\n"
    (tmp_path / "core.fingers").write_text(records)
    with pytest.raises(SystemExit, match="0 gates in the GDS at the mc finger"):
        run(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_core(tmp_path)
    (tmp_path / "core.fingers").write_text("x_um,y_um,device\n1.01,zero,mc\n")
    with pytest.raises(SystemExit, match="could not convert"):
        run(tmp_path)


def test_netlist_with_sa_already_fails(tmp_path):
    write_core(tmp_path)
    (tmp_path / "core.spice").write_text(NETLIST.replace("w=1.2 l=0.15\nX2", "w=1.2 l=0.15 sa=1\nX2"))
    with pytest.raises(SystemExit, match="already carries sa or sb"):
        run(tmp_path)
