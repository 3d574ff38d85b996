import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rc_short  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core a s vss
X0 a__label3xt1 g s__label4xt0 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
Rw0 a a__label3xn1 2.5
Rw1 a__label3xn1 a__label3xt1 1.25
Rw2 s s__label4xt0 4.0
Rw3 vss vss__label9xt0 0.5
C0 a vss 1.2f
.ends
"""


def test_contacts_of_sources_and_drains_are_shorted_and_nothing_else():
    lines, count = rc_short.shorted_contacts(NETLIST.splitlines())
    assert count == 2
    assert "Rw1 a__label3xn1 a__label3xt1 1m" in lines and "Rw2 s s__label4xt0 1m" in lines
    assert "Rw0 a a__label3xn1 2.5" in lines and "Rw3 vss vss__label9xt0 0.5" in lines


def test_netlist_without_transistors_has_no_contacts():
    with pytest.raises(SystemExit, match="no wire resistor ends on a transistor"):
        rc_short.shorted_contacts([line for line in NETLIST.splitlines() if not line.startswith("X0")])


def test_every_net_with_wire_resistors():
    assert rc_short.wire_nets(NETLIST.splitlines()) == {"a": 2, "s": 1, "vss": 1}


def test_one_net_is_shorted_and_no_other():
    lines, count = rc_short.shorted(NETLIST.splitlines(), "a")
    assert count == 2
    assert "Rw0 a a__label3xn1 1m" in lines and "Rw1 a__label3xn1 a__label3xt1 1m" in lines
    assert "Rw2 s s__label4xt0 4.0" in lines and "C0 a vss 1.2f" in lines


def test_copies_are_written(tmp_path, capsys):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    assert rc_short.main([str(source), str(tmp_path / "out"), "--nets", "s"]) == 0
    assert "Rw2 s s__label4xt0 1m" in (tmp_path / "out" / "s" / "core.spice").read_text()
    every = (tmp_path / "out" / "all" / "core.spice").read_text()
    assert every.count(" 1m") == 4
    contacts = (tmp_path / "out" / "contacts" / "core.spice").read_text()
    assert contacts.count(" 1m") == 2


def test_unknown_net_fails():
    with pytest.raises(SystemExit, match="no wire resistor of net out"):
        rc_short.shorted(NETLIST.splitlines(), "out")
