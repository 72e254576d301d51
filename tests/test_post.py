# ----------------------------------------------------------------------------
# test_post.py  Bench post-processing on written tables
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from wicorr import post

CASES = Path(__file__).parent / "cases"
OUTPUTS = ("out1", "out2", "out3", "out4")


def figures(capsys, name):
    values = []
    for line in capsys.readouterr().out.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            values.append(float(value))
    return values


def place(tmp_path, case, name):
    shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "  ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# ---- tc --------------------------------------------------------------------

def test_tc_table(tmp_path, capsys):
    assert post.main(["tc", str(place(tmp_path, "tc_table.dat", "tc.dat"))]) == 0
    assert figures(capsys, "tc_ppm") == pytest.approx([60.405, 0.0, 121.21, 308.17], abs=0.01)


@pytest.mark.parametrize("case", ["tc_garbled.dat", "tc_cut_short.dat", "tc_error_text.dat"])
def test_tc_bad_table_fails(tmp_path, capsys, case):
    assert post.main(["tc", str(place(tmp_path, case, "tc.dat"))]) == 1
    assert figures(capsys, "tc_ppm") == []


def test_tc_missing_table_fails(tmp_path, capsys):
    assert post.main(["tc", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_tc_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["tc"])


# ---- mismatch --------------------------------------------------------------

def test_mismatch_table(tmp_path, capsys):
    assert post.main(["mismatch", str(place(tmp_path, "mismatch_one_sample.dat", "mismatch.dat"))]) == 0
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert values == pytest.approx({"out1_pct": 0.0, "out2_pct": 1.0, "out3_pct": -1.0, "out4_pct": 0.0,
                                    "mean_ua": 10.0}, abs=1e-6)


def test_mismatch_wrong_sign_fails(tmp_path):
    assert post.main(["mismatch", str(place(tmp_path, "mismatch_wrong_sign.dat", "mismatch.dat"))]) == 1


# ---- startup ---------------------------------------------------------------

def collapse_wave(times, end_ua, back_us=9.0):
    # from the operating point, down to zero through the 2 us to 3 us pull, back by back_us
    return np.interp(times, [0, 2, 3, back_us, times[-1]], [end_ua, end_ua, 0, end_ua, end_ua])


def startup_tables(tmp_path, ramp_end_ua=10.0, zero_end_ua=10.0, reference_ua=10.0, span_us=60.0,
                   col_end_ua=10.0):
    times = np.round(np.arange(0.0, span_us + 0.05, 0.1), 6)
    ramp = np.interp(times, [0, 8, span_us], [0, ramp_end_ua, ramp_end_ua])
    zero = np.interp(times, [0, 12, span_us], [0, zero_end_ua, zero_end_ua])
    col = collapse_wave(times, col_end_ua)
    wave = {"time": times * 1e-6}
    reference = {}
    for output in OUTPUTS:
        wave[f"ramp_{output}"] = ramp * 1e-6
        wave[f"zero_{output}"] = zero * 1e-6
        wave[f"col_{output}"] = col * 1e-6
        reference[f"ramp_{output}"] = [reference_ua * 1e-6]
        reference[f"zero_{output}"] = [reference_ua * 1e-6]
        reference[f"col_{output}"] = [reference_ua * 1e-6]
    write_table(tmp_path / "startup.dat", wave)
    write_table(tmp_path / "startup_dc.dat", reference)
    return tmp_path


def test_startup_prints_every_output(tmp_path, capsys):
    assert post.main(["startup", str(startup_tables(tmp_path))]) == 0
    settle = figures(capsys, "settle_us")
    assert len(settle) == 8
    # ramp case settles before the ramp ends, zero-state case crosses 9.5 uA at 11.4 us
    assert settle[:4] == pytest.approx([0.0] * 4, abs=1e-9)
    assert settle[4:] == pytest.approx([11.4] * 4, abs=0.02)


def test_startup_collapse_prints_its_own_figure(tmp_path, capsys):
    assert post.main(["startup", str(startup_tables(tmp_path))]) == 0
    output = capsys.readouterr().out
    settle = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("settle_us")]
    collapse = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("collapse_us")]
    # the power-up row keeps its eight figures; 9.5 uA is crossed at 8.7 us, 5.68 us after the pull
    assert len(settle) == 8
    assert collapse == pytest.approx([5.68] * 4, abs=0.02)


def test_startup_dip_of_the_power_up_cases(tmp_path, capsys):
    # both power-up waves rise to their final value and stay, so each output prints a figure near 1
    assert post.main(["startup", str(startup_tables(tmp_path))]) == 0
    dips = figures(capsys, "dip_ratio")
    assert len(dips) == 8
    assert dips == pytest.approx([0.9] * 8, abs=0.02)


