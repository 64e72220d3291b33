import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

PRESET = {"band": 18, "fine": 17, "lsb_hz": 3.74e6, "step": 4e-12}


def test_deck_stops_both_parts_of_the_run_at_the_point_limit():
    edges = loop.reference_edges(40)
    stop = edges[-1] + 2e-9
    text = loop.deck(PRESET, edges, 0.7, 4e-12, stop)
    limit = loop.spice.points_for(stop, 4e-12)
    assert text.count(f"stop after {limit}\n") == 2
    assert text.index(f"stop after {limit}") < text.index("tran 4e-12")
    assert "if tracking > 0.35" in text
