# ----------------------------------------------------------------------------
# test_plots.py  Datasheet plots from bench data files
# ----------------------------------------------------------------------------

import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from wicorr import plots
from wicorr.measure import MeasureError

CASES = Path(__file__).parent / "cases"
OUTPUTS = ("out1", "out2", "out3", "out4")


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "  ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def check_png(path):
    assert png_size(path) == (640, 420)
    assert path.stat().st_size < 100_000


def tc_folder(tmp_path, case, corner="tt"):
    folder = tmp_path / corner
    folder.mkdir()
    shutil.copy(CASES / case, folder / "tc.dat")
    return folder


# ---- output current against temperature ------------------------------------

def test_tc_case_draws(tmp_path):
    png = plots.plot_tc({"tt": tc_folder(tmp_path, "plots_tc.dat")}, tmp_path / "tc.png")
    check_png(png)


def test_tc_worst_output_known_answer():
    table = plots.read_table(CASES / "plots_tc.dat", ("temp-sweep",) + OUTPUTS)
    worst, tc = plots.worst_tc_output(table["temp-sweep"], table)
    assert worst == "out2"
    assert tc == pytest.approx(80.1, abs=0.05)


def test_tc_worst_output_either_order():
    table = plots.read_table(CASES / "plots_tc.dat", ("temp-sweep",) + OUTPUTS)
    swapped = dict(table, out1=table["out2"], out2=table["out1"])
    assert plots.worst_tc_output(swapped["temp-sweep"], swapped)[0] == "out1"


@pytest.mark.parametrize("case", ["plots_tc_garbled.dat", "plots_tc_short.dat"])
def test_tc_bad_file_fails(tmp_path, case):
    with pytest.raises(MeasureError):
        plots.plot_tc({"tt": tc_folder(tmp_path, case)}, tmp_path / "tc.png")
    assert not (tmp_path / "tc.png").exists()


def test_tc_missing_file_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError, match="missing"):
        plots.plot_tc({"tt": tmp_path / "tt"}, tmp_path / "tc.png")


def test_tc_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="nokit"):
        plots.plot_tc({"nokit": tc_folder(tmp_path, "plots_tc.dat")}, tmp_path / "tc.png")


# ---- compliance ------------------------------------------------------------

def compliance_table(slopes):
    voltage = np.round(np.arange(0, 1.8001, 0.01), 6)
    table = {"v-sweep": voltage}
    for output, slope in zip(OUTPUTS, slopes):
        table[output] = 10e-6 * (1 + slope * (voltage - 0.9)) * np.minimum(1, voltage / 0.2)
    return table


def test_compliance_deviation_known_answer():
    table = compliance_table([0.01, 0.0, 0.0, 0.0])
    # 1% per volt from 0.9 V, largest at 1.5 V
    assert plots.compliance_deviation_pct(table["v-sweep"], table["out1"]) == pytest.approx(0.6)


def test_compliance_worst_output_either_order():
    table = compliance_table([0.002, 0.004, 0.003, -0.001])
    assert plots.worst_compliance_output(table["v-sweep"], table) == ("out2", pytest.approx(0.24))
    table = compliance_table([0.004, 0.002, 0.003, -0.001])
    assert plots.worst_compliance_output(table["v-sweep"], table)[0] == "out1"


def test_compliance_draws_and_cut_sweep_fails(tmp_path):
    table = compliance_table([0.002, 0.004, 0.003, -0.001])
    write_table(tmp_path / "tt" / "compliance.dat", table)
    check_png(plots.plot_compliance({"tt": tmp_path / "tt"}, tmp_path / "compliance.png"))

    write_table(tmp_path / "ss" / "compliance.dat", {name: column[:120] for name, column in table.items()})
    with pytest.raises(MeasureError, match="output voltage"):
        plots.plot_compliance({"ss": tmp_path / "ss"}, tmp_path / "short.png")


# ---- start-up --------------------------------------------------------------

def startup_folder(tmp_path, end_s=60e-6):
    folder = tmp_path / "startup"
    time = np.linspace(0, end_s, 601)
    wave = {"time": time}
    for output in OUTPUTS:
        wave[output] = 10e-6 * (1 - np.exp(-time / 2e-6))
    wave["vbp"] = 1.8 - 0.8 * (1 - np.exp(-time / 2e-6))
    write_table(folder / "startup_zero.dat", wave)
    final = {output: np.array([10e-6]) for output in OUTPUTS}
    final["vbp"] = np.array([1.0])
    write_table(folder / "startup_zero_dc.dat", final)
    return folder


def test_startup_draws(tmp_path):
    check_png(plots.plot_startup(startup_folder(tmp_path), tmp_path / "startup.png"))