def test_startup_dip_sees_a_fall_after_the_release(tmp_path, capsys):
    times = np.round(np.arange(0.0, 60.05, 0.1), 6)
    wave = {"time": times * 1e-6}
    reference = {}
    for number, output in enumerate(OUTPUTS):
        # the zero-state start overshoots to 12 uA, falls to 2 to 5 uA and comes back
        low = 2.0 + number
        wave[f"ramp_{output}"] = np.interp(times, [0, 8, 60], [0, 10, 10]) * 1e-6
        wave[f"zero_{output}"] = np.interp(times, [0, 1, 2, 4, 8, 60], [0, 12, low, low, 10, 10]) * 1e-6
        wave[f"col_{output}"] = collapse_wave(times, 10.0) * 1e-6
        for case in ("ramp", "zero", "col"):
            reference[f"{case}_{output}"] = [10e-6]
    write_table(tmp_path / "startup.dat", wave)
    write_table(tmp_path / "startup_dc.dat", reference)
    assert post.main(["startup", str(tmp_path)]) == 0
    dips = figures(capsys, "dip_ratio")
    assert dips[:4] == pytest.approx([0.9] * 4, abs=0.02)
    assert dips[4:] == pytest.approx([0.2, 0.3, 0.4, 0.5], abs=1e-6)


def test_startup_collapse_held_low_fails(tmp_path, capsys):
    assert post.main(["startup", str(startup_tables(tmp_path, col_end_ua=5.0))]) == 0
    assert min(figures(capsys, "collapse_us")) > 20.0


def test_startup_held_at_53_percent_fails(tmp_path, capsys):
    assert post.main(["startup", str(startup_tables(tmp_path, zero_end_ua=5.3))]) == 0
    assert min(figures(capsys, "settle_us")[4:]) > 20.0


def test_startup_stuck_dc_reference_fails(tmp_path, capsys):
    # DC solver and transient agree on a stuck state at a quarter of the current
    tables = startup_tables(tmp_path, ramp_end_ua=2.5, zero_end_ua=2.5, reference_ua=2.5)
    assert post.main(["startup", str(tables)]) == 0
    assert min(figures(capsys, "settle_us")) > 20.0


def test_startup_short_run_fails(tmp_path):
    assert post.main(["startup", str(startup_tables(tmp_path, span_us=30.0))]) == 1


def test_startup_missing_reference_fails(tmp_path):
    tables = startup_tables(tmp_path)
    (tables / "startup_dc.dat").unlink()
    assert post.main(["startup", str(tables)]) == 1


# ---- startup peak ----------------------------------------------------------

PEAKS_UA = (45.0, 30.0, 25.0, 55.0)


def peak_tables(tmp_path, span_us=60.0):
    # zero-state outputs overshoot to unequal peaks at unequal times, the ramp case does not
    times = np.round(np.arange(0.0, span_us + 0.05, 0.1), 6)
    wave = {"time": times * 1e-6}
    reference = {}
    for number, (output, peak) in enumerate(zip(OUTPUTS, PEAKS_UA)):
        top = 0.3 + 0.2 * number
        wave[f"ramp_{output}"] = np.interp(times, [0, 8, span_us], [0, 10, 10]) * 1e-6
        wave[f"zero_{output}"] = np.interp(times, [0, top, top + 0.5, span_us], [0, peak, 10, 10]) * 1e-6
        wave[f"col_{output}"] = np.interp(times, [0, 2, 3, 4, 5, span_us], [10, 10, 0, 10 + number, 10, 10]) * 1e-6
        reference[f"ramp_{output}"] = [10e-6]
        reference[f"zero_{output}"] = [10e-6]
        reference[f"col_{output}"] = [10e-6]
    write_table(tmp_path / "startup.dat", wave)
    write_table(tmp_path / "startup_dc.dat", reference)
    return tmp_path


def test_startup_peak_ratio_each_output(tmp_path, capsys):
    assert post.main(["startup", str(peak_tables(tmp_path))]) == 0
    peaks = figures(capsys, "peak_ratio")
    assert peaks[:4] == pytest.approx([1.0] * 4, abs=1e-6)
    assert peaks[4:8] == pytest.approx([4.5, 3.0, 2.5, 5.5], abs=1e-6)
    # the collapse case's re-start overshoots by 0 to 30%
    assert peaks[8:] == pytest.approx([1.0, 1.1, 1.2, 1.3], abs=1e-6)


def test_startup_peak_ratio_follows_the_dc_reference(tmp_path, capsys):
    tables = peak_tables(tmp_path)
    write_table(tables / "startup_dc.dat", {f"{case}_{output}": [12.5e-6]
                                            for case in ("ramp", "zero", "col") for output in OUTPUTS})
    assert post.main(["startup", str(tables)]) == 0
    assert figures(capsys, "peak_ratio")[4:8] == pytest.approx([3.6, 2.4, 2.0, 4.4], abs=1e-6)


