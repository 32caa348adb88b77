import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data
        self.columns = {}

        # A complex vector is written as two adjacent columns of one name.
        index = 1
        while index < len(names):
            name = names[index]
            if name in self.columns:
                raise MeasureError(f"{self.path.name}: column {name} appears twice")
            if index + 1 < len(names) and names[index + 1] == name:
                self.columns[name] = (index, index + 1)
                index += 2
            else:
                self.columns[name] = (index,)
                index += 1

    @property
    def scale(self):
        return self.data[:, 0]

    def _find(self, name):
        for candidate in _aliases(name):
            if candidate in self.columns:
                return candidate, self.columns[candidate]
        raise MeasureError(f"{self.path.name}: no column {name}")

    def has(self, name):
        return any(candidate in self.columns for candidate in _aliases(name))

    def real(self, name):
        found, index = self._find(name)
        if len(index) != 1:
            raise MeasureError(f"{self.path.name}: column {found} is complex, expected real")
        return self.data[:, index[0]]

    def complex(self, name):
        found, index = self._find(name)
        if len(index) != 2:
            raise MeasureError(f"{self.path.name}: column {found} is real, expected complex")
        return self.data[:, index[0]] + 1j * self.data[:, index[1]]


def _aliases(name):
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        return [name, match.group(1)]
    return [name, f"v({name})"]


def read(path, scale):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing file in {path.parent}")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path.name}: empty file")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path.name}: first column is not {scale}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path.name}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: unparsed line") from None
    if not rows:
        raise MeasureError(f"{path.name}: no data")

    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path.name}:{row + 2}: {names[column]} is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path.name}: {scale} decreases")
    return Table(path, names, data)


# The inverse of read, in the layout of wrdata with wr_singlescale and
# wr_vecnames. Complex values take two columns of the same name.
def write(path, scale, scale_values, columns):
    names = [scale]
    blocks = [np.asarray(scale_values, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks += [values.real, values.imag]
        else:
            names.append(name)
            blocks.append(values.astype(float))
    table = np.column_stack(blocks)
    with open(path, "w") as out:
        out.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(out, table, fmt="% .8e", delimiter=" ")
