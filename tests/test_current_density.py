import sys
from pathlib import Path

import pytest

from conftest import write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import current_density  # noqa: E402

LEF = """LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via
END mcon

LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
END met1

LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END via

LAYER met2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
END met2

LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ; # mA per via
END via2

LAYER met3
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 6.8 ; # mA/um
END met3

LAYER met4
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 6.8 ; # mA/um
END met4
"""

# device: fingers and current in mA at codes 0 and 31
DEVICES = {"mt": (20, 2.5, 2.5), "mr": (1, 0.125, 0.125), "mc": (10, 2.27, 1.8), "md": (1, 0.23, 0.18), "mg0_0": (1, 0.0, 0.18)}
RISER_MCON = "0 0 1 1"
RISER_VIA = "2 0 3 1"


def write_cut_gds(path, mcon_cuts, via_cuts):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for (layer, datatype), cuts, x0 in (((67, 44), mcon_cuts, 0.1), ((68, 44), via_cuts, 2.1)):
        index = layout.layer(layer, datatype)
        for cut in range(cuts):
            x = x0 + 0.3 * cut
            top.shapes(index).insert(db.DBox(x, 0.4, x + 0.15, 0.55))
    layout.write(str(path))


def write_layout(folder, out_bus_width=1.5, table_ma=2.5, mcon_cuts=2, via_cuts=2):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in current_density.CELLS:
        rows = [
            "conductor,layer,width_um,units,table_ma,mcon_box,via1_box,via2_box",
            f"out_bus,m2,{out_bus_width},0,{table_ma},,,",
            f"out_riser 1.000,m2,0.26,2,0.5,{RISER_MCON},{RISER_VIA},",
        ]
        (folder / f"{cell}.conductors").write_text("\n".join(rows) + "\n")
        write_cut_gds(folder / f"{cell}.gds", mcon_cuts, via_cuts)


def write_currents(folder, corners=current_density.CORNERS, devices=DEVICES):
    for corner in corners:
        lines = ["code,cell,device,fingers,id_ma"]
        for cell in current_density.CELLS:
            for name, (fingers, code0, code31) in devices.items():
                lines.append(f"0,{cell},{name},{fingers},{code0}")
                lines.append(f"31,{cell},{name},{fingers},{code31}")
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "currents.csv").write_text("\n".join(lines) + "\n")


def write_mirror(folder, signed_ma=2.5, stressed_ma=2.45, corners=current_density.CORNERS):
    """Transconductor currents of the mirror runs of both views for every core."""
    for cell in current_density.CELLS:
        for view, value in (("signed", signed_ma), ("stressed", stressed_ma)):
            for corner in corners:
                write_wrdata(folder / f"{cell}_{view}" / corner / "mirror.dat", ("vsup", [1.8]),
                             {"mt_ma": [value], "mr_ma": [0.125], "ratio": [value / 0.125]})


def run(tmp_path, capsys, mirror=True, signed_ma=2.5, stressed_ma=2.45):
    (tmp_path / "tech.lef").write_text(LEF)
    if mirror:
        write_mirror(tmp_path / "mirror", signed_ma=signed_ma, stressed_ma=stressed_ma)
    status = current_density.main(["--layout", str(tmp_path / "layout"), "--currents", str(tmp_path / "currents"),
                                   "--lef", str(tmp_path / "tech.lef"),
                                   "--mirror-signed", str(tmp_path / "mirror" / "{cell}_signed"),
                                   "--mirror-stressed", str(tmp_path / "mirror" / "{cell}_stressed")])
    return status, capsys.readouterr().out


# KNOWN CASE

def test_known_case_passes(tmp_path, capsys):
    write_layout(tmp_path / "layout")
    write_currents(tmp_path / "currents")
    status, out = run(tmp_path, capsys)
    assert status == 0, out
    # out bus at code 0: Mc 2.27 mA with every switch off, over 1.5 um
    line = next(line for line in out.splitlines() if line.startswith("vga1  out_bus"))
    assert "2.270" in line and "1.513" in line
    # a riser of two Mc fingers, 0.227 mA each, on two cuts
    riser = next(line for line in out.splitlines() if line.startswith("vga1  out_riser") and " via1 " in line)
    assert "0.454" in riser and "2 cuts" in riser and "0.227" in riser


def test_limits_come_from_the_lef(tmp_path):
    (tmp_path / "tech.lef").write_text(LEF)
    assert current_density.lef_limits(tmp_path / "tech.lef") == {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "mcon": 0.36,
                                                                   "via1": 0.29, "via2": 0.48}


# FAILURES

