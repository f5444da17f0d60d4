"""ngspice wrdata reader."""

from pathlib import Path

import numpy as np

from .errors import MeasureError


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _table(path):
    """(header words or None, numeric rows as an array) of a wrdata file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    # collect the numeric rows
    lines = [line.split() for line in text.splitlines() if line.strip()]
    header = None
    if lines and not _is_number(lines[0][0]):
        header, lines = lines[0], lines[1:]
    if not lines:
        raise MeasureError(f"{path}: no data rows")
    widths = {len(words) for words in lines}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows have different numbers of columns {sorted(widths)}")
    try:
        table = np.array([[float(word) for word in words] for words in lines])
    except ValueError:
        raise MeasureError(f"{path}: a row holds text that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return header, table


def read_wrdata(path, vectors, complex_values=False):
    """Read `vectors` vectors from an ngspice wrdata file.

    Both layouts are accepted: the default one, where every vector follows its
    own copy of the scale, and the one written with wr_singlescale, where the
    scale is the first column only. A header row (wr_vecnames) is skipped.
    Complex vectors take two columns each (real, imaginary).

    Returns (scale, values), where values has shape (vectors, rows).
    """
    path = Path(path)
    if vectors < 1:
        raise MeasureError("at least one vector must be read")
    _, table = _table(path)

    # split into scale and vectors
    width = 2 if complex_values else 1
    columns = table.shape[1]
    scale = table[:, 0]
    if columns == 1 + vectors * width:
        blocks = [table[:, 1 + i * width: 1 + (i + 1) * width] for i in range(vectors)]
    elif columns == vectors * (1 + width):
        step = 1 + width
        for i in range(1, vectors):
            if not np.array_equal(table[:, i * step], scale):
                raise MeasureError(f"{path}: the scale of vector {i + 1} differs from the first")
        blocks = [table[:, i * step + 1: (i + 1) * step] for i in range(vectors)]
    else:
        kind = "complex" if complex_values else "real"
        raise MeasureError(f"{path}: {columns} columns do not hold {vectors} {kind} vectors")

    if complex_values:
        values = np.array([block[:, 0] + 1j * block[:, 1] for block in blocks])
    else:
        values = np.array([block[:, 0] for block in blocks])
    return scale, values


def read_named(path):
    """Read every real vector of a wrdata file written with wr_vecnames and wr_singlescale.

    Returns (scale, {name: values}), the names as the header gives them, such
    as v(xdp.c0), in the order of the columns.
    """
    path = Path(path)
    header, table = _table(path)
    if header is None:
        raise MeasureError(f"{path}: no header row of vector names (set wr_vecnames)")
    if len(header) != table.shape[1] or len(header) < 2:
        raise MeasureError(f"{path}: {len(header)} names for {table.shape[1]} columns (set wr_singlescale)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: a name is repeated in the header (set wr_singlescale)")
    return table[:, 0], {name: table[:, i + 1] for i, name in enumerate(header[1:])}
