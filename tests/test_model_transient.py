import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from cards import (GROWTH_LIMIT, TRANSIENT_NS, card_path, card_transient, growth, locked_corners,  # noqa: E402
                   transient_problems)

ACTIVE = ROOT / "tests" / "cases" / "model_active_tt.spice"
TONE_HZ = 2.44e9


# JUDGEMENT

def record(step=4e-12):
    return np.arange(0, TRANSIENT_NS * 1e-9 + step / 2, step)


def tone(time, amplitude=5e-3):
    return amplitude * np.sin(2 * math.pi * TONE_HZ * time)


def test_steady_tone_does_not_grow():
    time = record()
    ratios = growth(time, {"rfin": tone(time, 5e-4), "rfout": tone(time)})
    assert ratios["rfin"] == pytest.approx(1.0, abs=1e-3)
    assert ratios["rfout"] == pytest.approx(1.0, abs=1e-3)


def test_growth_rate_is_read():
    time = record()
    rate = math.log(1.05) / 100e-9  # 5% a window
    found = growth(time, {"rfout": tone(time) * np.exp(rate * time)})
    assert found["rfout"] == pytest.approx(1.05, rel=2e-3)


def test_decaying_start_is_not_growth():
    time = record()
    output = tone(time) + 0.02 * np.exp(-time / 20e-9) * np.cos(2 * math.pi * 0.2e9 * time)
    assert transient_problems(time, tone(time, 5e-4), output, 5e-3) == []


@pytest.mark.parametrize("growing", ["rfin", "rfout"])
def test_growth_at_either_port_is_caught(growing):
    time = record()
    mode = 1e-4 * np.exp(time / 60e-9) * np.sin(2 * math.pi * 0.25e9 * time)
    rfin, rfout = tone(time, 5e-4), tone(time)
    if growing == "rfin":
        rfin = rfin + mode
    else:
        rfout = rfout + mode
    found = transient_problems(time, rfin, rfout, 5e-3)
    assert len(found) == 1 and found[0].startswith(f"v({growing})")


def test_output_that_settles_away_from_the_ac_run_fails():
    time = record()
    found = transient_problems(time, tone(time, 5e-4), tone(time, 2.5e-3), 5e-3)
    assert len(found) == 1 and "ac run" in found[0]


def test_short_record_fails():
    time = record()[: len(record()) // 2]
    with pytest.raises(ValueError, match="ends at"):
        growth(time, {"rfout": tone(time)})


def test_garbled_record_fails():
    time = record()
    output = tone(time)
    output[-10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        growth(time, {"rfout": output})


def test_silent_output_fails():
    time = record()
    with pytest.raises(ValueError, match="zero"):
        growth(time, {"rfout": 0 * time})


# COMMITTED CARDS IN NGSPICE

@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("corner", sorted(locked_corners()))
def test_committed_card_does_not_grow(tmp_path, corner, code):
    time, rfin, rfout, ac = card_transient(card_path(corner), locked_corners()[corner], code, tmp_path)
    assert transient_problems(time, rfin, rfout, ac) == []


def test_active_card_is_caught(tmp_path):
    time, rfin, rfout, ac = card_transient(ACTIVE, locked_corners()["tt"], 31, tmp_path)
    found = transient_problems(time, rfin, rfout, ac)
    assert found and found[0].startswith("v(rfin)")
    assert growth(time, {"rfin": rfin})["rfin"] > 100 * GROWTH_LIMIT
