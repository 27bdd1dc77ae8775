# -----------------------------------------------------------------------------
# wrdata.py    reader of ngspice wrdata tables
# -----------------------------------------------------------------------------

import numpy as np


class TableError(Exception):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def _find(self, name):
        return [k for k, label in enumerate(self.names) if label == name.lower()]

    def real(self, name):
        found = self._find(name)
        if not found:
            raise TableError(f"{self.path}: no column {name}")
        if len(found) > 1:
            raise TableError(f"{self.path}: column {name} is complex or repeated")
        return self.data[:, found[0]]

    def complex(self, name):
        found = self._find(name)
        if not found:
            raise TableError(f"{self.path}: no column {name}")
        if len(found) != 2 or found[1] != found[0] + 1:
            raise TableError(f"{self.path}: column {name} is not one complex vector")
        return self.data[:, found[0]] + 1j * self.data[:, found[1]]

    def vectors(self):
        """Vector names after the scale, a complex one listed once."""
        names = []
        for label in self.names[1:]:
            if not names or names[-1] != label:
                names.append(label)
        return names


def read_table(path, scales, minimum_rows=2, columns=()):
    """A table written with wr_singlescale and wr_vecnames.

    Every row must have as many numbers as the header has names, and every
    column named in columns must be there.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None

    if not lines:
        raise TableError(f"{path}: empty file")
    names = [name.lower() for name in lines[0]]
    if names[0] not in scales:
        raise TableError(f"{path}: scale is {names[0]}, expected {' or '.join(scales)}")

    rows = lines[1:]
    if len(rows) < minimum_rows:
        raise TableError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise TableError(f"{path}: line {number} has {len(row)} fields, header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise TableError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        line = 2 + int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise TableError(f"{path}: line {line} holds NaN or infinity")

    table = Table(path, names, data)
    for name in columns:
        table.real(name)
    return table
