import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from cards import BENCH_CARD, card_path, differences, locked_corners, read_card  # noqa: E402

# The model bench's folders in the last signoff run of the IP
RUN = ROOT / "build" / "signoff" / "aquastep" / "spec" / "model"


@pytest.mark.parametrize("corner", locked_corners())
def test_committed_card_matches_the_release_run(corner):
    fresh = RUN / corner / BENCH_CARD
    assert fresh.exists(), f"{fresh} is missing: run signoff run signoff/aquastep.toml --release first"
    committed = card_path(corner)
    assert committed.exists(), f"{committed} is missing: make model-cards"
    assert differences(read_card(committed), read_card(fresh)) == []