def test_startup_short_or_missing_fails(tmp_path):
    folder = startup_folder(tmp_path, end_s=20e-6)
    with pytest.raises(MeasureError, match="time"):
        plots.plot_startup(folder, tmp_path / "startup.png")
    (folder / "startup_zero_dc.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        plots.plot_startup(folder, tmp_path / "startup.png")


# ---- loop gain -------------------------------------------------------------

def two_pole(frequency, dc_gain=1000.0, first_hz=1e3, second_hz=1e6):
    loop = dc_gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_unity_gain_known_answer():
    frequency = np.logspace(1, 9, 321)
    gain_db, phase_deg = two_pole(frequency)
    ugf_hz, margin_deg = plots.unity_gain(frequency, gain_db, phase_deg)
    # |T| = 1 at 786.15 kHz, where the two poles take 128.10 degrees
    assert ugf_hz == pytest.approx(786.15e3, rel=0.01)
    assert margin_deg == pytest.approx(51.90, abs=0.3)


def test_unity_gain_never_crossing_fails():
    frequency = np.logspace(1, 9, 321)
    gain_db, phase_deg = two_pole(frequency, dc_gain=0.5)
    with pytest.raises(MeasureError, match="0 dB"):
        plots.unity_gain(frequency, gain_db, phase_deg)


def test_loop_draws(tmp_path):
    frequency = np.logspace(1, 9, 321)
    gain_db, phase_deg = two_pole(frequency)
    write_table(tmp_path / "loop_bode.dat", {"frequency": frequency, "gain_db": gain_db,
                                             "phase_deg": phase_deg})
    check_png(plots.plot_loop(tmp_path, tmp_path / "loop.png"))


# ---- mismatch histogram ----------------------------------------------------

def sample_folders(root, name, values):
    root.mkdir()
    for number, value in enumerate(values, start=1):
        folder = root / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "post.log").write_text(f"{name} = {value}\ntc_within = 1\n")
    return root


def test_mismatch_draws(tmp_path):
    tcs = sample_folders(tmp_path / "tcyield", "tc_worst_ppm", [60, 72.5, 90, 110])
    currents = sample_folders(tmp_path / "mismatch", "mean_ua", [9.8, 10.1, 10.0, 10.3])
    assert plots.sample_tcs(tcs) == [60, 72.5, 90, 110]
    check_png(plots.plot_mismatch(tcs, currents, tmp_path / "mismatch.png"))


def test_mismatch_missing_sample_fails(tmp_path):
    tcs = sample_folders(tmp_path / "tcyield", "tc_worst_ppm", [60, 72.5, 90])
    currents = sample_folders(tmp_path / "mismatch", "mean_ua", [9.8, 10.1, 10.0])
    shutil.rmtree(tcs / "tt_sample_2")
    with pytest.raises(MeasureError, match="sample 2"):
        plots.plot_mismatch(tcs, currents, tmp_path / "mismatch.png")


def test_mismatch_garbled_log_fails(tmp_path):
    tcs = sample_folders(tmp_path / "tcyield", "tc_worst_ppm", [60, 72.5, 90])
    currents = sample_folders(tmp_path / "mismatch", "mean_ua", [9.8, 10.1, 10.0])
    (tcs / "tt_sample_3" / "post.log").write_text("tc_worst_ppm = 9O.1\n")
    with pytest.raises(MeasureError):
        plots.plot_mismatch(tcs, currents, tmp_path / "mismatch.png")


# ---- line steps ------------------------------------------------------------
# line_known.dat is the line bench's synthetic case of the post tests: output 1
# of the 1 us case rises 30% at the rising edge and falls 20% at the falling one

def test_line_draws(tmp_path, line_folder):
    runs = {(version, corner): line_folder(f"{version}_{corner}")
            for version in ("before", "after") for corner in ("tt", "ss_cold")}
    png = plots.plot_line(runs, tmp_path / "line.png", title="Output 1")
    assert png_size(png) == (800, 560)
    assert png.stat().st_size < 150_000


def test_line_change_known_answer(line_folder):
    run = plots.read_line_run(line_folder("tt"))
    change = plots.line_change_pct(run, "large", "out1")
    assert change.max() == pytest.approx(30.0, abs=1e-6)
    assert change.min() == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("wave, reason", [("line_garbled.dat", "could not convert"),
                                          ("line_ends_early.dat", "time covers")])
def test_line_bad_table_fails(tmp_path, line_folder, wave, reason):
    runs = {("before", "tt"): line_folder("before"), ("after", "tt"): line_folder("after", wave)}
    with pytest.raises(MeasureError, match=reason):
        plots.plot_line(runs, tmp_path / "line.png")
    assert not (tmp_path / "line.png").exists()


def test_line_run_without_a_version_fails(tmp_path, capsys, line_folder):
    folder = line_folder("tt")
    assert plots.main(["line", str(tmp_path / "line.png"), f"tt={folder}"]) == 1
    assert "VERSION:CORNER=FOLDER" in capsys.readouterr().err


# ---- command line ----------------------------------------------------------

def test_command_line_missing_file_exits_nonzero(tmp_path, capsys):
    assert plots.main(["loop", str(tmp_path / "loop.png"), str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err

