# ----------------------------------------------------------------------------
# spicedata.py  Reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from wicorr.measure import MeasureError


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the named columns. A missing file, a missing column,
    a short row or a token that is not a number raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: simulator output is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")

    table = {}
    for column in columns:
        key = column.lower()
        if key not in header:
            raise MeasureError(f"{path}: column {column} is missing")
        table[column] = data[:, header.index(key)]
    return table
