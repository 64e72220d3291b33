import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ratios  # noqa: E402

PASSED = """transistors before the model: lock at cycle 63, tracking from cycle 97, held True, period deviation 2.410 ps \
peak to peak, spine end mean -1.25 ps, entry slope +0.031 ps a cycle
locked = 1
period_pp_ps = 2.410
static_phase_ps = 0.143
model_error_pct = 4.200
power_mw = 3.210
exit 0
"""


def test_a_passed_run_gives_its_figures(tmp_path):
    path = tmp_path / "loop.tt_14.log"
    path.write_text(PASSED)
    cells, ok = ratios.row(path)
    assert ok
    assert cells == ["14", "0", "63", "97", "True", "2.410", "-1.25", "+0.031", "0.143", "4.200", "3.210", ""]


def test_a_failed_run_is_a_row_with_its_error(tmp_path):
    path = tmp_path / "loop.tt_12.log"
    path.write_text("loop bench failed: the logic never asserted lock\nexit 1\n")
    cells, ok = ratios.row(path)
    assert not ok
    assert cells[:3] == ["12", "1", "not reached"] and cells[-1] == "the logic never asserted lock"
    assert ratios.main([str(path)]) == 1


@pytest.mark.parametrize("name, text", [("loop.tt_14.log", PASSED.replace("exit 0\n", "")),
                                        ("loop.ss_hot_14.log", PASSED)])
def test_a_log_without_its_status_or_ratio_fails(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(ValueError):
        ratios.row(path)


def test_the_table_names_its_run_and_refuses_two(tmp_path, capsys):
    path = tmp_path / "loop.tt_14.log"
    path.write_text(PASSED)
    assert ratios.main(["--run=commit abc", str(path)]) == 0
    assert "loop bench), commit abc." in capsys.readouterr().out
    assert ratios.main(["--run=a", "--run=b", str(path)]) == 1
