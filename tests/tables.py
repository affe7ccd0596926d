# ==============================================================================
# tables.py  wrdata-style tables for the tests
# ==============================================================================
import numpy as np


def write_table(path, scale, columns):
    """A table as ngspice's wrdata writes it: scale is (name, values), columns (name, values)
    pairs; a complex column is written as two columns under one name."""
    names, cols = [scale[0]], [scale[1]]
    for name, v in columns:
        if np.iscomplexobj(v):
            names += [name, name]
            cols += [v.real, v.imag]
        else:
            names.append(name)
            cols.append(v)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<19s}" for n in names) + "\n")
        for row in np.array(cols).T:
            fh.write(" " + " ".join(f"{x: .12e}" for x in row) + " \n")
