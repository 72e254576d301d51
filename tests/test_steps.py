# ----------------------------------------------------------------------------
# test_steps.py  Line runs side by side
# ----------------------------------------------------------------------------

import pytest

from wicorr import post, steps
from wicorr.measure import MeasureError

# line_known.dat, as in the post tests: output 1 rises 30% and falls 20% in the
# 1 us case, and rises 8% and falls 3% in the 100 ns case
KNOWN = {"step_pct": 50.0, "small_pct": 8.0, "recovery_us": 56.0 - 32.25,
         "out1_1us_rise_pct": 30.0, "out1_1us_fall_pct": -20.0,
         "out1_100ns_rise_pct": 8.0, "out1_100ns_fall_pct": -3.0}


@pytest.fixture
def line_run(capsys, line_folder):
    def make(name):
        folder = line_folder(name)
        assert post.main(["line", str(folder)]) == 0
        (folder / "post.log").write_text(capsys.readouterr().out)
        return folder
    return make


def test_known_answer(line_run):
    assert steps.run_figures(line_run("tt")) == pytest.approx(KNOWN, abs=1e-6)


def test_rows_in_the_order_given(capsys, line_run):
    after, before = line_run("after"), line_run("before")
    assert steps.main([f"after:tt={after}", f"before:ss_cold={before}"]) == 0
    rows = [row.split() for row in capsys.readouterr().out.splitlines()]
    assert rows[0] == ["run"] + list(KNOWN)
    assert [row[:2] for row in rows[1:]] == [["after", "tt"], ["before", "ss_cold"]]


def test_missing_post_log_fails(capsys, line_folder):
    with pytest.raises(SystemExit) as stop:
        steps.main([f"after:tt={line_folder('tt')}"])
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "post log is missing" in captured.err


@pytest.mark.parametrize("label", ["tt", "after:", ":tt"])
def test_run_without_version_or_corner_fails(label):
    with pytest.raises(MeasureError, match="VERSION:CORNER=FOLDER"):
        steps.parse_runs([f"{label}=run"])


def test_run_given_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        steps.parse_runs(["after:tt=one", "after:tt=two"])
