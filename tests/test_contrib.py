# ----------------------------------------------------------------------------
# test_contrib.py  Mismatch contributions by device group
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from wicorr import contrib
from wicorr.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def place(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "contrib.txt")
    return str(tmp_path)


# ---- known answers ---------------------------------------------------------

def test_known_groups(tmp_path, printed):
    assert contrib.main([place(tmp_path, "contrib_known.txt")]) == 0
    values = printed()
    assert values["mirror_b_spread_pct"] == pytest.approx(5.0)
    assert values["mirror_b_tilt_ppm"] == pytest.approx(5.0)
    assert values["ota_pair_spread_pct"] == pytest.approx(2.0)
    assert values["ota_pair_tilt_ppm"] == pytest.approx(1.3)
    assert values["r2_head_tilt_ppm"] == pytest.approx(12.0)
    assert values["bank_spread_pct"] == 0.0
    assert values["total_spread_pct"] == pytest.approx(29 ** 0.5, rel=1e-5)
    assert values["total_tilt_ppm"] == pytest.approx((25 + 1.69 + 144) ** 0.5, rel=1e-5)
    assert "mirror_a_spread_pct" not in values


def test_row_order_does_not_matter(tmp_path):
    lines = (CASES / "contrib_known.txt").read_text().splitlines()
    forward = tmp_path / "forward.txt"
    backward = tmp_path / "backward.txt"
    forward.write_text("\n".join(lines) + "\n")
    backward.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert contrib.contributions(contrib.read_rows(forward)) == \
        contrib.contributions(contrib.read_rows(backward))


def test_groups_are_matched_in_order():
    assert contrib.group_of("xcore.xmref3") == "mirror_ref"
    assert contrib.group_of("xcore.xmcas1") == "mirror_other"
    assert contrib.group_of("xcore.xcref3") == "cascode"
    assert contrib.group_of("xota.xmf2") == "ota_load"
    assert contrib.group_of("xota.xmnb2") == "ota_other"
    assert contrib.group_of("xcore.xr0_001.body") == "r0"


def test_table_shares_add_up():
    rows = contrib.read_rows(CASES / "contrib_known.txt")
    text = contrib.table(*contrib.contributions(rows))
    assert "| core mirror units, b leg | 2 | 5.000 | 86.2 | 5.00 | 14.6 |" in text


# ---- bad input -------------------------------------------------------------

@pytest.mark.parametrize("case", ["contrib_garbled.txt", "contrib_stray_device.txt",
                                  "contrib_no_nominal.txt"])
def test_bad_table_fails(tmp_path, capsys, case):
    assert contrib.main([place(tmp_path, case)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_table_fails(tmp_path, capsys):
    assert contrib.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_device_twice_fails(tmp_path):
    path = tmp_path / "contrib.txt"
    path.write_text("nominal 1 1 1\nxcore.xma1 1 1\nxcore.xma1 1 1\n")
    with pytest.raises(MeasureError):
        contrib.contributions(contrib.read_rows(path))
