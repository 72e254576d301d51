# ----------------------------------------------------------------------------
# conftest.py  Shared test fixtures
# ----------------------------------------------------------------------------

import pytest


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
