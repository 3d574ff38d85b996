import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from cards import BENCH_CARD, card_path, card_two_ports, locked_corners, name_differences, read_card, s21_differences  # noqa: E402

# The model bench's folders in the last signoff run of the IP
RUN = ROOT / "build" / "signoff" / "aquastep" / "spec" / "model"
CORNERS = locked_corners()


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_committed_card_matches_the_release_run(tmp_path, corner):
    fresh = RUN / corner / BENCH_CARD
    assert fresh.exists(), f"{fresh} is missing: run signoff run signoff/aquastep.toml --release first"
    committed = card_path(corner)
    assert committed.exists(), f"{committed} is missing: make model-cards"
    assert name_differences(read_card(committed), read_card(fresh)) == []
    vdd = CORNERS[corner]
    assert s21_differences(card_two_ports(committed, vdd, tmp_path / "committed"),
                           card_two_ports(fresh, vdd, tmp_path / "fresh")) == []
