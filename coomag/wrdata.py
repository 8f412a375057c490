# =============================================================================
# wrdata.py  reader for ngspice wrdata tables
# =============================================================================
from pathlib import Path

import numpy as np


class TableError(Exception):
    pass


def read(path, columns):
    """The numeric table that ngspice's wrdata wrote, with exactly `columns` columns and finite values."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} is not a numeric table: {error}") from None
    if table.shape[1] != columns:
        raise TableError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, not {columns} columns")
    if not np.all(np.isfinite(table)):
        raise TableError(f"{path} holds a value that is not finite")
    return table
