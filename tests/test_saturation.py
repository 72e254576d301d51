# ----------------------------------------------------------------------------
# test_saturation.py  Saturation margins from an ngspice show table
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from wicorr import saturation
from wicorr.measure import MeasureError

CASES = Path(__file__).parent / "cases"
DECK = CASES / "saturation_deck.sp"
SHOW = CASES / "saturation_show.txt"
EXEMPT = {"xdummy": "dummy, every terminal on vss"}


def rows_by_name(rows):
    return {row[0]: row for row in rows}


# ---- netlist and show table ------------------------------------------------

def test_every_mos_of_the_hierarchy_is_found():
    assert saturation.mos_instances(DECK) == [
        ("xdut.xpair.xn1", "n"), ("xdut.xpair.xp1", "p"), ("xdut.xdummy", "n")]


def test_show_table_over_two_blocks():
    shown = saturation.read_show(SHOW)
    assert shown["m.xdut.xpair.xn1.msky"]["vdsat"] == pytest.approx(0.2)
    assert shown["m.xdut.xpair.xp1.msky"]["vds"] == pytest.approx(-0.1)


def test_missing_show_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        saturation.read_show(tmp_path / "saturation.txt")


def test_garbled_show_table_fails(tmp_path):
    garbled = tmp_path / "saturation.txt"
    garbled.write_text(SHOW.read_text().replace("0.15", "0.1x"))
    with pytest.raises(MeasureError, match="could not convert"):
        saturation.read_show(garbled)


def test_short_show_row_fails(tmp_path):
    short = tmp_path / "saturation.txt"
    short.write_text(SHOW.read_text().replace("-0.1\n", "\n"))
    with pytest.raises(MeasureError, match="1 values for 2 devices"):
        saturation.read_show(short)


# ---- margins ---------------------------------------------------------------

def test_margins_known_answer():
    rows = rows_by_name(saturation.margins(saturation.read_show(SHOW), saturation.mos_instances(DECK), EXEMPT))
    assert rows["xpair.xn1"][4] == pytest.approx(0.3)
    assert rows["xpair.xn1"][5] == "ok"
    assert rows["xdummy"][5] == "exempt"


def test_pmos_with_its_drain_above_its_source_is_low():
    rows = rows_by_name(saturation.margins(saturation.read_show(SHOW), saturation.mos_instances(DECK), EXEMPT))
    assert rows["xpair.xp1"][4] == pytest.approx(-0.25)
    assert rows["xpair.xp1"][5] == "low"


def test_device_missing_from_show_fails():
    shown = saturation.read_show(SHOW)
    del shown["m.xdut.xpair.xn1.msky"]
    with pytest.raises(MeasureError, match="no operating point for xdut.xpair.xn1"):
        saturation.margins(shown, saturation.mos_instances(DECK), EXEMPT)


def test_ambiguous_show_column_fails():
    shown = saturation.read_show(SHOW)
    shown["m.xdut.x"] = shown.pop("m.xdut.xdummy.msky130")
    with pytest.raises(MeasureError, match="matches 3 instances"):
        saturation.margins(shown, saturation.mos_instances(DECK), EXEMPT)


def test_stale_exemption_fails():
    with pytest.raises(MeasureError, match="not in the circuit: xbank.xbd1"):
        saturation.margins(saturation.read_show(SHOW), saturation.mos_instances(DECK),
                           {**EXEMPT, "xbank.xbd1": "dummy"})


def test_post_script_prints_the_least_margin(tmp_path, capsys, monkeypatch):
    shutil.copy(DECK, tmp_path / "run.sp")
    shutil.copy(SHOW, tmp_path / "saturation.txt")
    exempt = tmp_path / "exempt.toml"
    exempt.write_text('[[exempt]]\ndevice = "xdummy"\nreason = "dummy"\n')
    monkeypatch.setattr(saturation, "EXEMPT_FILE", exempt)
    assert saturation.main(["margins", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "least_margin_mv = -250" in out
    assert "low_devices = 1" in out
    assert (tmp_path / "margins.csv").is_file()


# ---- record ----------------------------------------------------------------

def write_corner(folder, corner, margins):
    (folder / corner).mkdir()
    lines = ["device,polarity,vds,vdsat,margin,status"]
    for device, margin in margins.items():
        status = "exempt" if device == "xdummy" else ("low" if margin < 0 else "ok")
        lines.append(f"{device},n,0.5,0.2,{margin},{status}")
    (folder / corner / "margins.csv").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_record_finds_the_low_device_in_either_order(tmp_path, order):
    write_corner(tmp_path, "cold", {"xa": 0.12, "xb": 0.05, "xdummy": -0.05})
    write_corner(tmp_path, "hot", {"xa": -0.02, "xb": 0.30, "xdummy": -0.05})
    text, low = saturation.record(tmp_path, list(order), EXEMPT)
    assert low == [("xa", "hot", pytest.approx(-0.02))]
    assert "least margin cold: 50.0 mV" in text
    assert "least margin hot: -20.0 mV" in text


def test_record_with_a_missing_corner_fails(tmp_path):
    write_corner(tmp_path, "cold", {"xa": 0.12})
    with pytest.raises(MeasureError, match="missing"):
        saturation.record(tmp_path, ["cold", "hot"], EXEMPT)
