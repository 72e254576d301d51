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

def startup_tables(tmp_path, ramp_end_ua=10.0, zero_end_ua=10.0, reference_ua=10.0, span_us=60.0):
    times = np.round(np.arange(0.0, span_us + 0.05, 0.1), 6)
    ramp = np.interp(times, [0, 8, span_us], [0, ramp_end_ua, ramp_end_ua])
    zero = np.interp(times, [0, 12, span_us], [0, zero_end_ua, zero_end_ua])
    wave = {"time": times * 1e-6}
    reference = {}
    for output in OUTPUTS:
        wave[f"ramp_{output}"] = ramp * 1e-6
        wave[f"zero_{output}"] = zero * 1e-6
        reference[f"ramp_{output}"] = [reference_ua * 1e-6]
        reference[f"zero_{output}"] = [reference_ua * 1e-6]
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
        reference[f"ramp_{output}"] = [10e-6]
        reference[f"zero_{output}"] = [10e-6]
    write_table(tmp_path / "startup.dat", wave)
    write_table(tmp_path / "startup_dc.dat", reference)
    return tmp_path


def test_startup_peak_ratio_each_output(tmp_path, capsys):
    assert post.main(["startup", str(peak_tables(tmp_path))]) == 0
    peaks = figures(capsys, "peak_ratio")
    assert peaks[:4] == pytest.approx([1.0] * 4, abs=1e-6)
    assert peaks[4:] == pytest.approx([4.5, 3.0, 2.5, 5.5], abs=1e-6)


def test_startup_peak_ratio_follows_the_dc_reference(tmp_path, capsys):
    tables = peak_tables(tmp_path)
    write_table(tables / "startup_dc.dat", {f"{case}_{output}": [12.5e-6]
                                            for case in ("ramp", "zero") for output in OUTPUTS})
    assert post.main(["startup", str(tables)]) == 0
    assert figures(capsys, "peak_ratio")[4:] == pytest.approx([3.6, 2.4, 2.0, 4.4], abs=1e-6)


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
