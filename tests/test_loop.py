import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

PRESET = {"band": 18, "fine": 17, "lsb_hz": 3.74e6, "step": 4e-12}


def test_point_limit_scales_with_span_and_step():
    assert loop.point_limit(400e-9, 4e-12) == 3 * 100_000
    assert loop.point_limit(400e-9, 2e-12) == 2 * loop.point_limit(400e-9, 4e-12)


def test_deck_stops_both_parts_of_the_run_at_the_point_limit():
    edges = loop.reference_edges(40)
    stop = edges[-1] + 2e-9
    text = loop.deck(PRESET, edges, 0.7, 4e-12, stop)
    limit = loop.point_limit(stop, 4e-12)
    assert text.count(f"stop after {limit}\n") == 2
    assert text.index(f"stop after {limit}") < text.index("tran 4e-12")
    assert "if tracking > 0.35" in text


def test_points_taken_reads_the_end_line():
    assert loop.points_taken(f"...\n{loop.RUN_END} 4.43e-07 after 123456 time points\n") == 123456


@pytest.mark.parametrize("log", ["", f"{loop.RUN_END} 4.43e-07\n",
                                 f"{loop.RUN_END} 1e-7 after 5 time points\n{loop.RUN_END} 2e-7 after 9 time points\n"])
def test_points_taken_of_a_missing_or_garbled_end_line_fails(log):
    with pytest.raises(loop.BenchError):
        loop.points_taken(log)
