# ----------------------------------------------------------------------------
# test_samples.py  Statistics over mismatch samples
# ----------------------------------------------------------------------------

import shutil
import tomllib
from pathlib import Path

import pytest

from wicorr import samples
from wicorr.measure import MeasureError

CASES = Path(__file__).parent / "cases"

with open(CASES / "samples.toml", "rb") as handle:
    TABLE = tomllib.load(handle)


def tc_folder(root, per_sample):
    for number, values in enumerate(per_sample, start=1):
        folder = root / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "post.log").write_text("".join(f"tc_ppm = {value}\n" for value in values))
    return root


# ---- statistics ------------------------------------------------------------

@pytest.mark.parametrize("case", TABLE["tc"], ids=lambda case: case["name"])
def test_tc_known_answer(case):
    summary = samples.tc_summary(case["values"])
    assert summary["tc_mean_ppm"] == pytest.approx(case["mean"])
    assert summary["tc_median_ppm"] == pytest.approx(case["median"])
    assert summary["tc_p90_ppm"] == pytest.approx(case["p90"])
    assert summary["tc_worst_ppm"] == pytest.approx(case["worst"])
    assert summary["tc_within_pct"] == pytest.approx(case["within"])


@pytest.mark.parametrize("case", TABLE["tc"], ids=lambda case: case["name"])
def test_tc_order_does_not_matter(case):
    assert samples.tc_summary(case["values"][::-1]) == samples.tc_summary(case["values"])


@pytest.mark.parametrize("case", TABLE["current"], ids=lambda case: case["name"])
def test_current_known_answer(case):
    summary = samples.current_summary(case["values"])
    assert summary["current_mean_ua"] == pytest.approx(case["mean"])
    assert summary["current_sigma_ua"] == pytest.approx(case["sigma"])
    assert summary["current_sigma_pct"] == pytest.approx(case["percent"])
    assert samples.current_summary(case["values"][::-1]) == pytest.approx(summary)


def test_percentile_ends():
    assert samples.percentile([3.0, 1.0, 2.0], 0.0) == 1.0
    assert samples.percentile([3.0, 1.0, 2.0], 1.0) == 3.0
    with pytest.raises(MeasureError):
        samples.percentile([1.0, 2.0], 1.5)


@pytest.mark.parametrize("values", [[], [80.0], [80.0, float("nan")]])
def test_too_few_or_bad_values_fail(values):
    with pytest.raises(MeasureError):
        samples.tc_summary(values)


def test_negative_current_fails():
    with pytest.raises(MeasureError):
        samples.current_summary([10.0, -10.0])


# ---- sample folders --------------------------------------------------------

@pytest.mark.parametrize("case", TABLE["folder"], ids=lambda case: case["name"])
def test_worst_output_of_each_sample(tmp_path, case):
    assert samples.worst_tc(tc_folder(tmp_path, case["samples"])) == case["worst"]


def test_samples_read_in_number_order(tmp_path):
    per_sample = [[float(number)] * 4 for number in range(1, 12)]
    assert samples.worst_tc(tc_folder(tmp_path, per_sample)) == [float(n) for n in range(1, 12)]


