"""Reader for ngspice wrdata files written with wr_vecnames and wr_singlescale.

ngspice writes a complex vector as two adjacent columns under one name, so a
real vector listed twice in one wrdata call would read as complex.
"""

import math
import re
from pathlib import Path

import numpy as np

from hulrx.errors import WrdataError

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class Table:
    """Vectors of one wrdata file, looked up by name without regard to case."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self._vectors = vectors

    @property
    def names(self):
        return list(self._vectors)

    def __contains__(self, name):
        return name.lower() == self.scale_name or name.lower() in self._vectors

    def __getitem__(self, name):
        key = name.lower()
        if key == self.scale_name:
            return self.scale
        if key not in self._vectors:
            raise WrdataError(
                f"{self.path}: no vector {name!r} (the file holds {', '.join(self.names) or 'none'})"
            )
        return self._vectors[key]

    def __len__(self):
        return len(self.scale)


def _columns(path, header):
    """Map the header to (name, first column, is complex), scale first."""
    names = [name.lower() for name in header.split()]
    if not names:
        raise WrdataError(f"{path}: the first line is blank, no vector names")
    if any(_NUMBER.fullmatch(name) or _NOT_FINITE.fullmatch(name) for name in names):
        raise WrdataError(f"{path}: the first line holds numbers, not names (write with 'set wr_vecnames')")

    scale_name = names[0]
    columns = []
    index = 1
    while index < len(names):
        name = names[index]
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        if name == scale_name:
            raise WrdataError(f"{path}: the scale {name!r} repeats (write with 'set wr_singlescale')")
        if any(name == seen for seen, _, _ in columns):
            raise WrdataError(f"{path}: vector {name!r} appears twice")
        columns.append((name, index, width == 2))
        index += width

    if not columns:
        raise WrdataError(f"{path}: the file holds a scale and no vectors")
    return scale_name, columns, len(names)


def _parse_row(path, number, line, width):
    fields = line.split()
    if len(fields) != width:
        raise WrdataError(f"{path}: line {number} has {len(fields)} fields, expected {width}")
    values = []
    for field in fields:
        if _NUMBER.fullmatch(field):
            value = float(field)
            if math.isinf(value):
                raise WrdataError(f"{path}: line {number} overflows ({field})")
            values.append(value)
        elif _NOT_FINITE.fullmatch(field):
            raise WrdataError(f"{path}: line {number} holds {field}")
        else:
            raise WrdataError(f"{path}: line {number} holds the non-numeric field {field!r}")
    return values


def read_wrdata(path, required=()):
    """Read a wrdata file into a Table, failing on anything ngspice would not write.

    Names in ``required`` must be present, or WrdataError is raised here
    rather than at first use.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WrdataError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: unreadable ({error})") from None

    if not text.strip():
        raise WrdataError(f"{path}: empty")

    # ngspice ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise WrdataError(f"{path}: the last row is truncated (no final newline)")

    lines = text[:-1].split("\n")
    scale_name, columns, width = _columns(path, lines[0])
    if len(lines) < 2:
        raise WrdataError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            raise WrdataError(f"{path}: line {number} is blank")
        rows.append(_parse_row(path, number, line, width))
    data = np.array(rows, dtype=float)

    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0.0):
        bad = int(np.argmax(steps <= 0.0))
        raise WrdataError(
            f"{path}: the scale {scale_name!r} does not increase at line {bad + 3} "
            f"({scale[bad]:.9g} then {scale[bad + 1]:.9g})"
        )

    vectors = {}
    for name, first, is_complex in columns:
        if is_complex:
            vectors[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            vectors[name] = data[:, first]

    table = Table(path, scale_name, scale, vectors)
    missing = [name for name in required if name not in table]
    if missing:
        raise WrdataError(
            f"{path}: no vector {', '.join(missing)} (the file holds {', '.join(table.names)})"
        )
    return table
