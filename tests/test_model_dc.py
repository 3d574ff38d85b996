import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "aquastep.osdi"
CARD = ROOT / "model" / "aquastep_tt.spice"
VDD = 1.8

DECK = """* Aquastep model at DC between 50 ohm ports, code {code}
.include {card}
Vdd vdd 0 {vdd}
Rin rfin 0 50
Rout rfout 0 50
{pins}
Nip rfin rfout g4 g3 g2 g1 g0 vdd 0 aquastep_tt
.control
pre_osdi {osdi}
op
print v(rfin) v(rfout) i(vdd)
.endc
.end
"""

PRINTED = re.compile(r"^(v\(rfin\)|v\(rfout\)|i\(vdd\))\s*=\s*(\S+)", re.M)


def card_value(name):
    found = re.findall(rf"^\+ {name}=(\S+)$", CARD.read_text(), re.M)
    assert len(found) == 1, f"{CARD.name} gives {name} {len(found)} times"
    return float(found[0])


def operating_point(folder, code):
    assert OSDI.exists(), f"{OSDI} is missing: run make model"
    assert CARD.exists(), f"{CARD} is missing: run make model-cards"
    pins = "\n".join(f"Vg{bit} g{bit} 0 {VDD if code >> bit & 1 else 0}" for bit in range(5))
    (folder / "dc.sp").write_text(DECK.format(code=code, card=CARD, vdd=VDD, pins=pins, osdi=OSDI))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?mi)^\s*(error|fatal)\b", done.stdout + done.stderr), done.stdout + done.stderr
    values = {name: float(value) for name, value in PRINTED.findall(done.stdout)}
    assert set(values) == {"v(rfin)", "v(rfout)", "i(vdd)"}, done.stdout
    return values


@pytest.mark.parametrize("code", [0, 31])
def test_ports_carry_no_dc_and_the_supply_draws_its_parameter(tmp_path, code):
    values = operating_point(tmp_path, code)
    assert abs(values["v(rfin)"]) < 1e-9
    assert abs(values["v(rfout)"]) < 1e-9
    assert -values["i(vdd)"] == pytest.approx(card_value("idd"), rel=1e-5)