def test_main_prints_figures(tmp_path, capsys):
    tc_folder(tmp_path, [[90.0, 80.0, 70.0, 60.0], [130.0, 1.0, 1.0, 1.0]])
    assert samples.main(["tc", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "tc_worst_ppm = 130" in out
    assert "tc_within_pct = 50" in out


def test_missing_sample_fails(tmp_path, capsys):
    tc_folder(tmp_path, [[1.0] * 4, [2.0] * 4, [3.0] * 4])
    shutil.rmtree(tmp_path / "tt_sample_2")
    assert samples.main(["tc", str(tmp_path)]) == 1
    assert "sample 2 is missing" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    tc_folder(tmp_path, [[1.0] * 4, [2.0] * 4])
    (tmp_path / "tt_sample_1" / "post.log").unlink()
    assert samples.main(["tc", str(tmp_path)]) == 1


def test_no_samples_fails(tmp_path):
    assert samples.main(["mismatch", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["samples_garbled.log", "samples_short.log"])
def test_bad_log_fails(tmp_path, capsys, case):
    tc_folder(tmp_path, [[1.0] * 4, [2.0] * 4])
    shutil.copy(CASES / case, tmp_path / "tt_sample_2" / "post.log")
    assert samples.main(["tc", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_mismatch_means(tmp_path, capsys):
    for number, value in enumerate([9.0, 11.0], start=1):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "post.log").write_text(f"out1_pct = 0.1\nmean_ua = {value}\n")
    assert samples.main(["mismatch", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "current_mean_ua = 10\n" in out
    assert "current_sigma_pct = 14.1421" in out


# ---- one tc run ------------------------------------------------------------

def test_within_fails_on_worst_output(tmp_path, capsys):
    shutil.copy(CASES / "tc_table.dat", tmp_path / "tc.dat")
    assert samples.main(["within", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "tc_worst_ppm = 308.166" in out
    assert "tc_within = 0" in out


@pytest.mark.parametrize("order, steep", [(1, 0), (-1, 0), (1, 3), (-1, 3)])
def test_within_passes_below_limit(tmp_path, capsys, order, steep):
    temps = [-40.0 + 5.0 * step for step in range(34)]
    lines = ["temp-sweep out1 out2 out3 out4"]
    for temp in temps[::order]:
        low, high = (1e-5 * (1 + slope * (temp - 42.5)) for slope in (50e-6, 110e-6))
        row = [low] * 4
        row[steep] = high
        lines.append(f"{temp} " + " ".join(str(value) for value in row))
    (tmp_path / "tc.dat").write_text("\n".join(lines) + "\n")
    assert samples.main(["within", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["tc_worst_ppm"]) == pytest.approx(110.0, rel=1e-3)
    assert float(values["tc_within"]) == 1.0


@pytest.mark.parametrize("case", ["tc_garbled.dat", "tc_cut_short.dat"])
def test_within_bad_table_fails(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "tc.dat")
    assert samples.main(["within", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_within_missing_table_fails(tmp_path):
    assert samples.main(["within", str(tmp_path)]) == 1


# ---- line steps ------------------------------------------------------------
# line_samples: three ss_cold samples whose worst figures come from different
# outputs, edges and samples

LINE_WORST = [
    {"step_pct": 2.3, "recovery_us": 0.23, "small_pct": 2.05, "pulldown_na": 0.18},
    {"step_pct": 2.5, "recovery_us": 0.3, "small_pct": 1.95, "pulldown_na": 0.2},
    {"step_pct": 2.0, "recovery_us": 0.4, "small_pct": 2.2, "pulldown_na": 0.3},
]


def line_samples(tmp_path):
    return Path(shutil.copytree(CASES / "line_samples", tmp_path / "line"))


def test_line_worst_known_answer():
    assert samples.line_worst(CASES / "line_samples", 3) == LINE_WORST


def test_line_table_ends_with_the_worst(capsys):
    assert samples.main(["line", str(CASES / "line_samples"), "--samples", "3"]) == 0
    rows = [row.split() for row in capsys.readouterr().out.splitlines()]
    assert rows[0] == ["sample", "step_pct", "recovery_us", "small_pct", "pulldown_na"]
    assert [float(value) for value in rows[2][1:]] == [2.5, 0.3, 1.95, 0.2]
    assert rows[-1][0] == "worst"
    assert [float(value) for value in rows[-1][1:]] == [2.5, 0.4, 2.2, 0.3]


def test_line_missing_sample_fails(tmp_path, capsys):
    folder = line_samples(tmp_path)
    shutil.rmtree(folder / "ss_cold_sample_2")
    assert samples.main(["line", str(folder)]) == 1
    assert "sample 2 is missing" in capsys.readouterr().err


def test_line_fewer_samples_than_asked_fails(capsys):
    assert samples.main(["line", str(CASES / "line_samples"), "--samples", "4"]) == 1
    assert "3 samples, expected 4" in capsys.readouterr().err


def test_line_garbled_log_fails(tmp_path, capsys):
    folder = line_samples(tmp_path)
    shutil.copy(CASES / "line_post_garbled.log", folder / "ss_cold_sample_3" / "post.log")
    assert samples.main(["line", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "small_pct is not a number" in captured.err
