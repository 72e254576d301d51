# ----------------------------------------------------------------------------
# test_area.py  Area by block, from netlists and the drawn bank
# ----------------------------------------------------------------------------

import shutil
import struct
from pathlib import Path

import pytest

from wicorr import area
from wicorr.measure import MeasureError

CASES = Path(__file__).parent / "cases"

KNOWN = {"mos": 16 + 40, "resistor": 1.89 * 7.80, "capacitor": 21.86 * 20.40, "pnp": 6.44 * 6.44}


# ---- GDS writer for the cases ----------------------------------------------

def _record(kind, data_type, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, data_type) + body


def _real(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def write_gds(path, cell, boxes, text_at=None, nanometres=1):
    """Boxes in nm as (x1, y1, x2, y2); an optional label far outside them."""
    parts = [_record(0x00, 0x02, struct.pack(">h", 600)), _record(0x01, 0x02, bytes(24)),
             _record(0x02, 0x06, b"LIB\0"),
             _record(0x03, 0x05, _real(nanometres * 1e-3) + _real(nanometres * 1e-9)),
             _record(0x05, 0x02, bytes(24)), _record(0x06, 0x06, cell.encode() + b"\0" * (len(cell) % 2))]
    for x1, y1, x2, y2 in boxes:
        points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
        parts += [_record(0x08, 0x00), _record(0x0D, 0x02, struct.pack(">h", 68)),
                  _record(0x0E, 0x02, struct.pack(">h", 20)),
                  _record(0x10, 0x03, struct.pack(f">{len(points)}i", *points)), _record(0x11, 0x00)]
    if text_at:
        parts += [_record(0x0C, 0x00), _record(0x0D, 0x02, struct.pack(">h", 68)),
                  _record(0x16, 0x02, struct.pack(">h", 0)),
                  _record(0x10, 0x03, struct.pack(">2i", *text_at)),
                  _record(0x19, 0x06, b"vss\0"), _record(0x11, 0x00)]
    parts += [_record(0x07, 0x00), _record(0x04, 0x00)]
    path.write_bytes(b"".join(parts))


# ---- netlists --------------------------------------------------------------

def test_known_netlist():
    areas, devices = area.netlist_area(CASES / "area_known.spice")
    assert devices == 5
    for kind, expected in KNOWN.items():
        assert areas[kind] == pytest.approx(expected, rel=1e-9), kind


@pytest.mark.parametrize("case", ["area_garbled.spice", "area_no_length.spice", "area_unknown_device.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises(MeasureError):
        area.netlist_area(CASES / case)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        area.netlist_area(tmp_path / "wicorr_core.spice")


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a\ncw a 0 5f\n.ends empty\n")
    with pytest.raises(MeasureError):
        area.netlist_area(empty)


# ---- layout ----------------------------------------------------------------

def test_gds_box_of_two_shapes(tmp_path):
    gds = tmp_path / "bank.gds"
    write_gds(gds, "wicorr_bank", [(-4110, -9510, 10000, 0), (0, 0, 81110, 23510)], text_at=(900000, 900000))
    width, height = area.gds_bbox(gds, "wicorr_bank")
    assert width == pytest.approx(85.22)
    assert height == pytest.approx(33.02)


def test_gds_unit_is_read(tmp_path):
    gds = tmp_path / "bank.gds"
    write_gds(gds, "wicorr_bank", [(0, 0, 1000, 2000)], nanometres=5)
    assert area.gds_bbox(gds, "wicorr_bank") == pytest.approx((5.0, 10.0))


def test_gds_other_cell_fails(tmp_path):
    gds = tmp_path / "bank.gds"
    write_gds(gds, "wicorr_other", [(0, 0, 1000, 1000)])
    with pytest.raises(MeasureError):
        area.gds_bbox(gds, "wicorr_bank")


def test_gds_cut_short_fails(tmp_path):
    gds = tmp_path / "bank.gds"
    write_gds(gds, "wicorr_bank", [(0, 0, 1000, 1000)])
    gds.write_bytes(gds.read_bytes()[:-30])
    with pytest.raises(MeasureError):
        area.gds_bbox(gds, "wicorr_bank")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasureError):
        area.gds_bbox(tmp_path / "wicorr_bank.gds", "wicorr_bank")


# ---- table -----------------------------------------------------------------

def _circuits(tmp_path):
    for cell, _ in area.BLOCKS:
        shutil.copy(CASES / "area_known.spice", tmp_path / f"{cell}.spice")
    return tmp_path


def test_table_marks_layout_and_estimate(tmp_path, capsys):
    circuits = _circuits(tmp_path)
    gds = tmp_path / "bank.gds"
    write_gds(gds, "wicorr_bank", [(0, 0, 10000, 20000)])
    assert area.main(["--circuits", str(circuits), "--layout", f"wicorr_bank={gds}"]) == 0
    out = capsys.readouterr().out
    rows = {line.split("|")[1].strip(): line for line in out.splitlines() if line.startswith("| ")}
    each = sum(KNOWN.values())
    assert rows["Core"].endswith(f"| {each:,.0f} | estimate |")
    assert "| 200 | layout (10.0 um by 20.0 um) |" in rows["Output bank"]
    assert f"| {3 * each + 200:,.0f} | layout and estimate |" in rows["Total"]


def test_missing_layout_fails(tmp_path, capsys):
    circuits = _circuits(tmp_path)
    assert area.main(["--circuits", str(circuits), "--layout", f"wicorr_bank={tmp_path / 'none.gds'}"]) == 1
    assert "layout is missing" in capsys.readouterr().err
