"""Reader for the text tables that ngspice's wrdata writes."""

import math
from pathlib import Path

import numpy as np


class WrdataError(Exception):
    """The file is missing, empty or not a table of numbers."""


def read_table(path, min_columns=2):
    """Return (names, data) of a wrdata file.

    names is the header's list of vector names (ngspice writes one with
    `set wr_vecnames`) or None. data has one row a time point and at least
    min_columns columns. Every row must hold the same count of finite numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: the file is empty")

    names = None
    if not _numeric(lines[0]):
        names, lines = lines[0], lines[1:]
    if not lines:
        raise WrdataError(f"{path}: a header but no rows of numbers")

    width = len(lines[0])
    rows = []
    for number, words in enumerate(lines, start=2 if names else 1):
        if len(words) != width:
            raise WrdataError(f"{path}:{number}: {len(words)} columns where the first row has {width}")
        if not _numeric(words):
            raise WrdataError(f"{path}:{number}: not a row of numbers: {' '.join(words)[:80]}")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    if width < min_columns:
        raise WrdataError(f"{path}: {width} columns, at least {min_columns} needed")
    if names is not None and len(names) != width:
        raise WrdataError(f"{path}: the header names {len(names)} columns and the rows hold {width}")
    return names, np.array(rows)


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True
