# ----------------------------------------------------------------------------
# test_lump.py  Couplings between inner string nets moved to vss
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from wicorr import lump
from wicorr.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def _capacitors(text):
    return [line.split() for line in text.splitlines() if line.startswith("C")]


def test_inner_coupling_split_to_vss():
    text, moved = lump.lump((CASES / "lump_known.spice").read_text())
    assert moved == 1
    capacitors = _capacitors(text)
    assert ["Cw0a", "net_1_2", "vss", "2e-16"] in capacitors
    assert ["Cw0b", "net_3_4", "vss", "2e-16"] in capacitors


def test_coupling_to_a_named_net_kept():
    text, _ = lump.lump((CASES / "lump_known.spice").read_text())
    assert ["Cw1", "net_3_4", "out", "3e-16"] in _capacitors(text)
    assert ["Cw2", "net_1_2", "vss", "5e-16"] in _capacitors(text)


def test_devices_untouched():
    source = (CASES / "lump_known.spice").read_text()
    text, _ = lump.lump(source)
    devices = [line for line in source.splitlines() if line.startswith("X")]
    assert devices == [line for line in text.splitlines() if line.startswith("X")]


def test_each_net_keeps_its_capacitance():
    text, _ = lump.lump((CASES / "lump_known.spice").read_text())
    load = {}
    for _, first, second, value in _capacitors(text):
        for net in (first, second):
            load[net] = load.get(net, 0) + float(value)
    assert load["net_1_2"] == pytest.approx(7e-16)
    assert load["net_3_4"] == pytest.approx(5e-16)


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a capacitance"):
        lump.lump((CASES / "lump_garbled.spice").read_text())


def test_missing_subckt_fails():
    with pytest.raises(MeasureError, match="no .subckt"):
        lump.lump((CASES / "lump_no_subckt.spice").read_text())


def test_missing_file_fails(tmp_path, capsys):
    assert lump.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "missing" in capsys.readouterr().err
