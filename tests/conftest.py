# ----------------------------------------------------------------------------
# conftest.py  Shared test fixtures
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def printed(capsys):
    """Reads the figures printed so far as a dict of name to value."""
    def read():
        values = {}
        for line in capsys.readouterr().out.splitlines():
            key, _, value = line.partition(" = ")
            values[key] = float(value)
        return values
    return read


@pytest.fixture
def line_folder(tmp_path):
    """Makes a line run folder of the given name from the synthetic tables in tests/cases."""
    def make(name, wave="line_known.dat"):
        folder = tmp_path / name
        folder.mkdir()
        for case, table in ((wave, "line.dat"), ("line_low.dat", "line_low.dat"),
                            ("line_high.dat", "line_high.dat")):
            shutil.copy(CASES / case, folder / table)
        return folder
    return make
