# ==============================================================================
# wrdata.py  strict reader for ngspice wrdata tables
# ==============================================================================
"""Strict reader for ngspice `wrdata` tables.

The benches write them with `set wr_singlescale`, `set wr_vecnames` and `option numdgt=12`: one
header line of names, then rows of numbers. A complex vector gives two adjacent columns (real,
imaginary) under the same name; a real vector gives one column. The first column is the scale
(frequency or time) and must rise strictly.
"""
import math

import numpy as np


def read(path):
    """Return {name: array} from a wrdata file; complex for a name written twice in a row.

    Raises FileNotFoundError for a missing file and ValueError for anything garbled: no header,
    no data rows, a non-numeric token, rows of unequal length, NaN or inf, a name three times or
    split apart, or a scale column that does not rise strictly.
    """
    with open(path) as fh:
        lines = [line.split() for line in fh if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: header line holds a number ({name}), no vector names")
    if len(names) > 1 and names[1] == names[0]:
        raise ValueError(f"{path}: scale column {names[0]} is written as complex")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    rows = []
    for n, toks in enumerate(lines[1:], start=2):
        if len(toks) != len(names):
            raise ValueError(f"{path}:{n}: {len(toks)} values for {len(names)} names")
        try:
            row = [float(tok) for tok in toks]
        except ValueError as err:
            raise ValueError(f"{path}:{n}: {err}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{n}: NaN or inf")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: scale column {names[0]} does not rise strictly")
    out = {}
    i = 0
    while i < len(names):
        name = names[i]
        if name in out:
            raise ValueError(f"{path}: name {name} appears again apart or three times")
        if i + 1 < len(names) and names[i + 1] == name:
            out[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[name] = data[:, i]
            i += 1
    return out