def test_startup_garbled_wave_prints_no_peak(tmp_path, capsys):
    tables = peak_tables(tmp_path)
    lines = (tables / "startup.dat").read_text().splitlines()
    lines[20] = lines[20].replace("e-06", "e-0x", 1)
    (tables / "startup.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["startup", str(tables)]) == 1
    assert figures(capsys, "peak_ratio") == []


def test_startup_missing_wave_prints_no_peak(tmp_path, capsys):
    tables = peak_tables(tmp_path)
    (tables / "startup.dat").unlink()
    assert post.main(["startup", str(tables)]) == 1
    assert figures(capsys, "peak_ratio") == []


# ---- line steps ------------------------------------------------------------
# line_known.dat: the large case has a 1 us rising and a 2 us falling edge at
# the pin, the small case 100 ns and 200 ns. The DC finals are 10 uA at the
# low supply and 9.8 uA (small case 9.9 uA) at the high one. Each output peaks
# at the first sample after an edge's end and then decays exponentially:
# out1 +30% (1 us) and -20% (0.5 us), out2 +10% (0.5 us) and -40% (2 us),
# out3 holds 5% high until the falling edge and then dips -10% (1 us), out4
# +20% (0.5 us) and then holds 5% low. The peaks come 0.075 us after the
# rising edge's end and 0.15 us after the falling edge's.

LINE_EDGES_NS = {"large_edge_ns": [1000.0, 2000.0], "small_edge_ns": [100.0, 200.0]}
LINE_STEP_PCT = [30.0, 40.0, 10.0, 50.0]
LINE_SMALL_PCT = [8.0, 6.0, 4.0, 5.0]
LINE_RECOVERY_US = [0.075 + np.log(30), 0.075 + 0.5 * np.log(10), 29.8 - 6.125, 0.075 + 0.5 * np.log(20),
                    0.15 + 0.5 * np.log(20), 0.15 + 2 * np.log(40), 0.15 + np.log(10), 56.0 - 32.25]
LINE_PULLDOWN_NA = [30.0, 8.0]


def line_tables(tmp_path, wave="line_known.dat"):
    for case, name in ((wave, "line.dat"), ("line_low.dat", "line_low.dat"),
                       ("line_high.dat", "line_high.dat")):
        shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def all_figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        key, _, value = line.partition(" = ")
        values.setdefault(key, []).append(float(value))
    return values


def test_line_known_answer(tmp_path, capsys):
    assert post.main(["line", str(line_tables(tmp_path))]) == 0
    values = all_figures(capsys)
    for name, edges in LINE_EDGES_NS.items():
        assert values[name] == pytest.approx(edges, abs=0.01)
    assert values["step_pct"] == pytest.approx(LINE_STEP_PCT, abs=1e-6)
    assert values["small_pct"] == pytest.approx(LINE_SMALL_PCT, abs=1e-6)
    assert values["recovery_us"] == pytest.approx(LINE_RECOVERY_US, abs=0.02)
    assert values["pulldown_na"] == pytest.approx(LINE_PULLDOWN_NA, abs=1e-6)


def test_line_worst_edge_in_either_order(tmp_path, capsys):
    # out1 is worst on the rising edge and out2 on the falling one, the large
    # pull-down peaks on the rising edge, past a negative spike, and the small
    # one on the falling edge
    assert post.main(["line", str(line_tables(tmp_path))]) == 0
    values = all_figures(capsys)
    assert values["step_pct"][:2] == pytest.approx([30.0, 40.0], abs=1e-6)
    assert values["pulldown_na"] == pytest.approx([30.0, 8.0], abs=1e-6)


def test_line_output_that_never_returns_gets_the_span(tmp_path, capsys):
    assert post.main(["line", str(line_tables(tmp_path))]) == 0
    recovery = all_figures(capsys)["recovery_us"]
    # out3 up to the falling edge's onset, out4 to the end of the run
    assert recovery[2] == pytest.approx(29.8 - 6.125, abs=1e-6)
    assert recovery[7] == pytest.approx(56.0 - 32.25, abs=1e-6)


@pytest.mark.parametrize("wave, reason", [("line_ends_early.dat", "only 15 us simulated"),
                                          ("line_garbled.dat", "could not convert"),
                                          ("line_no_edge.dat", "50% level 0 times")])
def test_line_bad_wave_prints_nothing(tmp_path, capsys, wave, reason):
    assert post.main(["line", str(line_tables(tmp_path, wave))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err


@pytest.mark.parametrize("table", ["line.dat", "line_low.dat", "line_high.dat"])
def test_line_missing_table_prints_nothing(tmp_path, capsys, table):
    tables = line_tables(tmp_path)
    (tables / table).unlink()
    assert post.main(["line", str(tables)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def test_line_missing_column_prints_nothing(tmp_path, capsys):
    tables = line_tables(tmp_path)
    lines = (tables / "line_high.dat").read_text().splitlines()
    (tables / "line_high.dat").write_text(
        "\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert post.main(["line", str(tables)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "small_out4 is missing" in captured.err


def test_line_stuck_dc_solution_prints_nothing(tmp_path, capsys):
    tables = line_tables(tmp_path)
    shutil.copy(CASES / "line_low_stuck.dat", tables / "line_low.dat")
    assert post.main(["line", str(tables)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "large_out1 DC solution 0.05 uA lies outside" in captured.err