def test_narrow_bus_fails(tmp_path, capsys):
    write_layout(tmp_path / "layout", out_bus_width=0.5)
    write_currents(tmp_path / "currents")
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "OVER" in out and "FAIL vga1 out_bus on m2" in out


def test_one_via_fails(tmp_path, capsys):
    write_layout(tmp_path / "layout", via_cuts=1)
    write_currents(tmp_path / "currents")
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "out_riser on via1" in out


def test_missing_corner_fails(tmp_path, capsys):
    write_layout(tmp_path / "layout")
    write_currents(tmp_path / "currents", corners=current_density.CORNERS[:-1])
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "ss_lowrc_hot/currents.csv is missing" in out


def test_missing_device_fails(tmp_path, capsys):
    write_layout(tmp_path / "layout")
    write_currents(tmp_path / "currents", devices={name: value for name, value in DEVICES.items() if name != "mc"})
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "no current for vga1 mc" in out


def test_table_below_simulation_fails(tmp_path, capsys):
    write_layout(tmp_path / "layout", table_ma=2.0)
    write_currents(tmp_path / "currents")
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "above the layout table's 2.000 mA" in out


def test_lef_without_a_limit_fails(tmp_path):
    (tmp_path / "tech.lef").write_text(LEF.replace("DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via\n", ""))
    with pytest.raises(SystemExit, match="no average DC limit for via"):
        current_density.lef_limits(tmp_path / "tech.lef")


def test_switch_riser_takes_one_finger_of_a_two_finger_unit(tmp_path, capsys):
    # a switch unit of two fingers at 0.30 mA: its riser of two fingers carries 0.30 mA, not 0.60 mA
    devices = dict(DEVICES, mc=(10, 1.0, 1.0), mg0_0=(2, 0.0, 0.30))
    write_layout(tmp_path / "layout")
    write_currents(tmp_path / "currents", devices=devices)
    status, out = run(tmp_path, capsys)
    assert status == 0, out
    riser = next(line for line in out.splitlines() if line.startswith("vga1  out_riser") and " via1 " in line)
    assert "0.300" in riser and "0.150" in riser


# STRESSED VIEW

def test_stressed_view_sets_the_worst_when_larger(tmp_path, capsys):
    # the transconductor runs 10% high with the drawn sa and sb, so the out bus carries 2.497 mA
    write_layout(tmp_path / "layout", table_ma=2.6)
    write_currents(tmp_path / "currents")
    status, out = run(tmp_path, capsys, signed_ma=2.5, stressed_ma=2.75)
    assert status == 0, out
    line = next(line for line in out.splitlines() if line.startswith("vga1  out_bus"))
    assert "2.497" in line and "stressed" in line


def test_signed_off_view_sets_the_worst_when_larger(tmp_path, capsys):
    write_layout(tmp_path / "layout")
    write_currents(tmp_path / "currents")
    status, out = run(tmp_path, capsys)
    assert status == 0, out
    line = next(line for line in out.splitlines() if line.startswith("vga1  out_bus"))
    assert "2.270" in line and "signed-off" in line
    assert "vga1 transconductor current, stressed over signed-off: tt 0.980" in out


def test_replica_current_is_not_scaled():
    devices = current_density.stressed_devices({"mt": 2.0, "mr": 0.1, "mc": 1.0}, 1.5)
    assert devices == {"mt": 3.0, "mr": 0.1, "mc": 1.5}


def test_missing_mirror_run_fails(tmp_path, capsys):
    write_layout(tmp_path / "layout")
    write_currents(tmp_path / "currents")
    status, out = run(tmp_path, capsys, mirror=False)
    assert status == 1
    assert "vga1 mirror run:" in out and "mirror.dat" in out


def test_dead_reference_in_a_mirror_run_fails(tmp_path, capsys):
    write_layout(tmp_path / "layout")
    write_currents(tmp_path / "currents")
    (tmp_path / "tech.lef").write_text(LEF)
    write_mirror(tmp_path / "mirror")
    write_wrdata(tmp_path / "mirror" / "vga2_stressed" / "ss_cold" / "mirror.dat", ("vsup", [1.8]),
                 {"mt_ma": [1e-6], "mr_ma": [1e-9], "ratio": [1000.0]})
    status = current_density.main(["--layout", str(tmp_path / "layout"), "--currents", str(tmp_path / "currents"),
                                   "--lef", str(tmp_path / "tech.lef"),
                                   "--mirror-signed", str(tmp_path / "mirror" / "{cell}_signed"),
                                   "--mirror-stressed", str(tmp_path / "mirror" / "{cell}_stressed")])
    out = capsys.readouterr().out
    assert status == 1
    assert "vga2 mirror run:" in out and "ss_cold/mirror.dat: transconductor at 1e-06 mA, 1000.0 times its replica" in out
