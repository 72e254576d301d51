# ----------------------------------------------------------------------------
# test_noise.py  Integrated output noise by device group
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from wicorr import noise
from wicorr.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def place(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "noise_totals.txt")
    return str(tmp_path)


# ---- known answers ---------------------------------------------------------

def test_known_shares(tmp_path, printed):
    assert noise.main([place(tmp_path, "noise_totals_known.txt")]) == 0
    values = printed()
    assert values["share_ota_load_pct"] == pytest.approx(36.0)
    assert values["share_r2_pct"] == pytest.approx(32.0)
    assert values["share_pnp_pct"] == pytest.approx(16.0)
    assert values["share_bank_pct"] == pytest.approx(16.0)
    assert values["share_fixture_pct"] == 0.0
    assert values["share_ota_pair_pct"] == 0.0


def test_shares_print_largest_first(tmp_path, printed):
    noise.main([place(tmp_path, "noise_totals_known.txt")])
    shares = list(printed().values())
    assert shares == sorted(shares, reverse=True)


def test_line_order_does_not_matter(tmp_path):
    lines = (CASES / "noise_totals_known.txt").read_text().splitlines()
    forward = tmp_path / "forward.txt"
    backward = tmp_path / "backward.txt"
    forward.write_text("\n".join(lines) + "\n")
    backward.write_text("\n".join(reversed(lines)) + "\n")
    assert noise.shares(noise.read_totals(forward)) == noise.shares(noise.read_totals(backward))


def test_generators_are_not_devices():
    totals = noise.read_totals(CASES / "noise_totals_known.txt")
    devices = noise.device_totals(totals)
    assert len(devices) == 6
    assert "onoise_total.m.xdut.xota.xmf1.msky130_fd_pr__nfet_01v8.1overf" not in devices
    assert "onoise_total_r.xdut.xcore.xr2a001.rbody_thermal" not in devices


def test_instance_paths():
    assert noise.instance_path("onoise_total.m.xdut.xota.xmf2.msky130_fd_pr__nfet_01v8") == "xdut.xota.xmf2"
    assert noise.instance_path("onoise_total_q.xdut.xcore.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40") \
        == "xdut.xcore.xq2_1"
    assert noise.instance_path("onoise_total_r.xdut.xcore.xr0_001.rhead") == "xdut.xcore.xr0_001.rhead"
    assert noise.instance_path("onoise_total_rsup") == "rsup"


def test_groups_are_matched_in_order():
    assert noise.group_of("xdut.xota.xmf2") == "ota_load"
    assert noise.group_of("xdut.xota.xmnb2") == "ota_other"
    assert noise.group_of("xdut.xcore.xmref3") == "core_mirror"
    assert noise.group_of("xdut.xcore.xcref3") == "core_cascode"
    assert noise.group_of("xdut.xcore.xr0_012.rbody") == "r0"


# ---- bad input -------------------------------------------------------------

@pytest.mark.parametrize("case", ["noise_totals_garbled.txt", "noise_totals_no_total.txt",
                                  "noise_totals_device_missing.txt", "noise_totals_stray_device.txt"])
def test_bad_totals_fail(tmp_path, case, capsys):
    assert noise.main([place(tmp_path, case)]) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert noise.main([str(tmp_path)]) == 1
    with pytest.raises(MeasureError):
        noise.read_totals(tmp_path / "noise_totals.txt")
