# ---------------------------------------------------------------------------
# tables.py  Writes ngspice wrdata tables for the tests
# ---------------------------------------------------------------------------
import numpy as np


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
